"""Tests of benches/figures.py: known answers on made-up waveforms, worst
picked in both orders, and missing or garbled input that must fail."""

import io
import math
import os
import pathlib
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def pwl(points, times):
    """Values of a piecewise-linear waveform [(t, v), ...] at times."""
    out = []
    for t in times:
        if t <= points[0][0]:
            out.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            out.append(points[-1][1])
    return out


def write(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n"
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.dir.name)

    def tearDown(self):
        self.dir.cleanup()

    def test_load_and_known_values(self):
        t = [i * 1.0 for i in range(11)]
        path = write(self.folder, "a.dat", {"time": t, "v(y)": [2 * x for x in t]})
        data = figures.load(path)
        self.assertEqual(data["v(y)"][3], 6.0)
        self.assertAlmostEqual(figures.at(data["time"], data["v(y)"], 2.5), 5.0)
        self.assertAlmostEqual(figures.crossing(data["time"], data["v(y)"], 7.0, 0.0, rising=True), 3.5)
        self.assertEqual(figures.span(data["time"], data["v(y)"], 1.5, 4.25), (3.0, 8.5))
        self.assertAlmostEqual(figures.average(data["time"], data["v(y)"], 0.0, 10.0), 10.0)

    def test_crossing_direction_and_absence(self):
        t = [0, 1, 2, 3, 4]
        y = [0, 1, 0, 1, 0]
        self.assertAlmostEqual(figures.crossing(t, y, 0.5, 0.0, rising=False), 1.5)
        self.assertAlmostEqual(figures.crossing(t, y, 0.5, 1.0, rising=True), 2.5)
        self.assertAlmostEqual(figures.crossing(t, y, 0.5, 2.6), 3.5)
        with self.assertRaises(FigureError):
            figures.crossing(t, y, 2.0, 0.0)

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaises(FigureError):
            figures.load(self.folder / "absent.dat")
        bad = self.folder / "bad.dat"
        bad.write_text("time v(y)\n0 1\n1 x2\n")
        with self.assertRaises(FigureError):
            figures.load(bad)
        bad.write_text("time v(y)\n0 1\n1 2 3\n")
        with self.assertRaises(FigureError):
            figures.load(bad)
        bad.write_text("time v(y)\n0 1\n2 2\n1 3\n")
        with self.assertRaises(FigureError):
            figures.load(bad)
        bad.write_text("time v(y)\n0 1\n1 nan\n")
        with self.assertRaises(FigureError):
            figures.load(bad)
        with self.assertRaises(FigureError):
            figures.vector({"time": [0, 1]}, "v(dout)")
        with self.assertRaises(FigureError):
            figures.at([0, 1], [0, 1], 2)

    def test_settle_time_from_below_and_above(self):
        tau = 1e-6
        t = [i * 1e-8 for i in range(2001)]
        rising = [1 - math.exp(-x / tau) for x in t]
        falling = [1 + math.exp(-x / tau) for x in t]
        want = tau * math.log(100)  # 4.6 us: 1 % band
        for y in (rising, falling):
            self.assertAlmostEqual(figures.settle_time(t, y, 0.01, 0.0), want, delta=2e-8)
            # counted from a later instant, and 0 once inside the band
            self.assertAlmostEqual(figures.settle_time(t, y, 0.01, 1e-6), want - 1e-6, delta=2e-8)
            self.assertEqual(figures.settle_time(t, y, 0.01, 6e-6), 0.0)


def loop_gain(a0, poles, freqs):
    """Real and imaginary parts of a0 / prod(1 + j f / p)."""
    re, im = [], []
    for f in freqs:
        value = complex(a0)
        for p in poles:
            value /= complex(1, f / p)
        re.append(value.real)
        im.append(value.imag)
    return re, im


