#!/usr/bin/env python3
"""Verify bench of the Kavrel read channel: the program-verify and
erase-verify trips at one corner, from the read trip and the margin.

    python3 benches/verify/verify_bench.py

signoff runs it (a command bench) in the project's root at each corner,
with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The channel
calibrates and the read's trip is searched (benches/drift/drift.sp with
benches/offset_search.inc, as the offset bench does); kv_dac's margin is
measured by its DC deck (benches/blocks/tb_margin.sp) on the same netlist.
The margin units add to the read's difference current as the trim's units
do, and the mirror is 1:1, so the verify trips are the read trip less and
plus the margin.

Prints 'name = number' lines: read_trip_ua, margin_pv_ua, margin_ev_ua,
verify_pv_trip_ua, verify_ev_trip_ua and verify_error_ua, the larger of
|pv - 2.5 uA| and |ev - 7.5 uA|. Exits 1 when ngspice fails or a figure is
missing.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "drift"))
from model_bench import BenchError, Run, cpu_line, printed  # noqa: E402
from drift_bench import trim_pins  # noqa: E402

IREF_UA = 5.0
MARGIN_UA = 2.5
SEARCH_FIRST_NS = 290  # the first read after READY, as in the offset bench


def verify_figures(read_trip, margin_pv, margin_ev):
    """The verify trips and their worst error; both margins are positive
    moves of the trip away from the read's."""
    if not 0 < read_trip < 2 * IREF_UA:
        raise BenchError(f"read trip {read_trip:g} uA is not a trip of a 5 uA reference")
    for name, value in (("margin_pv_ua", margin_pv), ("margin_ev_ua", margin_ev)):
        if not 0 < value < IREF_UA:
            raise BenchError(f"{name} = {value:g} uA: the margin must move the trip away from the read's")
    pv, ev = read_trip - margin_pv, read_trip + margin_ev
    return {"read_trip_ua": read_trip, "margin_pv_ua": margin_pv, "margin_ev_ua": margin_ev,
            "verify_pv_trip_ua": pv, "verify_ev_trip_ua": ev,
            "verify_error_ua": max(abs(pv - (IREF_UA - MARGIN_UA)), abs(ev - (IREF_UA + MARGIN_UA)))}


def margin_deck(run):
    """tb_margin.sp on this run's header and netlist."""
    body = (ROOT / "benches" / "blocks" / "tb_margin.sp").read_text().split("\n", 1)[1]
    (run.dir / "margin.sp").write_text("verify bench: kv_dac's margin (DC)\n"
                                       f".include {run.header}\n.include {run.netlist}\n{body}")
    run.spice("margin.sp", [])
    return printed(run.dir / "margin.sp.log", ["margin_pv_ua", "margin_ev_ua"])


def main():
    run = Run(ROOT / "benches" / "drift")
    run.prepare(["drift.sp"])
    run.render("drift.sp", {"TFIRST": f"{SEARCH_FIRST_NS}n", "TRIM_PINS": trim_pins(None),
                            "CONTROL": f".include {ROOT / 'benches' / 'offset_search.inc'}"})
    (run.dir / "drift.sp").rename(run.dir / "search.sp")
    run.spice("search.sp", [])
    search = printed(run.dir / "search.sp.log", ["trip_trimmed_ua", "offset_trimmed_ua"])
    if search["offset_trimmed_ua"] >= 1:
        raise BenchError("the read trip lies outside the search's bracket of 5 +- 1 uA")
    margin = margin_deck(run)
    for name, value in verify_figures(search["trip_trimmed_ua"], margin["margin_pv_ua"],
                                      margin["margin_ev_ua"]).items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"verify bench: {error}", file=sys.stderr)
        sys.exit(1)
