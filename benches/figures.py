#!/usr/bin/env python3
"""Figures of the Kavrel channel benches, from the waveforms that a deck
writes with wrdata (set wr_vecnames, wr_singlescale).

Usage: python3 benches/figures.py BENCH [DATA]
BENCH is read, pattern, startup or stability; DATA defaults to BENCH.dat in
$SIGNOFF_DIR (the sign-off tool runs this as the bench's post script, in the
project's root, with SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VDDL and the row's
conditions set). Prints 'name = number' lines. Exits 1, printing why, when a
file, a vector or an expected edge is missing, or a line is not numbers.

Each bench's plan (strobe times, expected data) is written here and in its
deck alike; the decks name this file beside their stimuli.
"""

import math
import os
import pathlib
import sys


class FigureError(Exception):
    """The waveforms do not hold what a figure needs."""


# waveforms
def load(path):
    """{name: [floats]} of a wrdata file with one scale column and a header."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path} holds fewer than two points")
    names = lines[0]
    if len(set(names)) != len(names):
        raise FigureError(f"{path}: repeated vector names {names}")
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise FigureError(f"{path} line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path} line {number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise FigureError(f"{path} line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    data = dict(zip(names, columns))
    scale = columns[0]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise FigureError(f"{path}: the scale {names[0]} is not in order")
    return data


def vector(data, name):
    if name not in data:
        raise FigureError(f"no vector {name} among {sorted(data)}")
    return data[name]


def crossing(t, y, level, after, rising=None):
    """First time after `after` at which y crosses level (linear between
    points); rising True/False picks the direction, None either."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = y[i - 1] - level, y[i] - level
        up, down = a < 0 <= b, a > 0 >= b
        if (rising is None and (up or down)) or (rising and up) or (rising is False and down):
            start = t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b) if a != b else 0)
            if start > after:
                return start
    raise FigureError(f"no {'rising ' if rising else 'falling ' if rising is False else ''}crossing of {level:g} after {after:g}")


def at(t, y, when):
    """y at time `when`, linear between points."""
    if not t[0] <= when <= t[-1]:
        raise FigureError(f"{when:g} lies outside the run, {t[0]:g} to {t[-1]:g}")
    for i in range(1, len(t)):
        if t[i] >= when:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    return y[-1]


