#!/usr/bin/env python3
"""Model bench of the Kavrel read channel: the real-number model
(model/kavrel_model.sv) against the transistors at one corner.

    python3 benches/model/model_bench.py model        the bench of the model_access row
    python3 benches/model/model_bench.py sweep-model  the model's access against cell current
    python3 benches/model/model_bench.py sweep-tran   the transistors' access against cell current

signoff runs it (a command bench) in the project's root at each corner,
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_VDDL set. Block decks in benches/model/ (sense, dac, sa, timer), run
through the corner's header and netlist one ngspice process at a time,
give the model's parameters; the model runs in Icarus with the logic
(model_top.sv), and the whole channel on transistors (read.sp, the sense
core extracted) reads the same cells with the trim loaded through TRIM_LD.

Prints 'name = number' lines: the fitted parameters, each side's worst
access time, and access_error_pct, the largest magnitude of (model -
transistors) / transistors over the reads compared. A read that either
side leaves undecided makes the comparison impossible: it prints a line
naming the read and access_error_pct = 100. A block whose figure cannot be
measured prints why and access_error_pct = 100 too. Exits 1 when ngspice
or Icarus fails, or an input is missing.

The sweeps write sweep_model.csv or sweep_tran.csv in SIGNOFF_DIR for
benches/model/sweep_record.py (make sweep).
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
from figures import FigureError, at, crossing, load  # noqa: E402


class BenchError(Exception):
    """An input is missing or garbled, or a tool failed: the bench stops."""


class MeasureError(Exception):
    """A block's figure cannot be measured from a run that worked."""


# ------------------------------------------------------------------ plans
PERIOD_NS = 40.0
FIRST_NS = 10.0      # first CLK rise; RST_N rises at 5 ns
DUTY = 0.45          # the shortest CLK-high half the specification allows
WINDOW_NS = 20.0     # a read decides within this of its CLK rise (SAEN ends 0.1-0.2 ns after CLK falls)
IREF_UA = 5.0
TRIM_CODE = 16       # loaded through TRIM_LD by the model bench (mid-scale, HALF off)
CAL_CYCLES = 7       # calibration, from the first edge (RD low)

# the model bench: a first read sets DOUT; then E, P, E, P, and the verify
# reads program-verify 4.0, erase-verify 6.0 and 10, program-verify 1.0
# (each moves DOUT); (cell uA, mode) a read, mode as MODE[1:0]
BENCH_READS = [(1.0, 0), (10.0, 0), (1.0, 0), (10.0, 0), (1.0, 0), (4.0, 1), (6.0, 2), (10.0, 2), (1.0, 1)]
TRIP_UA = {0: 5.0, 1: 2.5, 2: 7.5, 3: 5.0}   # the read's trip at each MODE
MODE_AHEAD_NS = 30   # MODE is set this long before its read's CLK rise, ahead of the fall before it

# sense deck: the cell 5 uA +- SENSE_DI_UA; sa deck: the inputs SAREF - SAIN
SENSE_DI_UA = 0.5
SA_PERIOD_NS = 15.0
SA_INPUTS = [-0.02, 0.003, -0.003, 0.01, -0.01, 0.03, -0.03, 0.5, -0.5]
SA_SMALL_V = 0.03    # the preamp is linear up to here: the latch's tau from these
SA_LARGE_V = 0.3     # the preamp is at its limit from here: t_0 from these

# sweeps, 0.5-12 uA and closer to the reference: each point follows a read
# of the other side (sweep_plan adds one where the list has none), so that
# DOUT must move; the transistors' list alternates, the model's is dense
SWEEP_TRAN = [12, 0.5, 10, 1, 8, 2, 7, 3, 6, 4, 5.5, 4.5, 5.25, 4.75, 5.1, 4.9]
SWEEP_MODEL_POINTS = sorted([0.5 + 0.25 * k for k in range(47) if k != 18] + [4.9, 4.95, 5.05, 5.1])