class Stability(unittest.TestCase):
    freqs = [10 ** (k / 40) for k in range(0, 401)]  # 1 Hz to 10 GHz

    def data(self, a0, poles):
        re, im = loop_gain(a0, poles, self.freqs)
        return {"frequency": self.freqs, "lgr": re, "lgi": im}

    def test_one_pole(self):
        # 1000 / (1 + j f / 1 kHz): unity gain near 1 MHz, margin near 90 degrees
        pm, fu, g0 = figures.phase_margin(*(self.data(1000, [1e3])[k] for k in ("frequency", "lgr", "lgi")))
        self.assertAlmostEqual(pm, 90.06, delta=0.2)
        self.assertAlmostEqual(fu, 1e6, delta=2e4)
        self.assertAlmostEqual(g0, 60.0, delta=0.01)

    def test_two_poles_known_margin(self):
        # second pole at the unity-gain frequency of the first: 45 degrees less
        pm, fu, _ = figures.phase_margin(*(self.data(1000, [1e3, 0.786e6])[k] for k in ("frequency", "lgr", "lgi")))
        self.assertAlmostEqual(pm, 180 - 90 - math.degrees(math.atan(fu / 0.786e6)), delta=0.3)
        self.assertLess(pm, 60)

    def test_worst_of_two_states_in_both_orders(self):
        good, poor = self.data(1000, [1e3]), self.data(1000, [1e3, 1e6])
        one = figures.stability_figures([good, poor], [])
        two = figures.stability_figures([poor, good], [])
        self.assertEqual(one, two)
        self.assertLess(one["pm_deg"], 60)

    def test_gain_margin_of_a_loop_below_one(self):
        # -0.5 / (1 + j f / 1 MHz): positive feedback, largest magnitude 0.5, 6.02 dB
        half = self.data(-0.5, [1e6])
        self.assertAlmostEqual(figures.gain_margin(half["lgr"], half["lgi"]), 6.02, delta=0.01)
        # the worst of two such loops, in both orders, beside an amplifier loop
        quarter = self.data(0.25, [1e6])
        amp = self.data(1000, [1e3])
        one = figures.stability_figures([amp], [half, quarter])
        two = figures.stability_figures([amp], [quarter, half])
        self.assertAlmostEqual(one["gain_margin_db"], 6.02, delta=0.01)
        self.assertEqual(one, two)
        # a loop that reaches one has no margin left: 0 dB or less
        over = self.data(-2.0, [1e6])
        self.assertAlmostEqual(figures.stability_figures([amp], [over])["gain_margin_db"], -6.02, delta=0.01)

    def test_an_amplifier_loop_below_one_fails(self):
        with self.assertRaises(FigureError):
            figures.stability_figures([self.data(-0.5, [1e6])], [])
        with self.assertRaises(FigureError):
            figures.stability_figures([], [self.data(-0.5, [1e6])])

    def test_a_loop_without_gain_fails(self):
        with self.assertRaises(FigureError):
            figures.phase_margin(*(self.data(0.5, [1e3])[k] for k in ("frequency", "lgr", "lgi")))
        with self.assertRaises(FigureError):
            figures.phase_margin([1, 2], [10, 9], [0, 0])


