import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import wire_caps  # noqa: E402

PATHS = [CASES / name for name in ("wires_macro.spice", "wires_blocks.spice", "wires_core.sp", "wires_ldo.sp")]


class WireCaps(unittest.TestCase):
    def test_channel_left_after_the_blocks(self):
        rows = {row[0]: row for row in wire_caps.wires(*PATHS)}
        net, estimate, total, own, wire, coupling = rows["mid"]
        self.assertAlmostEqual(estimate * 1e15, 45.0)
        self.assertAlmostEqual(total * 1e15, 50.0)
        self.assertAlmostEqual(own * 1e15, 20.0)
        self.assertAlmostEqual(wire * 1e15, 30.0)
        self.assertAlmostEqual(coupling["VOUT"] * 1e15, 6.0)
        self.assertAlmostEqual(coupling["VIN"] * 1e15, 0.0)

    def test_port_tied_to_a_top_level_net(self):
        # SENSE is VOUT in the macro, so it takes the channel's coupling from mid
        rows = {row[0]: row for row in wire_caps.wires(*PATHS)}
        self.assertAlmostEqual(rows["SENSE"][4] * 1e15, 6.0)

    def test_missing_net_fails(self):
        with self.assertRaises(ValueError):
            wire_caps.wires(CASES / "wires_macro_open.spice", *PATHS[1:])

    def test_missing_block_fails(self):
        with self.assertRaises(ValueError):
            wire_caps.wires(PATHS[0], CASES / "wires_macro.spice", *PATHS[2:])

    def test_garbled_capacitance_fails(self):
        with self.assertRaises(ValueError):
            wire_caps.value("12 femto")

    def test_command_line(self):
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_caps.py"), *map(str, PATHS)],
                                capture_output=True, text=True, check=True)
        self.assertIn("mid", result.stdout)


if __name__ == "__main__":
    unittest.main()