def edge_ns(k):
    return FIRST_NS + k * PERIOD_NS


def bench_plan():
    """[(rd, icell_ua, compared, mode)] a cycle: the model bench's read plan."""
    return [(1, i, k > 0, mode) for k, (i, mode) in enumerate(BENCH_READS)]


def step_of(step):
    """(rd, icell_ua, compared, mode) of a plan's cycle; a sweep's cycles carry no mode (read)."""
    return (*step, 0)[:4]


def sweep_plan(points, calibrate):
    """Calibration cycles (RD low) if asked, a first read that sets DOUT to
    0, then the points, each after a read of the other side at 12 or 0.5 uA
    unless the point before it is already on the other side."""
    plan = [(0, 0.5, False)] * (CAL_CYCLES if calibrate else 0) + [(1, 0.5, False)]
    for point in points:
        last = plan[-1][1]
        if (last > IREF_UA) == (point > IREF_UA):
            plan.append((1, 0.5 if point > IREF_UA else 12.0, False))
        plan.append((1, point, True))
    return plan


# ------------------------------------------------------------- environment
def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: the bench runs through signoff (signoff sim signoff/kavrel.toml model)")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not finite")
    return value


def printed(path, names):
    """{name: value} of 'name = number' lines in a log; each name once."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, flags=re.I)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no line '{missing[0]} = number'")
    return found


# ------------------------------------------------------------- simulation
def kit_cells(path):
    """{name: text} of the subcircuits in a SPICE file."""
    cells, name, lines = {}, None, []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name, lines = words[1].lower(), []
        if name:
            lines.append(line)
            if words[:1] == [".ends"]:
                cells[name] = "\n".join(lines) + "\n"
                name = None
    return cells


def defined_cells(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def used_kit_cells(text):
    return {name.lower() for name in re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", text, flags=re.I)}


class Run:
    """One corner's run folder: the decks, their logs and data."""

    def __init__(self, folder=HERE):
        self.folder = folder
        self.dir = pathlib.Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        self.vddl = number(environment("SIGNOFF_VDDL"), "SIGNOFF_VDDL")
        self.pdk = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2"
        for path in (self.header, self.netlist):
            if not pathlib.Path(path).exists():
                raise BenchError(f"{path} is missing")
        self.decks = {}

    def prepare(self, decks):
        """.spiceinit, the logic for d_cosim, the top with its path, and the
        kit cells that the decks use and the netlist lacks."""
        osdi = [self.pdk / "libs.tech/ngspice/osdi" / name
                for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        for path in osdi:
            if not path.exists():
                raise BenchError(f"{path} is missing")
        (self.dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                             + "".join(f"osdi {path}\n" for path in osdi))
        self.tool(["iverilog", "-g2012", "-o", "kv_ctrl.vvp", str(ROOT / "rtl/kv_ctrl_cosim.sv"),
                   str(ROOT / "rtl/kv_ctrl.sv")], "iverilog.log")
        top = (ROOT / "cells/kavrel.spice").read_text()
        if top.count("$ROOT/build/rtl/kv_ctrl.vvp") != 1:
            raise BenchError("cells/kavrel.spice does not name $ROOT/build/rtl/kv_ctrl.vvp once")
        (self.dir / "kavrel.spice").write_text(top.replace("$ROOT/build/rtl/kv_ctrl.vvp", "./kv_ctrl.vvp"))
        netlist = pathlib.Path(self.netlist).read_text()
        texts = [(self.folder / name).read_text() for name in decks] + [netlist, top]
        need = set().union(*(used_kit_cells(text) for text in texts)) - defined_cells(netlist)
        library = kit_cells(self.pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        absent = sorted(need - set(library))
        if absent:
            raise BenchError(f"the kit has no {absent[0]}")
        (self.dir / "kit.spice").write_text("* kit cells that the model bench's decks use and the netlist lacks\n"
                                            + "".join(library[name] for name in sorted(need)))

    def render(self, name, own=None):
        """Writes a deck of the bench's folder with its @FIELDS@ filled."""
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "KIT": "kit.spice",
                  "KAVREL": "kavrel.spice", "VVP": "./kv_ctrl.vvp", "ROOT": str(ROOT), **(own or {})}
        text = (self.folder / name).read_text()
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z0-9_]+@", text)
        if left:
            raise BenchError(f"{name}: nothing fills {left[0]}")
        (self.dir / name).write_text(text)

    def tool(self, command, log):
        with open(self.dir / log, "w") as out:
            status = subprocess.run(command, cwd=self.dir, stdout=out, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"{command[0]} failed ({status}); see {self.dir / log}")

    def spice(self, deck, data):
        """Runs a deck; the run fails on ngspice's status, an error in its
        log, or a data file that it did not write."""
        for name in data:
            (self.dir / name).unlink(missing_ok=True)
        self.tool(["ngspice", "-b", deck], deck + ".log")
        text = (self.dir / (deck + ".log")).read_text(errors="replace")
        for pattern in (r"timestep too small", r"\berror\b|PPerror", r"singular matrix", r"aborted"):
            match = re.search(pattern, text, flags=re.I | re.M)
            if match:
                raise BenchError(f"ngspice, {deck}: '{match.group(0).strip()}' in {deck}.log")
        for name in data:
            if not (self.dir / name).exists():
                raise BenchError(f"ngspice, {deck}: {name} was not written")
        return text


