"""Tests of the model bench's measurement code (benches/model/model_bench.py)
and of its sweep record (benches/model/sweep_record.py): known answers on
made-up waveforms tight enough to catch a factor of 2 or a swapped sign,
the worst error picked by magnitude in both orders, and missing or garbled
input that must fail, never read as a zero."""

import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(HERE / "benches" / "model"))
import model_bench as mb  # noqa: E402
import sweep_record as sr  # noqa: E402


def steps(points, times):
    """Values of a piecewise-linear waveform [(t, v), ...] at times."""
    out = []
    for t in times:
        value = points[-1][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                value = v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                break
        if t < points[0][0]:
            value = points[0][1]
        out.append(value)
    return out


def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


class Fits(unittest.TestCase):
    def test_rise_known_answer(self):
        times = [k * 0.1e-9 for k in range(1, 81)]
        values = [0.2 * (1 - math.exp(-t / 5e-9)) for t in times]
        k, tau = mb.fit_rise(times, values)
        self.assertAlmostEqual(k, 0.2, delta=0.002)
        self.assertAlmostEqual(tau, 5e-9, delta=0.05e-9)

    def test_rise_of_a_straight_line_keeps_its_slope(self):
        times = [k * 0.1e-9 for k in range(1, 61)]
        values = [3.5e6 * t for t in times]
        k, tau = mb.fit_rise(times, values)
        self.assertGreater(tau, 100 * times[-1])
        self.assertAlmostEqual(k / tau, 3.5e6, delta=0.01 * 3.5e6)

    def test_rise_needs_points_in_order(self):
        with self.assertRaises(mb.MeasureError):
            mb.fit_rise([1e-9, 2e-9], [1.0, 2.0])
        with self.assertRaises(mb.MeasureError):
            mb.fit_rise([1e-9, 3e-9, 2e-9, 4e-9], [1, 2, 3, 4])

    def sense_runs(self, r_ohm, c_f, i0_ua, di_ua):
        """Two runs of the sense deck: SAREF - SAIN = (I0 +- di) R (1 - exp)."""
        times = grid(20e-9, 0.05e-9)
        release, vdd = 6e-9, 3.3
        eqh = steps([(0, vdd), (release - 0.05e-9, vdd), (release + 0.05e-9, 0.0), (1, 0.0)], times)
        runs = []
        for sign in (1, -1):
            current = (i0_ua + sign * di_ua) * 1e-6
            dv = [current * r_ohm * (1 - math.exp(-(t - release) / (r_ohm * c_f))) if t > release else 0.0
                  for t in times]
            runs.append({"time": times, "v(saref)": [2.0] * len(times), "v(sain)": [2.0 - v for v in dv],
                         "v(eqh)": eqh})
        return runs

    def test_sense_known_answer(self):
        high, low = self.sense_runs(2e6, 150e-15, -0.24, 0.5)
        fit = mb.sense_figures(high, low, 0.5, 3.3, 6.0)
        self.assertAlmostEqual(fit["r_sain_kohm"], 2000, delta=40)
        self.assertAlmostEqual(fit["c_sain_ff"], 150, delta=3)
        self.assertAlmostEqual(fit["i0_ua"], -0.24, delta=0.005)

    def test_sense_sign_follows_the_cell(self):
        high, low = self.sense_runs(2e6, 150e-15, 0.3, 0.5)
        with self.assertRaises(mb.MeasureError):
            mb.sense_figures(low, high, 0.5, 3.3, 6.0)  # runs swapped: the signal falls with the cell current

    def test_sense_window_beyond_the_run_fails(self):
        high, low = self.sense_runs(2e6, 150e-15, 0.0, 0.5)
        with self.assertRaises(mb.MeasureError):
            mb.sense_figures(high, low, 0.5, 3.3, 15.0)

    def test_latch_known_answer(self):
        t0, tau, v1, a_pre = 0.45, 0.05, 0.5, 8.0
        times = {k: t0 + tau * math.log(v1 / min(a_pre * abs(x), v1))
                 for k, x in enumerate(mb.SA_INPUTS) if k > 0}
        fit = mb.latch_figures(times, mb.SA_INPUTS, a_pre)
        self.assertAlmostEqual(fit["t0_ns"], t0, places=6)
        self.assertAlmostEqual(fit["tau_ns"], tau, places=6)
        self.assertAlmostEqual(fit["v1_v"], v1, places=4)

    def test_latch_needs_every_decision(self):
        times = {k: 0.5 for k, x in enumerate(mb.SA_INPUTS) if k > 0 and abs(x) != 0.003}
        with self.assertRaises(mb.MeasureError):
            mb.latch_figures(times, mb.SA_INPUTS, 8.0)

    def test_latch_faster_at_small_inputs_fails(self):
        times = {k: 0.4 - 0.05 * math.log(0.5 / min(8 * abs(x), 0.5)) for k, x in enumerate(mb.SA_INPUTS) if k > 0}
        with self.assertRaises(mb.MeasureError):
            mb.latch_figures(times, mb.SA_INPUTS, 8.0)


class Blocks(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.dir.name)

    def tearDown(self):
        self.dir.cleanup()

    def timer_data(self, saen_rises=True):
        times = grid(36e-9, 0.01e-9)
        vddl, vdd = 1.2, 3.3
        clk = steps([(0, 0), (3e-9, 0), (3.1e-9, vddl), (33e-9, vddl), (33.1e-9, 0), (1, 0)], times)
        stb = steps([(0, 0), (3.5e-9, 0), (3.6e-9, vddl), (33.5e-9, vddl), (33.6e-9, 0), (1, 0)], times)
        eqh = steps([(0, vdd), (9.3e-9, vdd), (9.4e-9, 0), (33.7e-9, 0), (33.8e-9, vdd), (1, vdd)], times)
        saen = steps([(0, 0), (15.1e-9, 0), (15.2e-9, vddl), (33.65e-9, vddl), (33.75e-9, 0), (1, 0)]
                     if saen_rises else [(0, 0), (1, 0)], times)
        return {"time": times, "v(clk)": clk, "v(stb)": stb, "v(eqh)": eqh, "v(saen)": saen}

    def test_timer_known_answer(self):
        fit = mb.timer_figures(self.timer_data(), 3.3, 1.2)
        self.assertAlmostEqual(fit["t_stb_ns"], 0.5, places=3)
        self.assertAlmostEqual(fit["t_eq_ns"], 5.8, places=3)
        self.assertAlmostEqual(fit["t_sa_ns"], 11.6, places=3)
        self.assertAlmostEqual(fit["t_saf_ns"], 0.15, places=3)

    def test_timer_without_saen_fails(self):
        with self.assertRaises(mb.MeasureError):
            mb.timer_figures(self.timer_data(saen_rises=False), 3.3, 1.2)

    def test_dac_known_answer(self):
        log = self.folder / "dac.sp.log"
        log.write_text("d_c0_ua = -3.875\nd_c31_ua = 3.875\nd_c16_ua = 0.125\nd_c16h_ua = 0.0\n")
        fit = mb.dac_figures(log)
        self.assertAlmostEqual(fit["step_ua"], 0.25, places=9)
        self.assertAlmostEqual(fit["half_ua"], 0.125, places=9)

    def test_dac_swapped_codes_fail(self):
        log = self.folder / "dac.sp.log"
        log.write_text("d_c0_ua = 3.875\nd_c31_ua = -3.875\nd_c16_ua = 0.125\nd_c16h_ua = 0.0\n")
        with self.assertRaises(mb.MeasureError):
            mb.dac_figures(log)

    def test_missing_or_garbled_figures_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.printed(self.folder / "absent.log", ["a_pre"])
        log = self.folder / "x.log"
        for text in ("a_pre = 8.2x\n", "a_pre = nan\n", "gain = 8\n", "a_pre = 8\na_pre = 9\n", ""):
            log.write_text(text)
            with self.assertRaises(mb.BenchError, msg=text):
                mb.printed(log, ["a_pre"])
        log.write_text("a_pre = 8.25\n")
        self.assertEqual(mb.printed(log, ["a_pre"]), {"a_pre": 8.25})

    def test_decision_times(self):
        period, vddl = 15.0, 1.2
        inputs = [-0.02, 0.01, -0.01]
        times = grid(45e-9, 0.01e-9)
        saen = steps([(0, 0)] + [p for k in range(3) for p in ((k * 15e-9 + 8e-9, 0), (k * 15e-9 + 8.1e-9, vddl),
                                                               (k * 15e-9 + 11.5e-9, vddl), (k * 15e-9 + 11.6e-9, 0))]
                     + [(1, 0)], times)
        # read 1 moves DOUT up 0.5 ns after SAEN's 50 %, read 2 down 0.7 ns after
        dout = steps([(0, 0), (23.5e-9, 0), (23.6e-9, vddl), (38.7e-9, vddl), (38.8e-9, 0), (1, 0)], times)
        found = mb.decision_times({"time": times, "v(saen)": saen, "v(dout)": dout}, inputs, period, vddl)
        self.assertEqual(sorted(found), [1, 2])
        self.assertAlmostEqual(found[1], 0.5, places=3)
        self.assertAlmostEqual(found[2], 0.7, places=3)
        # DOUT that goes the wrong way is no decision
        dout = steps([(0, 0), (1, 0)], times)
        self.assertEqual(mb.decision_times({"time": times, "v(saen)": saen, "v(dout)": dout}, inputs, period, vddl), {})


class Reads(unittest.TestCase):
    PLAN = [(1, 1.0, False), (1, 10.0, True), (1, 1.0, True)]

    def model_text(self, first, second):
        """model_top's printout: DOUT rises at `first`, falls at `second` (None: it does not)."""
        return ("clk 10.0000\nclk 50.0000\n" + (f"dout {first:.4f} 1\n" if first else "")
                + "clk 90.0000\n" + (f"dout {second:.4f} 0\n" if second else ""))

    def test_model_reads_and_known_error(self):
        model = mb.reads_from_model(self.model_text(62.5, 102.5), self.PLAN)
        tran = [(10e-9, 0, None, 0), (50e-9, 0, 62.0e-9, 1), (90e-9, 1, 102.0e-9, 0)]
        figures, lines = mb.compare(self.PLAN, model, tran)
        self.assertAlmostEqual(figures["access_erased_model_ns"], 12.5, places=6)
        self.assertAlmostEqual(figures["access_programmed_tran_ns"], 12.0, places=6)
        self.assertAlmostEqual(figures["access_error_pct"], 0.5 / 12 * 100, places=6)

    def test_negative_error_larger_than_positive_wins(self):
        model = mb.reads_from_model(self.model_text(59.0, 102.6), self.PLAN)      # 9.0 and 12.6 ns
        tran = [(10e-9, 0, None, 0), (50e-9, 0, 60e-9, 1), (90e-9, 1, 102e-9, 0)]  # 10 and 12 ns
        figures, _ = mb.compare(self.PLAN, model, tran)
        self.assertAlmostEqual(figures["access_error_pct"], 10.0, places=6)
        self.assertAlmostEqual(mb.error_pct([9.0, 12.6], [10.0, 12.0]), 10.0, places=9)
        self.assertAlmostEqual(mb.error_pct([12.6, 9.0], [12.0, 10.0]), 10.0, places=9)

    def test_unequal_values_in_both_orders(self):
        self.assertAlmostEqual(mb.error_pct([11.0, 10.0], [10.0, 10.0]), 10.0, places=9)
        self.assertAlmostEqual(mb.error_pct([10.0, 11.0], [10.0, 10.0]), 10.0, places=9)
        self.assertAlmostEqual(mb.error_pct([10.0, 10.0], [11.0, 10.0]), 100 / 11, places=9)
        self.assertAlmostEqual(mb.error_pct([10.0, 10.0], [10.0, 11.0]), 100 / 11, places=9)

    def test_a_read_without_decision_fails_and_is_named(self):
        model = mb.reads_from_model(self.model_text(62.5, None), self.PLAN)
        tran = [(10e-9, 0, None, 0), (50e-9, 0, 62.0e-9, 1), (90e-9, 1, 102.0e-9, 0)]
        figures, lines = mb.compare(self.PLAN, model, tran)
        self.assertEqual(figures["access_error_pct"], 100.0)
        self.assertTrue(any("read 2" in line and "model" in line for line in lines), lines)
        tran = [(10e-9, 0, None, 0), (50e-9, 0, None, 0), (90e-9, 0, None, 0)]
        model = mb.reads_from_model(self.model_text(62.5, 102.5), self.PLAN)
        figures, lines = mb.compare(self.PLAN, model, tran)
        self.assertEqual(figures["access_error_pct"], 100.0)
        self.assertTrue(any("read 1" in line and "transistors" in line for line in lines), lines)

    def test_no_model_fails_every_read(self):
        tran = [(10e-9, 0, None, 0), (50e-9, 0, 62.0e-9, 1), (90e-9, 1, 102.0e-9, 0)]
        figures, lines = mb.compare(self.PLAN, None, tran)
        self.assertEqual(figures["access_error_pct"], 100.0)
        self.assertNotIn("access_erased_model_ns", figures)
        self.assertAlmostEqual(figures["access_erased_tran_ns"], 12.0, places=6)

    def test_garbled_model_output_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.reads_from_model("clk 10.0\nclk 50.0\n", self.PLAN)           # a cycle short
        with self.assertRaises(mb.BenchError):
            mb.reads_from_model("clk 10.0\nclk 5x.0\nclk 90.0\n", self.PLAN)
        with self.assertRaises(mb.BenchError):
            mb.error_pct([], [])
        with self.assertRaises(mb.BenchError):
            mb.error_pct([1.0], [0.0])

    def test_outcome(self):
        self.assertEqual(mb.outcome((50e-9, 0, 62e-9, 1), 1), (Near(12.0), "ok"))
        self.assertEqual(mb.outcome((50e-9, 0, None, 0), 1), (None, "wrong"))
        self.assertEqual(mb.outcome((50e-9, 1, None, 1), 1), (None, "no edge"))

    def test_sweep_plan_puts_the_other_side_before_each_point(self):
        plan = mb.sweep_plan([1.0, 2.0, 6.0, 12.0], calibrate=True)
        self.assertEqual(plan[:mb.CAL_CYCLES], [(0, 0.5, False)] * mb.CAL_CYCLES)
        for before, (rd, icell, compared) in zip(plan, plan[1:]):
            if compared:
                self.assertNotEqual(before[1] > mb.IREF_UA, icell > mb.IREF_UA)
        self.assertEqual([i for _, i, c in plan if c], [1.0, 2.0, 6.0, 12.0])

    def test_sweep_rows(self):
        plan = [(1, 0.5, False), (1, 12.0, True), (1, 4.75, True)]
        reads = [(10e-9, 0, None, 0), (50e-9, 0, 62.5e-9, 1), (90e-9, 1, None, 1)]
        self.assertEqual(mb.sweep_rows(plan, reads, "tt", "model", 17),
                         ["tt,model,12,1,17,12.5000,ok", "tt,model,4.75,0,17,,wrong"])

    def test_pwl_text(self):
        self.assertEqual(mb.pwl([(0, 1), (45, 1), (85, 10)]), "0 1 85n 1 85.1n 10")


class Near(float):
    """A float equal to another within 1e-6 (for tuples in assertEqual)."""

    def __eq__(self, other):
        return abs(float(self) - other) < 1e-6

    __hash__ = float.__hash__


class Environment(unittest.TestCase):
    def test_without_signoff_the_bench_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(HERE / "benches/model/model_bench.py"), "model"],
                                env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("access_error_pct", result.stdout)


