#!/usr/bin/env python3
"""Drift bench of the Kavrel read channel: the trim taken at one end of the
temperature and supply range and used at the other.

    python3 benches/drift/drift_bench.py

signoff runs it (a command bench) in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. The channel calibrates at one end
(drift.sp with calibrate.inc); the code it finds is loaded through TRIM_LD
at the other end, where offset_search.inc searches the trip; then the
reverse. Every deck is the same netlist, so a mismatch sample draws the
same devices in all four; only the header's temperature and supplies and
the control block differ.

Prints 'name = number' lines: each end's code, the trip at the other end
with it, trim_drift_ua (the larger of the two trimmed offsets |trip - 5 uA|)
and ibias_ua (the lowest VDDH current at the four decks' operating points).
Exits 1 when ngspice fails or a deck's figure is missing.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "drift"
sys.path.insert(0, str(ROOT / "benches" / "model"))
from model_bench import BenchError, Run, cpu_line, printed  # noqa: E402

IREF_UA = 5.0
# (name, temperature C, VDDH V, VDDL V): the ends of the specification's ranges
ENDS = [("cold", -40, 3.0, 1.08), ("hot", 85, 3.6, 1.32)]
CAL_FIRST_NS = 290     # READY's edge, which strobes the first read after calibration
SEARCH_FIRST_NS = 130  # two reads at the loaded code before the search's first


def header_at(text, temp, vdd, vddl):
    """The corner's header with its .temp, vdd and vddl lines set to one
    end of the range; each line must be there exactly once."""
    out = text
    for pattern, line in ((r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}"),
                          (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}"),
                          (r"^\.param\s+vddl\s*=\s*\S+[ \t]*$", f".param vddl={vddl:g}")):
        out, count = re.subn(pattern, line, out, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the header has {count} lines like '{line.split('=')[0].split()[0]} ...', not one")
    return out


def trim_pins(code):
    """TRIM_LD and TRIM_IN4..0 of the deck's core instance: the code loaded,
    or all low (None: the channel calibrates)."""
    if code is None:
        return "lo lo lo lo lo lo"
    if not 0 <= code <= 31 or code != int(code):
        raise BenchError(f"trim code {code} is not one of 0-31")
    return " ".join(["hi"] + ["hi" if int(code) >> bit & 1 else "lo" for bit in (4, 3, 2, 1, 0)])


def drift_figures(codes, searches):
    """Figures of the two crossings. codes: {end: code found there};
    searches: {end: the search's figures there at the other end's code}.
    The search prints offset_trimmed_ua = |trip - 5 uA|, or its bracket's
    bound where the trip lies outside it, which this keeps."""
    out = {"code_cold": codes["cold"], "code_hot": codes["hot"]}
    worst = []
    for end, other in (("hot", "cold"), ("cold", "hot")):
        trip, offset = searches[end]["trip_trimmed_ua"], searches[end]["offset_trimmed_ua"]
        if not 0 < trip < 2 * IREF_UA or offset < 0:
            raise BenchError(f"the {end} end's search: trip {trip:g} uA, offset {offset:g} uA")
        if offset < abs(trip - IREF_UA) - 1e-4:  # both printed to six digits
            raise BenchError(f"the {end} end's search: offset {offset:g} uA is less than |{trip:g} - 5| uA")
        out[f"trip_{end}_{other}_code_ua"] = trip
        worst.append(offset)
    out["trim_drift_ua"] = max(worst)
    return out


def deck(run, name, end, code, header):
    """Writes and runs one deck at an end; its printed figures."""
    label, temp, vdd, vddl = end
    (run.dir / f"header_{label}.spice").write_text(header_at(header, temp, vdd, vddl))
    if code is None:
        control, first, names = HERE / "calibrate.inc", CAL_FIRST_NS, ["trim_code", "ready", "ibias_ua"]
    else:
        control, first, names = ROOT / "benches" / "offset_search.inc", SEARCH_FIRST_NS, \
            ["trim_code", "trip_trimmed_ua", "offset_trimmed_ua", "ibias_ua"]
    run.render("drift.sp", {"HEADER": f"header_{label}.spice", "TFIRST": f"{first}n",
                            "TRIM_PINS": trim_pins(code), "MODE_PINS": "lo lo", "ICELL": "5",
                            "CONTROL": f".include {control}"})
    (run.dir / "drift.sp").rename(run.dir / f"{name}.sp")
    run.spice(f"{name}.sp", [])
    return printed(run.dir / f"{name}.sp.log", names)


def main():
    run = Run(HERE)
    run.prepare(["drift.sp"])
    header = pathlib.Path(run.header).read_text()
    cold, hot = ENDS
    codes, searches, bias = {}, {}, []
    for here, there in ((cold, hot), (hot, cold)):
        found = deck(run, f"calibrate_{here[0]}", here, None, header)
        if found["ready"] != 1:
            raise BenchError(f"calibration at the {here[0]} end: READY is low 5 ns after {CAL_FIRST_NS} ns")
        code = int(found["trim_code"])
        searched = deck(run, f"search_{there[0]}", there, code, header)
        if int(searched["trim_code"]) != code:
            raise BenchError(f"search at the {there[0]} end: TRIM shows {searched['trim_code']:g}, not the loaded {code}")
        codes[here[0]], searches[there[0]] = code, searched
        bias += [found["ibias_ua"], searched["ibias_ua"]]
    for name, value in drift_figures(codes, searches).items():
        print(f"{name} = {value:.6g}")
    print(f"ibias_ua = {min(bias):.6g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"drift bench: {error}", file=sys.stderr)
        sys.exit(1)