# ------------------------------------------------------------- the blocks
def timer_figures(data, vdd, vddl):
    """t_stb_ns, t_eq_ns, t_sa_ns, t_saf_ns of timer.dat's read."""
    t = data["time"]
    try:
        clk = crossing(t, figures.vector(data, "v(clk)"), vddl / 2, 0.0, rising=True)
        stb = crossing(t, figures.vector(data, "v(stb)"), vddl / 2, clk, rising=True)
        eq = crossing(t, figures.vector(data, "v(eqh)"), vdd / 2, stb, rising=False)
    except FigureError as error:
        raise MeasureError(f"timer deck: {error}") from None
    try:
        saen = crossing(t, data["v(saen)"], vddl / 2, stb, rising=True)
    except FigureError:
        raise MeasureError(f"timer deck: SAEN never rose in the {(t[-1] - stb) * 1e9:.1f} ns after STB") from None
    try:
        stb_fall = crossing(t, data["v(stb)"], vddl / 2, saen, rising=False)
        saen_fall = crossing(t, data["v(saen)"], vddl / 2, stb_fall, rising=False)
    except FigureError as error:
        raise MeasureError(f"timer deck: {error}") from None
    return {"t_stb_ns": (stb - clk) * 1e9, "t_eq_ns": (eq - stb) * 1e9,
            "t_sa_ns": (saen - stb) * 1e9, "t_saf_ns": (saen_fall - stb_fall) * 1e9}


def fit_rise(times, values):
    """(K, tau) of values = K (1 - exp(-times / tau)) by least squares;
    tau from 0.1 to 1000 times the last time (above that, the
    fit is a straight line and tau stays at its bound)."""
    if len(times) < 4 or times[0] < 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("a rise fit needs four or more points after its start, in order")
    span = times[-1]

    def error(tau):
        shape = [1 - math.exp(-t / tau) for t in times]
        k = sum(s * v for s, v in zip(shape, values)) / sum(s * s for s in shape)
        return sum((k * s - v) ** 2 for s, v in zip(shape, values)), k

    low, high = math.log(0.1 * span), math.log(1000 * span)
    grid = [low + (high - low) * n / 200 for n in range(201)]
    best = min(range(len(grid)), key=lambda n: error(math.exp(grid[n]))[0])
    a, b = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - golden * (b - a), a + golden * (b - a)
        if error(math.exp(c))[0] < error(math.exp(d))[0]:
            b = d
        else:
            a = c
    tau = math.exp((a + b) / 2)
    return error(tau)[1], tau