class ReadBench(unittest.TestCase):
    """A made-up read run: the clock, DOUT, row, SAEN, bit lines, READY,
    TRIM_SAT, TRIM and the supply, with known answers."""

    READS = len(figures.READ_PLAN)

    def run_of(self, access, vbl_dip=0.58, dips=None, glitch=None, ready_at=290.5e-9, trim_late=None,
               sat_high=None, verify=(11e-9, 12e-9, 13e-9, 14e-9), verify_glitch=None):
        """access: one time a read; dips: {read number: lowest V(BL)} where
        given, else every erased read dips to vbl_dip; sat_high: (from, to)
        of a TRIM_SAT pulse, else TRIM_SAT stays low."""
        step = 0.1e-9
        times = [i * step for i in range(int(980e-9 / step) + 1)]
        vddl, vdd = 1.2, 3.3
        clk_pts = [(0, 0)]
        for k in range(25):
            edge = 10e-9 + k * 40e-9
            clk_pts += [(edge, 0), (edge + 0.1e-9, vddl), (edge + 18e-9, vddl), (edge + 18.1e-9, 0)]
        dout_pts, wl_pts, saen_pts = [(0, 0)], [(0, 0)], [(0, 0)]
        lines = {line: [(0, 0.66)] for _, _, line in figures.READ_PLAN + figures.VERIFY_PLAN}
        level = 0
        reads = [(strobe, want, line, access[number], number) for number, (strobe, want, line)
                 in enumerate(figures.READ_PLAN)]
        reads += [(strobe, want, line, verify[number], None) for number, (strobe, want, line)
                  in enumerate(figures.VERIFY_PLAN)]
        for strobe, want, line, delay, number in sorted(reads):
            edge = strobe + 0.05e-9
            if number is None:
                if verify_glitch is not None and strobe == figures.VERIFY_PLAN[verify_glitch][0]:
                    want = 1 - want
                if want != level:
                    dout_pts += [(edge + delay - 0.05e-9, level * vddl), (edge + delay + 0.05e-9, want * vddl)]
                    level = want
                wl_pts += [(edge + 1e-9, 0), (edge + 3e-9, vdd), (edge + 18e-9, vdd), (edge + 19e-9, 0)]
                saen_pts += [(edge + 11e-9, 0), (edge + 11.1e-9, vddl), (edge + 18e-9, vddl), (edge + 18.1e-9, 0)]
                continue
            if want != level:
                cross = edge + access[number]
                dout_pts += [(cross - 0.05e-9, level * vddl), (cross + 0.05e-9, want * vddl)]
                level = want
            wl_pts += [(edge + 1e-9, 0), (edge + 3e-9, vdd), (edge + 18e-9, vdd), (edge + 19e-9, 0)]
            saen_pts += [(edge + 11e-9, 0), (edge + 11.1e-9, vddl), (edge + 18e-9, vddl), (edge + 18.1e-9, 0)]
            if want:
                dip = vbl_dip if dips is None else dips.get(number, 0.60)
                lines[line] += [(edge + 2e-9, 0.66), (edge + 6e-9, dip), (edge + 20e-9, 0.62), (edge + 25e-9, 0.66)]
        if glitch is not None:
            strobe = figures.READ_PLAN[glitch][0]
            level_now = figures.READ_PLAN[glitch][1]
            dout_pts = [p for p in dout_pts if not (strobe < p[0] < strobe + 40e-9)]
            dout_pts += [(strobe + 37e-9, level_now * vddl), (strobe + 37.5e-9, (1 - level_now) * vddl),
                         (strobe + 39.5e-9, (1 - level_now) * vddl), (strobe + 39.9e-9, level_now * vddl)]
            dout_pts.sort()
        ready_pts = [(0, 0), (ready_at, 0), (ready_at + 0.1e-9, vddl)]
        sat_pts = [(0, 0)]
        if sat_high is not None:
            sat_pts += [(sat_high[0], 0), (sat_high[0] + 0.1e-9, vddl), (sat_high[1], vddl), (sat_high[1] + 0.1e-9, 0)]
        trim = {bit: [(0, vddl if bit == 4 else 0)] for bit in range(5)}
        trim[1] += [(190e-9, 0), (190.1e-9, vddl)]  # code 18 settled at 190 ns
        if trim_late is not None:
            trim[0] += [(trim_late, 0), (trim_late + 0.1e-9, vddl)]
        cols = {"time": times, "v(clk)": pwl(clk_pts, times), "v(dout)": pwl(dout_pts, times),
                "v(wlaf)": pwl(wl_pts, times), "v(xcore.saen)": pwl(saen_pts, times),
                "v(ready)": pwl(ready_pts, times), "v(trim_sat)": pwl(sat_pts, times),
                "i(vdh)": [-60e-6] * len(times)}
        for line, points in lines.items():
            cols[line] = pwl(points, times)
        for bit in range(5):
            cols[f"v(trim{bit})"] = pwl(trim[bit], times)
        return cols

    def figures_of(self, cols):
        return figures.read_figures(cols, 3.3, 1.2)

    def test_plan(self):
        # E P E P E in a burst, P E after standby, P on column 1, E on column 2, then on
        # column 3 a read (P) between the verify reads
        self.assertEqual([want for _, want, _ in figures.READ_PLAN], [1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
        self.assertAlmostEqual(figures.READ_PLAN[5][0] - figures.READ_PLAN[4][0], 120e-9, delta=1e-12)
        self.assertEqual([line for _, _, line in figures.READ_PLAN[-3:]], ["v(xbl1.s8)", "v(xbl2.s8)", "v(xbl3.s8)"])
        # program-verify 1.0 uA (0) and 4.0 uA (1), erase-verify 10 uA (1), and after a standby cycle 6.0 uA (0)
        self.assertEqual([want for _, want, _ in figures.VERIFY_PLAN], [0, 1, 1, 0])
        self.assertAlmostEqual(figures.VERIFY_PLAN[3][0] - figures.VERIFY_PLAN[2][0], 80e-9, delta=1e-12)
        # DOUT moves at every read of the run, so every access can be timed
        merged = sorted(figures.READ_PLAN + figures.VERIFY_PLAN)
        self.assertTrue(all(a[1] != b[1] for a, b in zip(merged, merged[1:])))

    def test_verify_figures(self):
        got = self.figures_of(self.run_of([9e-9] * self.READS, verify=(11e-9, 17e-9, 13e-9, 12e-9)))
        self.assertEqual(got["verify_errors"], 0)
        self.assertAlmostEqual(got["access_verify_ns"], 17.0, delta=0.01)
        got = self.figures_of(self.run_of([9e-9] * self.READS, verify=(11e-9, 12e-9, 13e-9, 17.5e-9)))
        self.assertAlmostEqual(got["access_verify_ns"], 17.5, delta=0.01)
        got = self.figures_of(self.run_of([9e-9] * self.READS, verify_glitch=1))
        self.assertEqual(got["verify_errors"], 1)
        self.assertEqual(got["errors"], 0)

    def test_known_answers(self):
        access = [9e-9, 12e-9, 14e-9, 13e-9, 16e-9, 11e-9, 15e-9, 10e-9, 12e-9, 10e-9]
        got = self.figures_of(self.run_of(access))
        self.assertEqual(got["errors"], 0)
        # worst erased of reads 3, 5, 7 and 9 (the first read is not judged), worst programmed of 2, 4, 6, 8
        self.assertAlmostEqual(got["access_erased_ns"], 16.0, delta=0.01)
        self.assertAlmostEqual(got["access_programmed_ns"], 13.0, delta=0.01)
        self.assertEqual(got["cal_cycles"], 7)
        self.assertEqual(got["trim_code"], 18)
        self.assertEqual(got["trim_sat"], 0)
        self.assertAlmostEqual(got["ibias_ua"], 60.0)
        # the window runs from the row at 90 % (about 2.8 ns) to SAEN (11 ns)
        self.assertAlmostEqual(got["vbl_erased_min_v"], 0.58, delta=1e-3)
        self.assertAlmostEqual(got["vbl_erased_max_v"], 0.66 - 0.08 * 0.85 / 4, delta=2e-3)

    def test_worst_in_both_orders(self):
        early = self.figures_of(self.run_of([9e-9, 12e-9, 17e-9, 13e-9, 10e-9, 11e-9, 10e-9, 14e-9, 10e-9, 10e-9]))
        late = self.figures_of(self.run_of([9e-9, 12e-9, 10e-9, 13e-9, 10e-9, 11e-9, 10e-9, 14e-9, 17e-9, 10e-9]))
        self.assertAlmostEqual(early["access_erased_ns"], 17.0, delta=0.01)
        self.assertAlmostEqual(late["access_erased_ns"], 17.0, delta=0.01)
        self.assertAlmostEqual(early["access_programmed_ns"], 14.0, delta=0.01)
        # the lowest line in the first erased read, then in the last (column 2's line)
        first = self.figures_of(self.run_of([9e-9] * self.READS, dips={0: 0.50, 8: 0.55}))
        last = self.figures_of(self.run_of([9e-9] * self.READS, dips={0: 0.55, 8: 0.50}))
        self.assertAlmostEqual(first["vbl_erased_min_v"], 0.50, delta=1e-3)
        self.assertAlmostEqual(last["vbl_erased_min_v"], 0.50, delta=1e-3)

    def test_wrong_read_counts(self):
        got = self.figures_of(self.run_of([9e-9] * self.READS, glitch=3))
        self.assertEqual(got["errors"], 1)
        got = self.figures_of(self.run_of([9e-9] * self.READS, glitch=5))
        self.assertEqual(got["errors"], 1)

    def test_read_that_never_flips_takes_the_cycle(self):
        # DOUT reaches the fifth read's level only after its cycle: an error and 40 ns
        with redirect_stdout(io.StringIO()) as said:
            got = self.figures_of(self.run_of([9e-9, 12e-9, 14e-9, 13e-9, 45e-9, 11e-9, 9e-9, 9e-9, 9e-9, 9e-9]))
        self.assertGreaterEqual(got["errors"], 1)
        self.assertAlmostEqual(got["access_erased_ns"], 40.0)
        self.assertIn("never gave DOUT = 1", said.getvalue())

    def test_calibration_counts_late_ready_and_trim(self):
        self.assertEqual(self.figures_of(self.run_of([9e-9] * self.READS, ready_at=332e-9))["cal_cycles"], 8)
        self.assertEqual(self.figures_of(self.run_of([9e-9] * self.READS, trim_late=355e-9))["cal_cycles"], 9)

    def test_trim_sat_from_ready_to_the_end(self):
        access = [9e-9] * self.READS
        # high from the last trial (190 ns) on, as a pinned search leaves it
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(190e-9, 800e-9)))["trim_sat"], 1)
        # a pulse after READY's rise, and one at the run's end
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(500e-9, 510e-9)))["trim_sat"], 1)
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(735e-9, 800e-9)))["trim_sat"], 1)
        # high only before READY rises: not judged
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(200e-9, 290e-9)))["trim_sat"], 0)
        # READY late, so a pulse before it is not counted, one after it is
        late = dict(ready_at=332e-9)
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(300e-9, 320e-9), **late))["trim_sat"], 0)
        self.assertEqual(self.figures_of(self.run_of(access, sat_high=(340e-9, 350e-9), **late))["trim_sat"], 1)

    def test_trim_sat_without_its_waveforms_fails(self):
        cols = self.run_of([9e-9] * self.READS)
        del cols["v(trim_sat)"]
        with self.assertRaises(FigureError):
            self.figures_of(cols)
        cols = self.run_of([9e-9] * self.READS)
        cols["v(ready)"] = [0.0] * len(cols["time"])
        with self.assertRaises(FigureError):
            figures.trim_saturated(cols, 0.6)

    def test_missing_edge_fails(self):
        cols = self.run_of([9e-9] * self.READS)
        cols["v(xcore.saen)"] = [0.0] * len(cols["time"])
        with self.assertRaises(FigureError):
            self.figures_of(cols)
        cols = self.run_of([9e-9] * self.READS)
        del cols["v(xbl2.s8)"]
        with self.assertRaises(FigureError):
            self.figures_of(cols)


