import os
import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wide_space  # noqa: E402

DBU = 0.001
SPACE, WIDTH, RUN = 5.0, 5.0, 50.0


def region(*boxes):
    return db.Region([db.DBox(*box).to_itype(DBU) for box in boxes])


def count(*boxes):
    return len(wide_space.violations(region(*boxes), SPACE, WIDTH, RUN, DBU))


class WideSpace(unittest.TestCase):
    def test_wide_lines_too_close(self):
        # the macro's straps before they were parted: 6 and 20 um wide, 3 um apart
        self.assertEqual(count((0, 0, 100, 6), (0, 9, 100, 29)), 1)

    def test_wide_lines_far_enough(self):
        self.assertEqual(count((0, 0, 100, 6), (0, 11, 100, 31)), 0)

    def test_one_wide_line_is_enough(self):
        self.assertEqual(count((0, 0, 100, 2), (0, 5, 100, 25)), 1)

    def test_narrow_lines_keep_the_plain_space(self):
        self.assertEqual(count((0, 0, 100, 4), (0, 7, 100, 11)), 0)

    def test_short_run(self):
        self.assertEqual(count((0, 0, 50, 6), (0, 9, 50, 29)), 0)
        self.assertEqual(count((0, 0, 51, 6), (0, 9, 51, 29)), 1)

    def test_wide_pad_on_a_narrow_neck(self):
        # the line beside runs 100 um along the neck and the pad together, but only 20 um along
        # the pad, the one part wider than 5 um
        self.assertEqual(count((0, 0, 100, 2), (0, 5, 20, 30), (20, 5, 100, 7)), 0)
        self.assertEqual(count((0, 0, 100, 2), (0, 5, 60, 30), (60, 5, 100, 7)), 1)

    def test_kit_values(self):
        self.assertEqual(wide_space.kit_values(os.environ.get("PDK_ROOT", "/opt/pdk")),
                         (5.0, 5.0, 50.0))


if __name__ == "__main__":
    unittest.main()