def sense_figures(high, low, di_ua, vdd, window_ns):
    """r_sain_kohm, c_sain_ff and i0_ua from the sense deck's two runs: the
    cell at 5 uA + di (high) and 5 uA - di (low). Their half difference of
    SAREF - SAIN from the equaliser's release is fitted over the channel's
    sense window with di R (1 - exp(-t / (R C))); i0_ua is the current that
    their mean at the window's end stands for (the channel's residual at
    this trim code, cell side)."""
    t = high["time"]
    try:
        release = crossing(t, figures.vector(high, "v(eqh)"), vdd / 2, 0.0, rising=False)
    except FigureError as error:
        raise MeasureError(f"sense deck: {error}") from None
    end = release + window_ns * 1e-9
    if window_ns <= 0 or end > t[-1] or end > low["time"][-1]:
        raise MeasureError(f"sense deck: its run ends before the sense window of {window_ns:.2f} ns does")

    def signal(data, when):
        return at(data["time"], data["v(saref)"], when) - at(data["time"], data["v(sain)"], when)

    times = [x for x in t if release < x <= end]
    diff = [(signal(high, x) - signal(low, x)) / 2 for x in times]
    k, tau = fit_rise([x - release for x in times], diff)
    if k <= 0:
        raise MeasureError("sense deck: SAREF - SAIN does not rise with the cell current")
    r = k / (di_ua * 1e-6)
    d_end = (signal(high, end) - signal(low, end)) / 2
    c_end = (signal(high, end) + signal(low, end)) / 2
    return {"r_sain_kohm": r / 1e3, "c_sain_ff": tau / r * 1e15, "i0_ua": c_end / d_end * di_ua}


def dac_figures(log):
    """step_ua and half_ua from the dac deck's printed currents."""
    d = printed(log, ["d_c0_ua", "d_c31_ua", "d_c16_ua", "d_c16h_ua"])
    step = (d["d_c31_ua"] - d["d_c0_ua"]) / 31
    half = d["d_c16_ua"] - d["d_c16h_ua"]
    if step <= 0 or half <= 0:
        raise MeasureError(f"dac deck: step {step:.4g} uA, HALF unit {half:.4g} uA (both must be positive)")
    return {"step_ua": step, "half_ua": half}


def sa_xpwl(inputs=SA_INPUTS, period=SA_PERIOD_NS):
    """PWL continuation lines of x = SAREF - SAIN for sa.sp."""
    return "\n".join(f"+ {k * period + 1.5:g}n 0 {k * period + 7.5:g}n {x:g} {k * period + 11.7:g}n {x:g} "
                     f"{k * period + 11.9:g}n 0" for k, x in enumerate(inputs))


def decision_times(data, inputs, period_ns, vddl):
    """{read: SAEN 50 % to DOUT 50 % (ns)} of the sa deck's reads after
    the first, where DOUT moved to 1 (x > 0) or 0 (x < 0) in its read;
    reads that did not are left out."""
    t, saen, dout = data["time"], figures.vector(data, "v(saen)"), figures.vector(data, "v(dout)")
    half, out = vddl / 2, {}
    for k, x in enumerate(inputs):
        if k == 0:
            continue
        start, stop = k * period_ns * 1e-9, (k + 1) * period_ns * 1e-9
        try:
            enable = crossing(t, saen, half, start, rising=True)
            if enable > stop or (at(t, dout, enable) > half) == (x > 0):
                continue
            moved = crossing(t, dout, half, enable, rising=x > 0)
        except FigureError:
            continue
        if moved < stop:
            out[k] = (moved - enable) * 1e9
    return out