class PatternAndMain(unittest.TestCase):
    def test_pattern_plan_and_current(self):
        plan = figures.PATTERN_PLAN
        self.assertEqual(len(plan), 32)
        # read k: column k mod 4, row k div 4; erased where row + column is even
        # in rows 0-3, odd in rows 4-7
        self.assertEqual([want for _, want in plan[:8]], [1, 0, 1, 0, 0, 1, 0, 1])
        self.assertEqual([want for _, want in plan[12:20]], [0, 1, 0, 1, 0, 1, 0, 1])
        self.assertEqual(sum(want for _, want in plan), 16)
        times = [i * 1e-9 for i in range(1700)]
        dout = []
        for t in times:
            level = 0
            for strobe, want in plan:
                if t >= strobe + 15e-9:
                    level = want
            dout.append(level * 1.2)
        cols = {"time": times, "v(dout)": dout, "i(vdh)": [-100e-6] * 1700, "i(vdl)": [-20e-6] * 1700}
        got = figures.pattern_figures(cols, 3.3, 1.2)
        self.assertEqual(got["errors"], 0)
        self.assertAlmostEqual(got["iavg_ua"], 120.0)
        cols["v(dout)"] = [1.2 - v for v in dout]
        self.assertEqual(figures.pattern_figures(cols, 3.3, 1.2)["errors"], 32)

    def test_main_fails_without_its_inputs(self):
        with tempfile.TemporaryDirectory() as folder:
            err = io.StringIO()
            with redirect_stderr(err), redirect_stdout(io.StringIO()):
                self.assertEqual(figures.main(["figures.py", "read", folder]), 1)
                self.assertEqual(figures.main(["figures.py", "nobench", folder]), 1)
            self.assertIn("missing", err.getvalue())


