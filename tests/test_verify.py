import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "verify"))
import verify_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


class VerifyFigures(unittest.TestCase):
    def test_known_answer(self):
        got = verify_bench.verify_figures(5.1, 2.326, 7.87)
        self.assertAlmostEqual(got["read_trip_ua"], 5.1)
        self.assertAlmostEqual(got["verify_pv_trip_ua"], 2.326)
        self.assertAlmostEqual(got["verify_ev_trip_ua"], 7.87)
        self.assertAlmostEqual(got["verify_error_ua"], 0.37)

    def test_worst_side_in_both_orders(self):
        pv_worse = verify_bench.verify_figures(5.0, 2.9, 7.6)
        ev_worse = verify_bench.verify_figures(5.0, 2.6, 7.9)
        self.assertAlmostEqual(pv_worse["verify_error_ua"], 0.4)
        self.assertAlmostEqual(ev_worse["verify_error_ua"], 0.4)
        low = verify_bench.verify_figures(5.0, 2.3, 7.5)
        high = verify_bench.verify_figures(5.0, 2.5, 7.7)
        self.assertAlmostEqual(low["verify_error_ua"], 0.2)
        self.assertAlmostEqual(high["verify_error_ua"], 0.2)

    def test_crossed_margin_fails(self):
        # program-verify above the read's trip, erase-verify below it
        with self.assertRaises(BenchError):
            verify_bench.verify_figures(5.0, 7.5, 2.5)

    def test_garbled_trip_fails(self):
        for trip in (0.0, -5.0, 11.0):
            with self.assertRaises(BenchError):
                verify_bench.verify_figures(trip, 2.5, 7.5)


if __name__ == "__main__":
    unittest.main()
