import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "verify"))
import verify_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


class VerifyFigures(unittest.TestCase):
    def test_known_answer(self):
        got = verify_bench.verify_figures(5.1, 2.774, 2.77)
        self.assertAlmostEqual(got["verify_pv_trip_ua"], 2.326)
        self.assertAlmostEqual(got["verify_ev_trip_ua"], 7.87)
        self.assertAlmostEqual(got["verify_error_ua"], 0.37)

    def test_worst_side_in_both_orders(self):
        low = verify_bench.verify_figures(4.8, 2.5, 2.5)
        high = verify_bench.verify_figures(5.2, 2.5, 2.5)
        self.assertAlmostEqual(low["verify_error_ua"], 0.2)
        self.assertAlmostEqual(high["verify_error_ua"], 0.2)
        pv_worse = verify_bench.verify_figures(5.0, 2.9, 2.6)
        ev_worse = verify_bench.verify_figures(5.0, 2.6, 2.9)
        self.assertAlmostEqual(pv_worse["verify_error_ua"], 0.4)
        self.assertAlmostEqual(ev_worse["verify_error_ua"], 0.4)

    def test_crossed_margin_fails(self):
        with self.assertRaises(BenchError):
            verify_bench.verify_figures(5.0, -2.5, 2.5)

    def test_garbled_trip_fails(self):
        for trip in (0.0, -5.0, 11.0):
            with self.assertRaises(BenchError):
                verify_bench.verify_figures(trip, 2.5, 2.5)


if __name__ == "__main__":
    unittest.main()
