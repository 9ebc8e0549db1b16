import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402


def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            params = dict(field.split("=", 1) for field in fields[6:])
            devices[fields[0]] = (fields[1:5], params)
    return devices


class MergeFingers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = Path(self.folder.name) / "merged.spice"

    def tearDown(self):
        self.folder.cleanup()

    def run_merge(self, extracted):
        subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(extracted),
                        str(CASES / "fingers_schematic.sp"), str(self.target)],
                       check=True, capture_output=True)
        return self.target.read_text()

    def test_sums_per_net(self):
        devices = merged_devices(self.run_merge(CASES / "fingers_extracted.spice"))
        self.assertEqual(set(devices), {"xmp", "xmr", "xdummy2"})

        # Fingers drawn in either direction add up with drain and source areas kept apart.
        terminals, params = devices["xmp"]
        self.assertEqual(terminals, ["VOUT", "G", "VIN", "VIN"])
        self.assertEqual(params["ng"], "4")
        self.assertAlmostEqual(merge_fingers.value(params["w"]), 28e-6, delta=1e-12)
        self.assertAlmostEqual(float(params["ad"]), 4 * 1.33e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), 4 * 2.1e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["pd"]), 2 * 7.76e-06 + 1.552e-05, delta=1e-12)
        self.assertAlmostEqual(float(params["ps"]), 2 * 1.46e-05 + 2.92e-05, delta=1e-12)
        self.assertEqual(devices["xmr"][1]["ng"], "1")

    def test_capacitors_kept(self):
        text = self.run_merge(CASES / "fingers_extracted.spice")
        self.assertIn("Cw0 G VIN 1.5e-15", text)
        self.assertIn("Cw1 VOUT XD 2e-16", text)

    def test_unexpected_parameter_fails(self):
        broken = Path(self.folder.name) / "broken.spice"
        broken.write_text((CASES / "fingers_extracted.spice").read_text().replace(
            "ng=2 ad", "ng=2 nf=2 ad"))
        with self.assertRaises(subprocess.CalledProcessError):
            self.run_merge(broken)


if __name__ == "__main__":
    unittest.main()