def latch_figures(times, inputs, a_pre):
    """t0_ns, tau_ns and v1_v of t_latch = t_0 + tau ln(V_1 / min(|dV|, V_1)),
    dV = a_pre x: tau and the line from the small inputs, t_0 from the
    large ones, V_1 where the two meet."""
    if a_pre <= 0:
        raise MeasureError(f"sa deck: preamplifier gain {a_pre:.4g}")
    small = [(math.log(a_pre * abs(inputs[k])), t) for k, t in times.items() if abs(inputs[k]) <= SA_SMALL_V]
    large = [t for k, t in times.items() if abs(inputs[k]) >= SA_LARGE_V]
    wanted_small = sum(1 for k, x in enumerate(inputs) if k > 0 and abs(x) <= SA_SMALL_V)
    wanted_large = sum(1 for k, x in enumerate(inputs) if k > 0 and abs(x) >= SA_LARGE_V)
    if len(small) < wanted_small or len(large) < wanted_large:
        missing = [f"{inputs[k] * 1e3:g} mV" for k in range(1, len(inputs)) if k not in times]
        raise MeasureError(f"sa deck: no decision at {', '.join(missing)}")
    n = len(small)
    mx, my = sum(x for x, _ in small) / n, sum(y for _, y in small) / n
    sxx = sum((x - mx) ** 2 for x, _ in small)
    if sxx == 0:
        raise MeasureError("sa deck: the small inputs are all one size")
    slope = sum((x - mx) * (y - my) for x, y in small) / sxx
    tau = -slope
    if tau <= 0:
        raise MeasureError(f"sa deck: the decision is no slower at smaller inputs (tau {tau:.4g} ns)")
    alpha = my - slope * mx          # t at |dV| = 1 V on the small inputs' line
    t0 = sum(large) / len(large)
    return {"t0_ns": t0, "tau_ns": tau, "v1_v": math.exp((alpha - t0) / tau)}


# ------------------------------------------------------------- the reads
def reads_from_waveform(data, plan, vddl):
    """[(edge_s, level_before, moved_s or None, level_after)] a cycle of a
    transistor read: DOUT at CLK's rise, its crossing if it moved within
    WINDOW_NS, its level then."""
    t, clk, dout = data["time"], figures.vector(data, "v(clk)"), figures.vector(data, "v(dout)")
    half, out = vddl / 2, []
    for k in range(len(plan)):
        try:
            edge = crossing(t, clk, half, (edge_ns(k) - 2) * 1e-9, rising=True)
        except FigureError:
            raise BenchError(f"transistor read: no CLK rise near {edge_ns(k):g} ns") from None
        end = edge + WINDOW_NS * 1e-9
        if end > t[-1]:
            raise BenchError(f"transistor read: the run ends before read {k}'s window does")
        before, after = at(t, dout, edge) > half, at(t, dout, end) > half
        moved = crossing(t, dout, half, edge, rising=after) if before != after else None
        out.append((edge, int(before), moved, int(after)))
    return out


def reads_from_model(text, plan):
    """The same from model_top's printout ('clk T', 'dout T V' in ns)."""
    edges, changes = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["clk"] and len(words) == 2:
            edges.append(number(words[1], "model: clk") * 1e-9)
        elif words[:1] == ["dout"] and len(words) == 3:
            changes.append((number(words[1], "model: dout") * 1e-9, int(number(words[2], "model: dout"))))
    if len(edges) != len(plan):
        raise BenchError(f"model: {len(edges)} CLK rises for a plan of {len(plan)} cycles")
    def level(when):
        return ([value for time, value in changes if time <= when] or [0])[-1]

    out = []
    for edge in edges:
        end = edge + WINDOW_NS * 1e-9
        inside = [time for time, _ in changes if edge < time <= end]
        before, after = level(edge), level(end)
        out.append((edge, before, inside[-1] if before != after else None, after))
    return out


def outcome(read, want):
    """(access_ns, status) of one read: status 'ok', 'wrong' (DOUT ends on
    the other side), or 'no edge' (DOUT was right before the read)."""
    edge, before, moved, after = read
    if after != want:
        return None, "wrong"
    if before == want:
        return None, "no edge"
    return (moved - edge) * 1e9, "ok"


