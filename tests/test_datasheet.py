"""Tests of doc/datasheet.py, the generator of the datasheet's tables: a small
made-up run (tests/cases/datasheet) with known answers, and missing or
garbled inputs, which must fail."""

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402


def lines_of(text):
    """{parameter: [conditions, min, typ, max, unit, source]} of a list-table."""
    lines, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            lines.setdefault(current[0], []).append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return {name: found[0][1:] for name, found in lines.items() if len(found) == 1}


class Table(unittest.TestCase):
    def table_of(self, run):
        return lines_of(datasheet.table(run, datasheet.read_values(run), "a made-up run"))

    def test_startup_ramps_apart(self):
        got = self.table_of(CASE)
        # tt at 1 us is 3.30 and the worst 1 us ramp fs_hot's 3.96; the
        # 100 us runs (0 at tt, 4.41 at fs_hot) are their own line
        self.assertEqual(got["Start-up, 1 us ramps"][1:5], ["-", "3.3", "3.96", "us"])
        self.assertEqual(got["Start-up, 100 us ramps"][1:5], ["-", "0", "4.41", "us"])
        # VDDH first is not an allowed sequence and has no line
        self.assertNotIn("Start-up, VDDH 10 us first", got)
        self.assertEqual(got["Start-up, VDDL 10 us first"][1:4], ["-", "3.35", "4.02"])

    def test_final_values(self):
        got = self.table_of(CASE)
        # typical: the median of tt's two runs, 0.5999 and 0.6001
        self.assertEqual(got["VREF06 after start-up"][1:4], ["0.5986", "0.6", "0.6005"])
        self.assertEqual(got["VDDH current after start-up, in reset"][1:4], ["64.2", "72.4", "84.9"])

    def test_other_rows_known(self):
        got = self.table_of(CASE)
        self.assertEqual(got["Access time, erased cell (10 uA)"][1:4], ["10.7", "12.4", "14.9"])
        # samples: the median is typical, the worst is the largest magnitude
        self.assertEqual(got["Input-referred offset after trim, magnitude"][1:4], ["-", "0.047", "0.109"])
        self.assertEqual(got["Supply current, analog (VDDH + VDDL)"][1:4], ["83.1", "91.5", "103"])

    def test_rows_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "run")
            shutil.copytree(CASE, run)
            path = os.path.join(run, "spec", "values.csv")
            with open(path) as handle:
                head, *rows = handle.read().splitlines()
            with open(path, "w") as handle:
                handle.write("\n".join([head] + rows[::-1]) + "\n")
            self.assertEqual(self.table_of(run), self.table_of(CASE))

    def test_conditions_of_a_run(self):
        self.assertEqual(datasheet.conditions_of("tt ramp_us=1.0 vddl_delay_us=-10.0"),
                         ("tt", {"ramp_us": 1.0, "vddl_delay_us": -10.0}))
        self.assertEqual(datasheet.conditions_of("ff_hot ramp_us=100.0"), ("ff_hot", {"ramp_us": 100.0}))
        self.assertEqual(datasheet.conditions_of("tt sample 2"), ("tt", {}))
        with self.assertRaises(SystemExit):
            datasheet.conditions_of("tt ramp_us=fast")
        with self.assertRaises(SystemExit):
            datasheet.conditions_of("")

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "run")
            shutil.copytree(CASE, run)
            path = os.path.join(run, "spec", "values.csv")
            with open(path) as handle:
                text = handle.read()
            # a row without its 100 us runs
            with open(path, "w") as handle:
                handle.write("\n".join(line for line in text.splitlines() if "ramp_us=100.0" not in line
                                       or not line.startswith("startup,")) + "\n")
            with self.assertRaises(SystemExit):
                self.table_of(run)
            # a value that is not a number
            with open(path, "w") as handle:
                handle.write(text.replace("startup,tt ramp_us=1.0,3.30", "startup,tt ramp_us=1.0,3.3O"))
            with self.assertRaises(SystemExit):
                self.table_of(run)
            # a corner's pattern log missing
            with open(path, "w") as handle:
                handle.write(text)
            os.remove(os.path.join(run, "spec", "pattern", "sf_cold", "post.log"))
            with self.assertRaises(SystemExit):
                self.table_of(run)
            os.remove(path)
            with self.assertRaises(SystemExit):
                self.table_of(run)


if __name__ == "__main__":
    unittest.main()


RANGE = """# generated by doc/range.py from 3 read bench runs (extracted core) of a made-up day
figure,unit,min,typ,max,min_at,max_at
errors,reads,0,0,0,all,all
errors_erased_6ua,reads,0,0,0,all,all
access_erased_ns,ns,10.25,12.43,15.18,"ff bcs, -40 C","ss wcs, 85 C"
access_programmed_ns,ns,10.27,12.48,15.27,"ff bcs, -40 C","ss wcs, 85 C"
vbl_erased_min_v,V,0.56861,0.573871,0.579862,"ss wcs, 85 C","ff bcs, -40 C"
vbl_erased_max_v,V,0.597075,0.599992,0.602566,"ss wcs, -40 C","ff bcs, -40 C"
"""


class WholeRange(unittest.TestCase):
    def range_of(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "range.csv")
            with open(path, "w") as handle:
                handle.write(text)
            return datasheet.whole_range(path)

    def test_known_answer(self):
        got = lines_of(self.range_of(RANGE))
        self.assertEqual(got["Access time, erased cell (10 uA)"],
                         ["10.2", "ff bcs, -40 C", "12.4", "15.2", "ss wcs, 85 C", "ns"])
        self.assertEqual(got["Bit-line voltage, erased cell, sense window, lowest"][0], "0.5686")
        self.assertIn("3 read bench runs", self.range_of(RANGE))

    def test_missing_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.range_of("\n".join(line for line in RANGE.splitlines() if not line.startswith("access_erased")))

    def test_garbled_number_fails(self):
        with self.assertRaises(SystemExit):
            self.range_of(RANGE.replace("15.18", "15.1x"))

    def test_missing_provenance_fails(self):
        with self.assertRaises(SystemExit):
            self.range_of(RANGE.split("\n", 1)[1])

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            datasheet.whole_range("/nonexistent/range.csv")