class Record(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.dir.name)

    def tearDown(self):
        self.dir.cleanup()

    def test_rows_and_failures(self):
        path = self.folder / "a.csv"
        path.write_text("tt,model,4.75,0,17,13.1,ok\ntt,model,5.25,1,17,,wrong\n")
        rows = sr.read_rows(path, "tt", "model")
        self.assertEqual(rows[0][5], 13.1)
        self.assertEqual(rows[1][6], "wrong")
        for text in ("tt,model,4.75,0,17,13.1\n", "tt,model,4.7x,0,17,13.1,ok\n", "tt,model,4.75,0,17,,ok\n",
                     "ss_cold,model,4.75,0,17,13.1,ok\n", "tt,model,4.75,0,17,13.1,fine\n", ""):
            path.write_text(text)
            with self.assertRaises(sr.RecordError, msg=text):
                sr.read_rows(path, "tt", "model")
        with self.assertRaises(sr.RecordError):
            sr.read_rows(self.folder / "absent.csv", "tt", "model")

    def test_a_missing_corner_writes_nothing(self):
        doc = self.folder / "doc"
        doc.mkdir()
        result = subprocess.run([sys.executable, str(HERE / "benches/model/sweep_record.py"), str(self.folder),
                                 str(self.folder), str(doc)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(list(doc.iterdir()), [])


if __name__ == "__main__":
    unittest.main()