def compare(plan, model, tran):
    """Figures and lines of the model bench's comparison; model None: there
    is no model (a block failed), so every read fails the comparison."""
    out, lines, errors = {}, [], []
    worst = {("model", 1): [], ("model", 0): [], ("tran", 1): [], ("tran", 0): []}
    sides = [("tran", "the transistors'")] if model is None else [("model", "the model's"), ("tran", "the transistors'")]
    for k, (step, t) in enumerate(zip(plan, tran)):
        _, icell, compared, mode = step_of(step)
        if not compared:
            continue
        want = int(icell > TRIP_UA[mode])
        level = {1: "program-verify", 2: "erase-verify"}.get(mode, "read")
        kind = f"{level} {k} ({'E' if want else 'P'}, {icell:g} uA, CLK at {edge_ns(k):g} ns)"
        access = {}
        if model is None:
            errors.append(100.0)
        for side, name in sides:
            value, status = outcome(model[k] if side == "model" else t, want)
            if status != "ok":
                why = f"ended the read at {1 - want}" if status == "wrong" else f"was {want} before the read"
                lines.append(f"* {kind}: {name} DOUT {why}, so it has no decision to time; no comparison")
                errors.append(100.0)
                worst[(side, want)].append(PERIOD_NS)
            else:
                access[side] = value
                worst[(side, want)].append(value)
        if len(access) == 2:
            error = error_pct([access["model"]], [access["tran"]])
            errors.append(error)
            lines.append(f"* {kind}: model {access['model']:.3f} ns, transistors {access['tran']:.3f} ns, "
                         f"{error:.2f} %")
    if not errors:
        raise BenchError("the plan compares no read")
    for side in ("model", "tran"):
        for want, name in ((1, "erased"), (0, "programmed")):
            if worst[(side, want)]:
                out[f"access_{name}_{side}_ns"] = max(worst[(side, want)])
    out["access_error_pct"] = min(max(errors), 100.0)
    return out, lines


def error_pct(model_ns, tran_ns):
    """The largest magnitude of (model - transistors) / transistors, in %."""
    if len(model_ns) != len(tran_ns) or not model_ns:
        raise BenchError("error_pct needs pairs")
    if any(t <= 0 for t in tran_ns):
        raise BenchError("a transistor access time is not positive")
    return max(abs(m - t) / t * 100 for m, t in zip(model_ns, tran_ns))


# ------------------------------------------------------------- the model
MODEL_PARAMETERS = [("t_stb_ns", "T_STB_NS"), ("t_eq_ns", "T_EQ_NS"), ("t_sa_ns", "T_SA_NS"),
                    ("t_saf_ns", "T_SAF_NS"), ("c_sain_ff", "C_SAIN_FF"), ("r_sain_kohm", "R_SAIN_KOHM"),
                    ("a_pre", "A_PRE"), ("t0_ns", "T0_NS"), ("tau_ns", "TAU_NS"), ("step_ua", "STEP_UA"),
                    ("half_ua", "HALF_UA"), ("v1_v", "V1_V"), ("ios_ua", "IOS_UA")]


def run_model(run, fit, plan, trim_load, name):
    """Runs model_top on the plan; its printout."""
    (run.dir / "model_plan.txt").write_text("".join("{} {:g} {}\n".format(*step_of(step)[:2], step_of(step)[3])
                                                   for step in plan))
    options = [f"-Pmodel_top.{key}={fit[figure]:.9g}" for figure, key in MODEL_PARAMETERS]
    options += [f"-Pmodel_top.TRIM_LOAD={int(trim_load)}", f"-Pmodel_top.TRIM_CODE={TRIM_CODE}",
                f"-Pmodel_top.IREF_UA={IREF_UA:g}", f"-Pmodel_top.ICAL_UA={IREF_UA:g}",
                f"-Pmodel_top.T_FIRST_NS={FIRST_NS:g}", f"-Pmodel_top.TPER_NS={PERIOD_NS:g}",
                f"-Pmodel_top.DUTY={DUTY:g}"]
    run.tool(["iverilog", "-g2012", "-Wall", "-s", "model_top", "-o", f"{name}.vvp", *options,
              str(HERE / "model_top.sv"), str(ROOT / "model/kavrel_model.sv"), str(ROOT / "rtl/kv_ctrl.sv")],
             f"{name}.build.log")
    run.tool(["vvp", "-n", f"{name}.vvp"], f"{name}.log")
    return (run.dir / f"{name}.log").read_text()