def startup_run(vdd=3.3, vddl=1.2, ramp=1e-6, vddl_delay=0.0, ibias=None, vref06=None, vclamp=None):
    """A made-up start-up run, 10 ns a point: the supplies as the deck ramps
    them, and each signal a function of the time since VDDH's ramp began."""
    vddh_start, vddl_start = max(0.0, -vddl_delay), max(0.0, vddl_delay)
    end = max(vddh_start, vddl_start) + ramp + 20e-6
    times = [i * 10e-9 for i in range(round(end / 10e-9) + 1)]
    ibias = ibias or settling(70e-6, 1e-6, 0.5e-6)
    vref06 = vref06 or settling(0.6, 1e-6, 0.3e-6)
    vclamp = vclamp or settling(1.4, 1.2e-6, 0.2e-6)
    return {"time": times,
            "v(vddh)": pwl([(0, 0), (vddh_start, 0), (vddh_start + ramp, vdd)], times),
            "v(vddl)": pwl([(0, 0), (vddl_start, 0), (vddl_start + ramp, vddl)], times),
            "i(vdh)": [-ibias(t - vddh_start) for t in times],
            "v(xcore.vref06)": [vref06(t - vddh_start) for t in times],
            "v(xcore.vclamp)": [vclamp(t - vddh_start) for t in times]}


