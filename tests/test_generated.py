"""The committed generated files equal what their generators write now."""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "cells"))
import gen_column  # noqa: E402


class Generated(unittest.TestCase):
    def test_column_is_current(self):
        committed = (ROOT / "benches" / "cells" / "eeprom_column.spice").read_text()
        self.assertEqual(committed, gen_column.column(), "run make column")

    def test_column_shape(self):
        for name, rows, trip in gen_column.KINDS:
            text = gen_column.subcircuit(name, rows, trip)
            cells = [line for line in text.split("\n") if line.startswith("xc")]
            self.assertEqual(len(cells), 512)
            self.assertEqual(sum(" G0 " in line for line in cells), 1)
            self.assertEqual(sum("eeprom_cell_off" in line for line in cells), 512 - rows)
            # row 0, the critical cell, sits on the last segment, farthest from the switch
            self.assertIn("xc0 S8 F8 G0 ", text)
            self.assertEqual(text.count("eeprom_seg"), 1)
            self.assertEqual(text.count("\nrleak "), 1)
        self.assertIn("xc0 S8 F8 G0 ION VSS eeprom_cell_ctl", gen_column.subcircuit("eeprom_column_trip", 1, True))
        self.assertIn("xc7 S8 F8 G7 VSS eeprom_cell ion={ion7}", gen_column.subcircuit("eeprom_column", 8, False))


if __name__ == "__main__":
    unittest.main()