def span(t, y, t0, t1):
    """(lowest, highest) of y over [t0, t1], its ends included."""
    if not t0 < t1:
        raise FigureError(f"empty window {t0:g} to {t1:g}")
    inside = [v for time, v in zip(t, y) if t0 < time < t1] + [at(t, y, t0), at(t, y, t1)]
    return min(inside), max(inside)


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids)."""
    points = [(t0, at(t, y, t0))] + [(time, v) for time, v in zip(t, y) if t0 < time < t1] + [(t1, at(t, y, t1))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (t1 - t0)


def settle_time(t, y, band, t_from):
    """Time from t_from until y stays within band (a share) of its last
    value; 0 where it is already there at t_from."""
    final = y[-1]
    if final == 0:
        raise FigureError("the final value is 0, so no band around it")
    outside = [i for i, value in enumerate(y) if abs(value / final - 1) > band]
    if not outside:
        raise FigureError(f"flat: within {band:.0%} of its final value {final:.4g} from the first point, "
                          "so it never left its starting state")
    i = outside[-1]
    if t[i] < t_from:
        return 0.0
    edge = final * (1 + band if y[i] / final > 1 else 1 - band)
    entered = t[i] + (t[i + 1] - t[i]) * (edge - y[i]) / (y[i + 1] - y[i])
    return entered - t_from


# plans
# read (benches/read.sp): calibration from the edge at 10 ns; strobes at
# these times, 1 = erased (DOUT high), 0 = programmed, and the far end of
# the addressed bit line.
READ_PLAN = [(290e-9, 1, "v(xbl0.s8)"), (330e-9, 0, "v(xbl0.s8)"), (370e-9, 1, "v(xbl0.s8)"),
             (410e-9, 0, "v(xbl0.s8)"), (450e-9, 1, "v(xbl0.s8)"), (570e-9, 0, "v(xbl0.s8)"),
             (610e-9, 1, "v(xbl0.s8)"), (650e-9, 0, "v(xbl1.s8)"), (690e-9, 1, "v(xbl2.s8)"),
             (810e-9, 0, "v(xbl3.s8)")]
# verify reads of the same run, on column 3: program-verify of 1.0 and
# 4.0 uA cells (trip 2.5 uA), erase-verify of 10 uA and, after a standby
# cycle, of 6.0 uA (trip 7.5 uA); the read at 810 ns lies between them
VERIFY_PLAN = [(730e-9, 0, "v(xbl3.s8)"), (770e-9, 1, "v(xbl3.s8)"), (850e-9, 1, "v(xbl3.s8)"),
               (930e-9, 0, "v(xbl3.s8)")]
CAL_START = 10e-9
PERIOD = 40e-9
# pattern (benches/pattern.sp): 32 strobes from 290 ns; read k is column
# k mod 4, row k div 4; rows 0-3 a checkerboard (erased where row + column
# is even), rows 4-7 its inverse.
PATTERN_FIRST = 290e-9
PATTERN_PLAN = [(PATTERN_FIRST + k * PERIOD, int(((k // 4 + k % 4) % 2 == 0) == (k < 16))) for k in range(32)]
SAMPLE_AFTER = 38e-9  # DOUT is read this long after its strobe


def errors_of(data, plan, half):
    t, dout = vector(data, "time"), vector(data, "v(dout)")
    return sum(int(at(t, dout, strobe + SAMPLE_AFTER) > half) != want for strobe, want, *_ in plan)


def read_figures(data, vdd, vddl):
    half = vddl / 2
    t = vector(data, "time")
    clk, dout = vector(data, "v(clk)"), vector(data, "v(dout)")
    wl, saen = vector(data, "v(wlaf)"), vector(data, "v(xcore.saen)")
    figures = {"errors": errors_of(data, READ_PLAN, half)}
    access = {0: [], 1: []}
    window = []
    for number, (strobe, want, line) in enumerate(READ_PLAN):
        edge = crossing(t, clk, half, strobe - 1e-9, rising=True)
        if number > 0:  # the first read may find DOUT already where it belongs
            access[want].append(access_time(t, dout, half, edge, want))
        if want:
            start = crossing(t, wl, 0.9 * vdd, edge, rising=True)
            end = crossing(t, saen, half, edge, rising=True)
            if end <= start:
                raise FigureError(f"SAEN at {end:g} comes before the row reaches 90 % at {start:g}")
            window.append(span(t, vector(data, line), start, end))
    figures["access_erased_ns"] = max(access[1]) * 1e9
    figures["access_programmed_ns"] = max(access[0]) * 1e9
    figures["verify_errors"] = errors_of(data, VERIFY_PLAN, half)
    verify = [access_time(t, dout, half, crossing(t, clk, half, strobe - 1e-9, rising=True), want)
              for strobe, want, _ in VERIFY_PLAN]
    figures["access_verify_ns"] = max(verify) * 1e9
    figures["vbl_erased_min_v"] = min(low for low, _ in window)
    figures["vbl_erased_max_v"] = max(high for _, high in window)
    figures["cal_cycles"] = calibration_cycles(data, half)
    figures["trim_code"] = trim_code(data, half, t[-1])
    figures["trim_sat"] = trim_saturated(data, half)
    figures["ibias_ua"] = -vector(data, "i(vdh)")[0] * 1e6
    return figures


def access_time(t, dout, half, edge, want):
    """Strobe edge to DOUT's crossing into its expected level; a read that
    never gets there within its cycle takes the whole cycle (and is an
    error of the read too)."""
    try:
        valid = crossing(t, dout, half, edge, rising=bool(want))
    except FigureError:
        valid = math.inf
    if valid > edge + PERIOD:
        print(f"* the read strobed at {edge * 1e9:.2f} ns never gave DOUT = {want} within its cycle")
        return PERIOD
    return valid - edge


def trim_code(data, half, when):
    t = vector(data, "time")
    return sum(2 ** bit * int(at(t, vector(data, f"v(trim{bit})"), when) > half) for bit in range(5))


def trim_saturated(data, half):
    """1 if TRIM_SAT is high at any instant from READY's rise to the end of
    the run, else 0."""
    t = vector(data, "time")
    ready = crossing(t, vector(data, "v(ready)"), half, CAL_START, rising=True)
    return int(span(t, vector(data, "v(trim_sat)"), ready, t[-1])[1] > half)


def calibration_cycles(data, half):
    """Cycles from the edge that starts calibration until READY has risen and
    TRIM no longer changes (the run's last code): READY counts up to the
    clock edge that raised it, a TRIM change (on CLK's fall) its whole cycle."""
    t, clk = vector(data, "time"), vector(data, "v(clk)")
    ready = crossing(t, vector(data, "v(ready)"), half, CAL_START, rising=True)
    edges, when = [], CAL_START - PERIOD / 2
    while True:
        try:
            when = crossing(t, clk, half, when, rising=True)
        except FigureError:
            break
        edges.append(when)
    raising = [edge for edge in edges if edge <= ready]
    if not raising or raising[0] > CAL_START + PERIOD / 2:
        raise FigureError("no clock edge starts the calibration")
    cycles = round((raising[-1] - raising[0]) / PERIOD)
    for bit in range(5):
        y, when = vector(data, f"v(trim{bit})"), CAL_START
        while True:
            try:
                when = crossing(t, y, half, when)
            except FigureError:
                break
            cycles = max(cycles, math.floor((when - raising[0]) / PERIOD) + 1)
    return cycles


def pattern_figures(data, vdd, vddl):
    t = vector(data, "time")
    supply = [-(h + l) for h, l in zip(vector(data, "i(vdh)"), vector(data, "i(vdl)"))]
    first, last = PATTERN_PLAN[0][0], PATTERN_PLAN[-1][0] + PERIOD
    return {"errors": errors_of(data, PATTERN_PLAN, vddl / 2),
            "iavg_ua": average(t, supply, first, last) * 1e6,
            "ibias_ua": -vector(data, "i(vdh)")[0] * 1e6}


# startup (benches/startup.sp): timed from the instant both supplies are in
# range, the later of VDDH at 3.0 V and VDDL at 1.08 V. A corner at a range's
# bottom reaches it at its ramp's end exactly.
SUPPLY_LOW = {"v(vddh)": 3.0, "v(vddl)": 1.08}
SETTLE_BAND = 0.01
# the zero state draws nA from VDDH and leaves VREF06 and VCLAMP within mV of
# 0 V; the working channel draws 65-85 uA, VREF06 0.6 V and VCLAMP 1.3-1.5 V
ZERO_STATE = {"ibias": 20e-6, "vref06": 0.3, "vclamp": 0.3}


def startup_figures(data):
    t = vector(data, "time")
    reached = {name: crossing(t, vector(data, name), low, 0.0, rising=True) for name, low in SUPPLY_LOW.items()}
    start = max(reached.values())
    signals = {"ibias": [-v for v in vector(data, "i(vdh)")], "vref06": vector(data, "v(xcore.vref06)"),
               "vclamp": vector(data, "v(xcore.vclamp)")}
    figures = {}
    for name, y in signals.items():
        if y[-1] < ZERO_STATE[name]:
            raise FigureError(f"{name} ends at {y[-1]:.4g}, below {ZERO_STATE[name]:g}: still in its zero state")
        figures[f"settle_{name}_us"] = settle_time(t, y, SETTLE_BAND, start) * 1e6
    figures["settle_us"] = max(figures.values())
    figures["vddh_low_us"] = reached["v(vddh)"] * 1e6
    figures["vddl_low_us"] = reached["v(vddl)"] * 1e6
    figures["ivddh_final_ua"] = signals["ibias"][-1] * 1e6
    figures["vref06_final_v"] = signals["vref06"][-1]
    figures["vclamp_final_v"] = signals["vclamp"][-1]
    return figures


def phase_margin(freq, re, im):
    """(margin in degrees, unity-gain frequency, gain at the first point in dB)
    of a loop gain given as real and imaginary parts, phase unwrapped."""
    gain = [math.hypot(a, b) for a, b in zip(re, im)]
    phase, last = [], None
    for a, b in zip(re, im):
        p = math.degrees(math.atan2(b, a))
        if last is not None:
            while p - last > 180:
                p -= 360
            while p - last < -180:
                p += 360
        phase.append(p)
        last = p
    if gain[0] <= 1:
        raise FigureError(f"the loop gain starts at {gain[0]:.3g}, not above 1")
    for i in range(1, len(freq)):
        if gain[i - 1] > 1 >= gain[i]:
            x = math.log(gain[i - 1]) / (math.log(gain[i - 1]) - math.log(gain[i]))
            fu = math.exp(math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1])))
            pu = phase[i - 1] + x * (phase[i] - phase[i - 1])
            return 180 + pu, fu, 20 * math.log10(gain[0])
    raise FigureError("the loop gain never falls to 1")