def model_trim(text):
    codes = [line.split()[1] for line in text.splitlines() if line.startswith("trim ")]
    if len(codes) != 1:
        raise BenchError("model: no single 'trim C' line")
    return int(number(codes[0], "model: trim"))


# --------------------------------------------------------------- the runs
def pwl(points):
    """PWL text of [(t_ns, value)], each change 0.1 ns long."""
    text, last = [f"0 {points[0][1]:g}"], points[0][1]
    for when, value in points[1:]:
        if value != last:
            text.append(f"{when:g}n {last:g} {when + 0.1:g}n {value:g}")
            last = value
    return " ".join(text)


def read_fields(plan, trim_load, vddl):
    steps = [step_of(step) for step in plan]
    rd = pwl([(0, steps[0][0] * vddl)] + [(edge_ns(k) - 15, r * vddl) for k, (r, _, _, _) in enumerate(steps)])
    icell = pwl([(0, steps[0][1])] + [(edge_ns(k) - 5, i) for k, (_, i, _, _) in enumerate(steps)])
    modes = {bit: pwl([(0, (steps[0][3] >> bit & 1) * vddl)]
                      + [(edge_ns(k) - MODE_AHEAD_NS, (m >> bit & 1) * vddl) for k, (_, _, _, m) in enumerate(steps)])
             for bit in (0, 1)}
    code = [TRIM_CODE >> bit & 1 for bit in (4, 3, 2, 1, 0)]
    pins = " ".join(["hi" if trim_load else "lo"] + [("hi" if b else "lo") if trim_load else "lo" for b in code])
    cells = ", ".join(f"{'RD ' if r else ''}{i:g}{' mode ' + str(m) if m else ''}" for r, i, _, m in steps)
    return {"RD": rd, "ICELL": icell, "MODE0": modes[0], "MODE1": modes[1], "TRIM_PINS": pins, "TSTOP": f"{edge_ns(len(plan) - 1) + WINDOW_NS + 1:g}n",
            "PLAN": f"cycles (RD high, cell uA): {cells}",
            "TRIMS": f"code {TRIM_CODE} loaded" if trim_load else "low (the channel calibrates)"}


def blocks(run, fit):
    """Runs the block decks and fits the model's parameters into fit (which
    keeps those measured before a MeasureError)."""
    run.render("timer.sp")
    run.spice("timer.sp", ["timer.dat"])
    fit.update(timer_figures(load(run.dir / "timer.dat"), run.vdd, run.vddl))
    run.render("sense.sp", {"IHI": f"{IREF_UA + SENSE_DI_UA:g}", "ILO": f"{IREF_UA - SENSE_DI_UA:g}"})
    run.spice("sense.sp", ["sense_hi.dat", "sense_lo.dat"])
    high, low = load(run.dir / "sense_hi.dat"), load(run.dir / "sense_lo.dat")
    fit.update(sense_figures(high, low, SENSE_DI_UA, run.vdd, fit["t_sa_ns"] - fit["t_eq_ns"]))
    vcm = f"{at(high['time'], high['v(saref)'], 0.0):.4f}"
    run.render("dac.sp", {"VCM": vcm, "VDD": f"{run.vdd:g}"})
    run.spice("dac.sp", [])
    fit.update(dac_figures(run.dir / "dac.sp.log"))
    run.render("sa.sp", {"VCM": vcm, "XPWL": sa_xpwl()})
    run.spice("sa.sp", ["sa.dat"])
    fit["a_pre"] = printed(run.dir / "sa.sp.log", ["a_pre"])["a_pre"]
    times = decision_times(load(run.dir / "sa.dat"), SA_INPUTS, SA_PERIOD_NS, run.vddl)
    fit.update(latch_figures(times, SA_INPUTS, fit["a_pre"]))
    # the sense deck ran at code 16, HALF off: Itrim = STEP / 2
    fit["ios_ua"] = fit["step_ua"] * (TRIM_CODE - 16 + 0.5) - fit.pop("i0_ua")


