"""Tests of benches/offset.py's search and reading, on comparators with a
known trip point and on garbled ngspice output."""

import io
import os
import pathlib
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import offset  # noqa: E402
from offset import BenchError  # noqa: E402


def comparator(trip):
    calls = []

    def reads_high(i_ua):
        calls.append(i_ua)
        return i_ua > trip
    reads_high.calls = calls
    return reads_high


class Bisection(unittest.TestCase):
    def test_known_trips_on_both_sides(self):
        for trip in (5.37, 4.62, 1.4, 8.8, 5.0):
            found, inside = offset.bisect(comparator(trip), steps=8)
            self.assertTrue(inside)
            self.assertAlmostEqual(found, trip, delta=8 / 2 ** 8 / 2 + 1e-9)
        # the offset has the right size whichever side of 5 uA the trip is on
        self.assertAlmostEqual(offset.offset_of(5.3), 0.3)
        self.assertAlmostEqual(offset.offset_of(4.7), 0.3)
        # the DAC's half step at code 16 is taken back out, with its sign
        self.assertAlmostEqual(offset.offset_of(4.875, offset.HALF_STEP_UA), 0.0)
        self.assertAlmostEqual(offset.offset_of(5.125, offset.HALF_STEP_UA), 0.25)

    def test_inverted_comparator_is_not_a_trip(self):
        # a comparator high below the trip drives the search to a bound, which is reported
        found, inside = offset.bisect(lambda i: i < 5.4, steps=8)
        self.assertFalse(inside)

    def test_out_of_range_prints_the_bound(self):
        low = comparator(0.5)
        self.assertEqual(offset.bisect(low, steps=8), (1.0, False))
        self.assertEqual(offset.bisect(comparator(9.5), steps=8), (9.0, False))
        # a trip just inside a bound is still found, with one more run
        found, inside = offset.bisect(comparator(1.01), steps=8)
        self.assertTrue(inside)
        self.assertAlmostEqual(found, 1.01, delta=0.016)

    def test_steps_are_counted(self):
        reads = comparator(5.2)
        offset.bisect(reads, steps=7)
        self.assertEqual(len(reads.calls), 7)


class Reading(unittest.TestCase):
    def test_value(self):
        self.assertEqual(offset.value("x\ndout_read = 1\n", "dout_read"), 1.0)
        self.assertEqual(offset.value("trim_code = 18\nready = 1\n", "trim_code"), 18.0)
        for text in ("", "dout_read = \n", "dout_read = high\n", "dout_read = 1\ndout_read = 0\n", "dout_reads = 1\n"):
            with self.assertRaises(BenchError):
                offset.value(text, "dout_read")

    def test_main_needs_its_environment(self):
        saved = {key: os.environ.pop(key) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if key in os.environ}
        try:
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(offset.main(), 2)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