def gain_margin(re, im):
    """-20 log10 of a loop gain's largest magnitude over frequency (dB): the
    margin of a loop that must stay below one at every frequency."""
    largest = max(math.hypot(a, b) for a, b in zip(re, im))
    if largest == 0:
        raise FigureError("the loop gain is zero everywhere")
    return -20 * math.log10(largest)


def stability_figures(amplifier_loops, below_one_loops):
    """pm_deg etc. over the amplifier loops (each must cross unity gain);
    gain_margin_db, the worst over the loops that must stay below one."""
    worst = None
    for data in amplifier_loops:
        margin = phase_margin(vector(data, "frequency"), vector(data, "lgr"), vector(data, "lgi"))
        if worst is None or margin[0] < worst[0]:
            worst = margin
    if worst is None:
        raise FigureError("no amplifier loop")
    figures = {"pm_deg": worst[0], "ugf_mhz": worst[1] / 1e6, "dc_gain_db": worst[2]}
    if below_one_loops:
        figures["gain_margin_db"] = min(gain_margin(vector(d, "lgr"), vector(d, "lgi")) for d in below_one_loops)
    return figures


# main
def environment(name):
    try:
        return float(os.environ[name])
    except KeyError:
        raise FigureError(f"{name} is not set") from None
    except ValueError:
        raise FigureError(f"{name} = {os.environ[name]!r} is not a number") from None


def figures_of(bench, folder):
    if bench == "read":
        return read_figures(load(folder / "read.dat"), environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL"))
    if bench == "pattern":
        return pattern_figures(load(folder / "pattern.dat"), environment("SIGNOFF_VDD"), environment("SIGNOFF_VDDL"))
    if bench == "startup":
        return startup_figures(load(folder / "startup.dat"))
    if bench == "stability":
        return stability_figures([load(folder / "stability_read.dat"), load(folder / "stability_standby.dat")],
                                 [load(folder / "stability_bias.dat")])
    raise FigureError(f"no bench {bench}; the benches are read, pattern, startup, stability")


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(argv[2]) if len(argv) > 2 else pathlib.Path(os.environ["SIGNOFF_DIR"])
        for name, number in figures_of(argv[1], folder).items():
            print(f"{name} = {number:.6g}")
    except (FigureError, KeyError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
