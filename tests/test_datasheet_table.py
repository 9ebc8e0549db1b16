import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402


class Summarise(unittest.TestCase):
    def test_least_and_largest_in_both_orders(self):
        points = [("typical vdd=1.45", 53.5), ("slow_hot vdd=1.45", 51.4), ("fast_hot vdd=1.45", 56.0)]
        for ordered in (points, points[::-1]):
            least, typical, largest = datasheet_table.summarise(ordered)
            self.assertEqual(least, ("slow_hot vdd=1.45", 51.4))
            self.assertEqual(largest, ("fast_hot vdd=1.45", 56.0))
            self.assertEqual(typical[1], 53.5)

    def test_no_typical_point(self):
        least, typical, largest = datasheet_table.summarise([("slow_cold sample 3", 1.2)])
        self.assertIsNone(typical)
        self.assertEqual(least, largest)

    def test_empty(self):
        with self.assertRaises(ValueError):
            datasheet_table.summarise([])


class Status(unittest.TestCase):
    def test_limits_both_sides(self):
        spec = {"min": -2, "max": 2}
        self.assertEqual(datasheet_table.status(spec, ("a", -1.0), ("b", 1.9)), "met")
        self.assertEqual(datasheet_table.status(spec, ("a", -2.1), ("b", 1.9)), "not met")
        self.assertEqual(datasheet_table.status(spec, ("a", -1.0), ("b", 2.1)), "not met")

    def test_stretch(self):
        spec = {"min": 50, "stretch": True}
        self.assertEqual(datasheet_table.status(spec, ("a", 49.0), ("b", 51.0)), "stretch, not met")


class Sources(unittest.TestCase):
    def test_every_configuration_is_tabulated(self):
        root = Path(__file__).resolve().parent.parent / "signoff"
        configs = {path.stem for path in root.glob("*.toml") if not path.name.endswith(".limits.toml")}
        self.assertEqual({name for name, _, _ in datasheet_table.CONFIGS}, configs)

    def test_regulator_label_names_every_block_extracted(self):
        label = datasheet_table.SOURCES["bodvane"]
        self.assertIn("every block extracted", label)
        self.assertIn("annotated to ground", label)
        self.assertNotIn("schematic", label)

    def test_macro_row_missed_at_one_corner_is_not_met(self):
        spec = {"figure": "macro_psrr.high_band_db", "min": 50, "unit": "dB", "about": "whole macro"}
        values = {"macro_rejection_high_band": [("typical vdd=1.45", 50.7), ("slow_hot vdd=1.45", 49.2)]}
        (cells,) = datasheet_table.table("bodvane_ldo", values, {"macro_rejection_high_band": spec})
        self.assertEqual(cells[7], "not met")
        self.assertEqual(cells[8], datasheet_table.SOURCES["bodvane_ldo"])


class ReadValues(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_rows(self):
        path = self.write("row,where,value,unit,netlist\nx,typical,1.5,dB,schematic\nx,slow_cold,-2,dB,schematic\n")
        self.assertEqual(datasheet_table.read_values(path), {"x": [("typical", 1.5), ("slow_cold", -2.0)]})

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            datasheet_table.read_values("/nonexistent/values.csv")

    def test_garbled_value(self):
        path = self.write("row,where,value,unit,netlist\nx,typical,nan?,dB,schematic\n")
        with self.assertRaises(ValueError):
            datasheet_table.read_values(path)

    def test_wrong_header(self):
        path = self.write("a,b,c\n1,2,3\n")
        with self.assertRaises(ValueError):
            datasheet_table.read_values(path)


if __name__ == "__main__":
    unittest.main()
