#!/usr/bin/env python3
"""Verify bench of the Kavrel read channel: the read, program-verify and
erase-verify trips at one corner, each searched on transistors.

    python3 benches/verify/verify_bench.py

signoff runs it (a command bench) in the project's root at each corner,
with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. Three decks
(benches/drift/drift.sp with benches/offset_search.inc, as the offset bench
does): the channel calibrates (at the read level, whatever MODE holds) and
the trip is searched over 5, 2.5 and 7.5 uA +- 1 uA with MODE 00, 01 and 10
held from the start. kv_dac's margin is measured by its DC deck
(benches/blocks/tb_margin.sp) on the same netlist and printed beside them.

Prints 'name = number' lines: read_trip_ua, verify_pv_trip_ua,
verify_ev_trip_ua, verify_error_ua (the larger of |pv - 2.5 uA| and
|ev - 7.5 uA|), margin_pv_ua and margin_ev_ua. Exits 1 when ngspice fails,
a figure is missing or a trip lies outside its search's bracket.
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


def verify_figures(read_trip, pv_trip, ev_trip):
    """The three searched trips and the verify trips' worst error."""
    for name, value, low, high in (("read_trip_ua", read_trip, 0, 2 * IREF_UA),
                                   ("verify_pv_trip_ua", pv_trip, 0, read_trip),
                                   ("verify_ev_trip_ua", ev_trip, read_trip, 4 * IREF_UA)):
        if not low < value < high:
            raise BenchError(f"{name} = {value:g} uA: not between {low:g} and {high:g} uA")
    return {"read_trip_ua": read_trip, "verify_pv_trip_ua": pv_trip, "verify_ev_trip_ua": ev_trip,
            "verify_error_ua": max(abs(pv_trip - (IREF_UA - MARGIN_UA)), abs(ev_trip - (IREF_UA + MARGIN_UA)))}


def margin_deck(run):
    """tb_margin.sp on this run's header and netlist."""
    body = (ROOT / "benches" / "blocks" / "tb_margin.sp").read_text().split("\n", 1)[1]
    (run.dir / "margin.sp").write_text("verify bench: kv_dac's margin (DC)\n"
                                       f".include {run.header}\n.include {run.netlist}\n{body}")
    run.spice("margin.sp", [])
    return printed(run.dir / "margin.sp.log", ["margin_pv_ua", "margin_ev_ua"])


def search(run, name, mode_pins, centre):
    """One deck: calibration, then the trip searched over centre +- 1 uA."""
    run.render("drift.sp", {"TFIRST": f"{SEARCH_FIRST_NS}n", "TRIM_PINS": trim_pins(None),
                            "MODE_PINS": mode_pins, "ICELL": f"{centre:g}",
                            "CONTROL": f".include {ROOT / 'benches' / 'offset_search.inc'}"})
    (run.dir / "drift.sp").rename(run.dir / f"{name}.sp")
    run.spice(f"{name}.sp", [])
    found = printed(run.dir / f"{name}.sp.log", ["trip_trimmed_ua", "trip_in_bracket"])
    if found["trip_in_bracket"] != 1:
        raise BenchError(f"{name}: the trip lies outside {centre:g} +- 1 uA")
    return found["trip_trimmed_ua"]


def main():
    run = Run(ROOT / "benches" / "drift")
    run.prepare(["drift.sp"])
    # mode pins MODE1 MODE0: 00 read, 01 program-verify, 10 erase-verify
    trips = [search(run, name, pins, centre) for name, pins, centre in
             (("search", "lo lo", IREF_UA), ("search_pv", "lo hi", IREF_UA - MARGIN_UA),
              ("search_ev", "hi lo", IREF_UA + MARGIN_UA))]
    figures = verify_figures(*trips)
    figures.update(margin_deck(run))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"verify bench: {error}", file=sys.stderr)
        sys.exit(1)