def cpu_line():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"* cpu {seconds:.1f} s (ngspice, Icarus and this script)"


def main(argv):
    mode = argv[1] if len(argv) == 2 else ""
    if mode not in ("model", "sweep-model", "sweep-tran"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    run = Run()
    decks = ["timer.sp", "sense.sp", "dac.sp", "sa.sp"]
    if mode == "model":
        plan, trim_load = bench_plan(), True
    elif mode == "sweep-tran":
        plan, trim_load = sweep_plan(SWEEP_TRAN, calibrate=True), False
    else:
        plan, trim_load = sweep_plan(SWEEP_MODEL_POINTS, calibrate=True), False
    run.prepare(decks + ["read.sp"])
    if mode != "sweep-model":
        run.render("read.sp", read_fields(plan, trim_load, run.vddl))
    if mode == "sweep-tran":
        return sweep_tran(run, plan)

    fit, reason = {}, None
    try:
        blocks(run, fit)
    except MeasureError as error:
        reason = str(error)
    if mode == "sweep-model":
        if reason:
            raise BenchError(reason)
        return sweep_model(run, fit, plan)

    run.spice("read.sp", ["read.dat"])
    tran = reads_from_waveform(load(run.dir / "read.dat"), plan, run.vddl)
    for name, _ in MODEL_PARAMETERS:
        if name in fit:
            print(f"{name} = {fit[name]:.6g}")
    if reason:
        model = None
        print(f"* no model: {reason}")
    else:
        model = reads_from_model(run_model(run, fit, plan, trim_load, "model"), plan)
    result, lines = compare(plan, model, tran)
    for line in lines:
        print(line)
    print(f"trim_code = {TRIM_CODE}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())
    return 0


def sweep_rows(plan, reads, corner, source, trim):
    rows = []
    for (rd, icell, compared), read in zip(plan, reads):
        if compared:
            want = int(icell > IREF_UA)
            access, status = outcome(read, want)
            rows.append(f"{corner},{source},{icell:g},{want},{trim},{'' if access is None else f'{access:.4f}'},{status}")
    return rows


def sweep_model(run, fit, plan):
    text = run_model(run, fit, plan, False, "sweep_model")
    reads, trim = reads_from_model(text, plan), model_trim(text)
    rows = sweep_rows(plan, reads, environment("SIGNOFF_CORNER"), "model", trim)
    (run.dir / "sweep_model.csv").write_text("\n".join(rows) + "\n")
    for name, _ in MODEL_PARAMETERS:
        print(f"{name} = {fit[name]:.6g}")
    print(f"sweep_trim_code = {trim}")
    print(f"sweep_reads = {len(rows)}")
    print(f"sweep_wrong = {sum(row.endswith(',wrong') for row in rows)}")
    print(cpu_line())
    return 0


def sweep_tran(run, plan):
    run.spice("read.sp", ["read.dat"])
    data = load(run.dir / "read.dat")
    reads = reads_from_waveform(data, plan, run.vddl)
    trim = figures.trim_code(data, run.vddl / 2, data["time"][-1])
    rows = sweep_rows(plan, reads, environment("SIGNOFF_CORNER"), "transistors", trim)
    (run.dir / "sweep_tran.csv").write_text("\n".join(rows) + "\n")
    print(f"sweep_trim_code = {trim}")
    print(f"sweep_reads = {len(rows)}")
    print(f"sweep_wrong = {sum(row.endswith(',wrong') for row in rows)}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, FigureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
