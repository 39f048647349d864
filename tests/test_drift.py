import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "drift"))
sys.path.insert(0, str(ROOT / "doc"))
import drift_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param vdd=3.3
.param vddl=1.2
"""


def search(trip, offset=None):
    return {"trip_trimmed_ua": trip, "offset_trimmed_ua": abs(trip - 5) if offset is None else offset}


class HeaderTest(unittest.TestCase):
    def test_sets_each_end(self):
        text = drift_bench.header_at(HEADER, -40, 3.0, 1.08)
        self.assertIn(".temp -40\n", text)
        self.assertIn(".param vdd=3\n", text)
        self.assertIn(".param vddl=1.08\n", text)
        self.assertNotIn("27", text)
        self.assertIn(".option seed=1 method=gear", text)

    def test_vdd_and_vddl_apart(self):
        text = drift_bench.header_at(HEADER, 85, 3.6, 1.32)
        self.assertIn(".param vdd=3.6\n.param vddl=1.32\n", text)

    def test_missing_line_fails(self):
        with self.assertRaises(BenchError):
            drift_bench.header_at(HEADER.replace(".temp 27\n", ""), 85, 3.6, 1.32)

    def test_repeated_line_fails(self):
        with self.assertRaises(BenchError):
            drift_bench.header_at(HEADER + ".param vdd=3.0\n", 85, 3.6, 1.32)


class PinsTest(unittest.TestCase):
    def test_loaded_code_msb_first(self):
        self.assertEqual(drift_bench.trim_pins(18), "hi hi lo lo hi lo")
        self.assertEqual(drift_bench.trim_pins(1), "hi lo lo lo lo hi")

    def test_calibration_loads_nothing(self):
        self.assertEqual(drift_bench.trim_pins(None), "lo lo lo lo lo lo")

    def test_code_outside_the_dac_fails(self):
        for code in (32, -1, 15.5):
            with self.assertRaises(BenchError):
                drift_bench.trim_pins(code)


class FiguresTest(unittest.TestCase):
    def test_known_answer(self):
        out = drift_bench.drift_figures({"cold": 15, "hot": 16},
                                        {"hot": search(5.2656), "cold": search(4.8594)})
        self.assertAlmostEqual(out["trim_drift_ua"], 0.2656, places=6)
        self.assertAlmostEqual(out["trip_hot_cold_code_ua"], 5.2656)
        self.assertAlmostEqual(out["trip_cold_hot_code_ua"], 4.8594)
        self.assertEqual((out["code_cold"], out["code_hot"]), (15, 16))

    def test_worst_in_both_orders_and_signs(self):
        low_first = drift_bench.drift_figures({"cold": 16, "hot": 16},
                                              {"hot": search(4.7), "cold": search(5.1)})
        high_first = drift_bench.drift_figures({"cold": 16, "hot": 16},
                                               {"hot": search(5.1), "cold": search(4.7)})
        self.assertAlmostEqual(low_first["trim_drift_ua"], 0.3)
        self.assertAlmostEqual(high_first["trim_drift_ua"], 0.3)

    def test_bound_of_the_search_is_kept(self):
        out = drift_bench.drift_figures({"cold": 16, "hot": 16},
                                        {"hot": search(5.98, offset=1), "cold": search(5.0)})
        self.assertEqual(out["trim_drift_ua"], 1)

    def test_printed_rounding_passes(self):
        out = drift_bench.drift_figures({"cold": 16, "hot": 16},
                                        {"hot": search(5.10938, offset=0.109375), "cold": search(5.0)})
        self.assertAlmostEqual(out["trim_drift_ua"], 0.109375)

    def test_offset_below_the_trip_fails(self):
        with self.assertRaises(BenchError):
            drift_bench.drift_figures({"cold": 16, "hot": 16},
                                      {"hot": search(5.4, offset=0.1), "cold": search(5.0)})

    def test_garbled_trip_fails(self):
        for trip in (0.0, -5.2, 12.0):
            with self.assertRaises(BenchError):
                drift_bench.drift_figures({"cold": 16, "hot": 16}, {"hot": search(trip), "cold": search(5.0)})

    def test_missing_end_fails(self):
        with self.assertRaises(KeyError):
            drift_bench.drift_figures({"cold": 16, "hot": 16}, {"hot": search(5.0)})


if __name__ == "__main__":
    unittest.main()


import drift_record  # noqa: E402
import tempfile  # noqa: E402


def record_run(base, name, drift, code_cold=15):
    folder = pathlib.Path(base) / "spec" / "drift" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"code_cold = {code_cold}\ncode_hot = 16\ntrip_hot_cold_code_ua = {5 + drift:g}\n"
        f"trip_cold_hot_code_ua = 4.98\ntrim_drift_ua = {drift:g}\nibias_ua = 75.5\n")


class RecordTest(unittest.TestCase):
    def test_worst_and_counts_in_both_orders(self):
        for drifts in ((0.12, 0.31, 0.2), (0.31, 0.2, 0.12)):
            with tempfile.TemporaryDirectory() as base:
                for k, drift in enumerate(drifts):
                    record_run(base, "tt" if k == 0 else f"tt_sample_{k}", drift)
                runs = drift_record.runs_of(base)
                text = drift_record.page(runs, "now", "abc1234")
                self.assertIn("Worst: 0.3100 uA", text)
                self.assertIn("0.3 uA: 2 of 3 runs", text)
                self.assertIn("0.15 uA: 1 of 3", text)
                self.assertIn("commit abc1234", text)

    def test_samples_in_order(self):
        with tempfile.TemporaryDirectory() as base:
            for name in ("tt_sample_10", "tt_sample_2", "tt"):
                record_run(base, name, 0.1)
            self.assertEqual(list(drift_record.runs_of(base)), ["tt", "tt_sample_2", "tt_sample_10"])

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as base:
            with self.assertRaises(SystemExit):
                drift_record.runs_of(base)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as base:
            record_run(base, "tt", 0.1)
            log = pathlib.Path(base) / "spec" / "drift" / "tt" / "command.log"
            log.write_text(log.read_text().replace("trim_drift_ua = 0.1\n", ""))
            with self.assertRaises(SystemExit):
                drift_record.runs_of(base)

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as base:
            record_run(base, "tt", 0.1)
            log = pathlib.Path(base) / "spec" / "drift" / "tt" / "command.log"
            log.write_text(log.read_text().replace("trim_drift_ua = 0.1", "trim_drift_ua = 0.1x"))
            with self.assertRaises(SystemExit):
                drift_record.runs_of(base)