def settling(final, delay, tau, overshoot=0.0):
    """0 until delay, then final (1 + (overshoot - 1) exp(-x / tau)): from 0
    up to final, or with overshoot > 1 a jump past it and a decay back."""
    return lambda x: 0.0 if x <= delay else final * (1 + (overshoot - 1) * math.exp(-(x - delay) / tau))


class Startup(unittest.TestCase):
    # 1 % band: a rise from 0 enters it tau ln(100) after it starts
    LN100 = math.log(100)

    def test_known_answer_joint_ramp(self):
        got = figures.startup_figures(startup_run())
        start = 3.0 / 3.3 * 1e-6  # VDDH at 3.0 V, after VDDL at 1.08 V (0.9 us)
        self.assertAlmostEqual(got["vddh_low_us"], start * 1e6, delta=1e-4)
        self.assertAlmostEqual(got["vddl_low_us"], 0.9, delta=1e-4)
        self.assertAlmostEqual(got["settle_ibias_us"], (1e-6 + 0.5e-6 * self.LN100 - start) * 1e6, delta=2e-3)
        self.assertAlmostEqual(got["settle_vref06_us"], (1e-6 + 0.3e-6 * self.LN100 - start) * 1e6, delta=2e-3)
        self.assertAlmostEqual(got["settle_vclamp_us"], (1.2e-6 + 0.2e-6 * self.LN100 - start) * 1e6, delta=2e-3)
        self.assertEqual(got["settle_us"], got["settle_ibias_us"])
        self.assertAlmostEqual(got["ivddh_final_ua"], 70.0, delta=1e-3)
        self.assertAlmostEqual(got["vref06_final_v"], 0.6, delta=1e-6)
        self.assertAlmostEqual(got["vclamp_final_v"], 1.4, delta=1e-6)

    def test_worst_signal_in_both_orders(self):
        slow_clamp = figures.startup_figures(startup_run(ibias=settling(70e-6, 1e-6, 0.2e-6),
                                                         vclamp=settling(1.4, 1e-6, 0.5e-6)))
        slow_bias = figures.startup_figures(startup_run(ibias=settling(70e-6, 1e-6, 0.5e-6),
                                                        vclamp=settling(1.4, 1e-6, 0.2e-6)))
        want = (1e-6 + 0.5e-6 * self.LN100 - 3.0 / 3.3 * 1e-6) * 1e6
        self.assertAlmostEqual(slow_clamp["settle_us"], want, delta=2e-3)
        self.assertAlmostEqual(slow_bias["settle_us"], want, delta=2e-3)
        self.assertEqual(slow_clamp["settle_us"], slow_clamp["settle_vclamp_us"])
        self.assertEqual(slow_bias["settle_us"], slow_bias["settle_ibias_us"])

    def test_overshoot_settles_from_above(self):
        # jumps to 1.5 times its final value and decays: inside the band once 0.5 exp(-x/tau) = 0.01
        got = figures.startup_figures(startup_run(vclamp=settling(1.4, 1e-6, 0.4e-6, overshoot=1.5)))
        self.assertAlmostEqual(got["settle_vclamp_us"], (1e-6 + 0.4e-6 * math.log(50) - 3.0 / 3.3 * 1e-6) * 1e6,
                               delta=2e-3)

    def test_corner_at_the_bottom_of_the_range_times_from_the_ramp_end(self):
        got = figures.startup_figures(startup_run(vdd=3.0, vddl=1.08))
        self.assertAlmostEqual(got["vddh_low_us"], 1.0, delta=1e-6)
        self.assertAlmostEqual(got["settle_ibias_us"], 0.5 * self.LN100, delta=2e-3)

    def test_supplies_apart_time_from_the_later(self):
        # VDDL first: VDDH's ramp at 10-11 us, the signals follow it
        got = figures.startup_figures(startup_run(vddl_delay=-10e-6))
        self.assertAlmostEqual(got["vddh_low_us"], 10 + 3.0 / 3.3, delta=1e-4)
        self.assertAlmostEqual(got["settle_ibias_us"], (1e-6 + 0.5e-6 * self.LN100 - 3.0 / 3.3 * 1e-6) * 1e6,
                               delta=2e-3)
        # VDDH first, and the current steps 5 % when VDDL arrives at 10-11 us: timed from VDDL at 1.08 V
        base = settling(70e-6, 1e-6, 0.5e-6)
        got = figures.startup_figures(startup_run(vddl_delay=10e-6,
                                                  ibias=lambda x: base(x) * (1.05 if x < 11e-6 else 1.0)))
        self.assertAlmostEqual(got["vddl_low_us"], 10.9, delta=1e-4)
        # the step falls between two points 10 ns apart
        self.assertAlmostEqual(got["settle_ibias_us"], 0.1, delta=0.01)
        self.assertEqual(got["settle_vref06_us"], 0.0)

    def test_settled_within_a_slow_ramp_is_zero(self):
        got = figures.startup_figures(startup_run(ramp=100e-6))
        self.assertEqual(got["settle_us"], 0.0)

    def test_a_kick_after_settling_counts(self):
        # VREF06 settled, then 2 % low from 8 to 8.5 us after the ramp began
        base = settling(0.6, 1e-6, 0.3e-6)
        got = figures.startup_figures(startup_run(vref06=lambda x: base(x) * (0.98 if 8e-6 < x < 8.5e-6 else 1)))
        self.assertAlmostEqual(got["settle_vref06_us"], 8.5 - 3.0 / 3.3, delta=0.02)
        self.assertEqual(got["settle_us"], got["settle_vref06_us"])

    def test_zero_state_fails(self):
        # a bias that never starts: nA from VDDH, VREF06 at a few mV
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(ibias=settling(3e-9, 1e-6, 0.5e-6)))
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(vref06=settling(0.004, 1e-6, 0.3e-6)))
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(vclamp=lambda x: 0.0))
        # a current into VDDH, the source's sign the other way round, is no working bias either
        run = startup_run()
        run["i(vdh)"] = [-i for i in run["i(vdh)"]]
        with self.assertRaises(FigureError):
            figures.startup_figures(run)

    def test_flat_waveform_fails(self):
        # inside its band from the first point: it never left its starting state
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(vref06=lambda x: 0.6))
        with self.assertRaises(FigureError):
            figures.settle_time([0, 1, 2], [1e-9, 1e-9, 1e-9], 0.01, 0.5)

    def test_supply_out_of_range_fails(self):
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(vdd=2.9))
        with self.assertRaises(FigureError):
            figures.startup_figures(startup_run(vddl=1.0))

    def test_missing_and_garbled_input_fails(self):
        run = startup_run()
        del run["v(vddl)"]
        with self.assertRaises(FigureError):
            figures.startup_figures(run)
        with tempfile.TemporaryDirectory() as folder:
            err = io.StringIO()
            with redirect_stderr(err), redirect_stdout(io.StringIO()):
                self.assertEqual(figures.main(["figures.py", "startup", folder]), 1)
            self.assertIn("missing", err.getvalue())
            path = write(folder, "startup.dat", startup_run())
            text = path.read_text().split("\n")
            text[50] = text[50].replace("e-", "x-", 1)
            path.write_text("\n".join(text))
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(figures.main(["figures.py", "startup", folder]), 1)

    def test_main_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "startup.dat", startup_run())
            out = io.StringIO()
            with redirect_stdout(out):
                self.assertEqual(figures.main(["figures.py", "startup", folder]), 0)
        lines = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["settle_us"]), 1 + 0.5 * self.LN100 - 3.0 / 3.3, delta=2e-3)
        self.assertAlmostEqual(float(lines["ivddh_final_ua"]), 70.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
