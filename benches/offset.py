#!/usr/bin/env python3
"""Offset bench of the Kavrel read channel: the power-up trim search, then
the input-referred offset with and without the trim, on one mismatch sample.

Run by the sign-off tool as a command bench (once for each sample), which
sets SIGNOFF_HEADER (models, seed, temperature, corner parameters),
SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this run's folder). Each
simulation is one ngspice run of benches/offset.sp; all hold the same sample.

1. Calibration: the channel's own SAR search gives the trim code C.
2. Trimmed trip point: with TRIM_LD at C, bisection of the array cell's
   current over 5 +- 4 uA, 8 steps (resolution 0.03 uA). DOUT = 1 means
   the cell side drew more than the reference side, so the trip is below.
3. Untrimmed trip point: the same at code 16, 6 steps (0.125 uA, for a
   printed figure); code 16 adds the
   DAC's half step, +0.125 uA, to the cell side, which is taken back out.
offset_trimmed_ua = |T(C) - 5|, offset_untrimmed_ua = |T(16) + 0.125 - 5|.
A trip point outside 5 +- 4 uA prints the bound's offset, 4, which fails
both rows, and says so.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
IREF_UA = 5.0
SPAN_UA = 4.0
HALF_STEP_UA = 0.125
TRIMMED_STEPS = 8
UNTRIMMED_STEPS = 6


class BenchError(Exception):
    """A simulation that failed or printed no usable answer."""


def value(text, name):
    """The one number printed as 'name = number'; anything else is an error."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = number', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' is not a number") from None


def bisect(reads_high, lo=IREF_UA - SPAN_UA, hi=IREF_UA + SPAN_UA, steps=8):
    """Trip current of a comparator whose output is high above the trip.

    reads_high(i_ua) -> bool. Returns (trip_ua, inside): the midpoint of the
    last bracket, and False where the trip lies outside [lo, hi], in which
    case trip_ua is the bound that it lies beyond.
    """
    low, high = lo, hi
    for _ in range(steps):
        mid = (low + high) / 2
        if reads_high(mid):
            high = mid
        else:
            low = mid
    if low == lo and reads_high(lo):
        return lo, False
    if high == hi and not reads_high(hi):
        return hi, False
    return (low + high) / 2, True


def offset_of(trip_ua, shift_ua=0.0):
    """Input-referred offset magnitude, uA, from a trip point in uA."""
    return abs(trip_ua + shift_ua - IREF_UA)


class Channel:
    """Runs benches/offset.sp in this sample's folder."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist)
        self.runs = 0
        vvp = ROOT / "build" / "rtl" / "kv_ctrl.vvp"
        if not vvp.exists():
            raise BenchError(f"{vvp} is missing: run make rtl")
        link = self.folder / "kv_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(vvp)
        self.body = self._body()

    def _body(self):
        text = DECK.read_text()
        lines = text.split("\n")[1:]  # drop the title
        body = []
        for line in lines:
            match = re.match(r"\.include\s+(\S+)", line, re.I)
            if match:
                path = (DECK.parent / match[1]).resolve()
                included = path.read_text().replace("$ROOT/build/rtl/kv_ctrl.vvp", "./kv_ctrl.vvp")
                body.append(f"* {path.relative_to(ROOT)}\n{included}")
            elif line.strip().lower() != ".end":
                body.append(line)
        return "\n".join(body)

    def run(self, name, **params):
        params_text = "\n".join(line for line in self.header.split("\n") if line.lower().startswith(".param"))
        overrides = "\n".join(f".param {key}={val}" for key, val in params.items())
        deck = (f"* offset bench run {name}\n{self.header}\n.include {self.netlist}\n{self.body}\n"
                f"{params_text}\n{overrides}\n.end\n")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        errors = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|fatal", line)]
        if done.returncode != 0 or errors:
            raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(done.returncode)}); see {log}")
        return text

    def calibrate(self):
        text = self.run("cal", cal=1)
        if value(text, "ready") != 1:
            raise BenchError("READY did not rise after the calibration")
        return int(value(text, "trim_code"))

    def reads_high(self, code, icell_ua):
        text = self.run(f"c{code}_i{icell_ua:.4f}", cal=0, code=code, icell_ua=f"{icell_ua:.6f}")
        return value(text, "dout_read") == 1


def main():
    try:
        folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"offset.py: {missing} is not set (run by signoff as a command bench)", file=sys.stderr)
        return 2
    try:
        channel = Channel(folder, header, netlist)
        code = channel.calibrate()
        trimmed, inside_t = bisect(lambda i: channel.reads_high(code, i), steps=TRIMMED_STEPS)
        untrimmed, inside_u = bisect(lambda i: channel.reads_high(16, i), steps=UNTRIMMED_STEPS)
    except BenchError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trip_trimmed_ua = {trimmed:.4f}")
    print(f"trip_untrimmed_ua = {untrimmed:.4f}")
    for name, trip, shift, inside in (("offset_trimmed_ua", trimmed, 0.0, inside_t),
                                      ("offset_untrimmed_ua", untrimmed, HALF_STEP_UA, inside_u)):
        if not inside:
            print(f"* {name}: the trip point lies beyond {trip:g} uA, outside 5 +- 4 uA; the bound is printed")
            print(f"{name} = {SPAN_UA:.4f}")
        else:
            print(f"{name} = {offset_of(trip, shift):.4f}")
    print(f"simulations = {channel.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
