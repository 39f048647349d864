#!/usr/bin/env python3
"""Writes doc/range.csv: the read bench's figures over the operating range,
each figure's least and greatest value with the conditions where they fall,
and its value at typical (tt, 27 C, 3.3 V, 1.2 V).

    python3 doc/range.py [RUNS [OUT [PAGE]]]
        RUNS  default build/cross, one `signoff sim ... read --out RUNS/NAME` a condition,
              and RUNS/commit.txt, the commit the runs were made at
        OUT   default doc/range.csv
        PAGE  default doc/crossings.rst, whose table of conditions is rewritten between its markers

Each condition's folder holds the bench's two decks under spec/read/, named
by signoff from the corner and the --at values; the corner's process and
passives come from signoff/kavrel.limits.toml. Stops with an error on a
missing deck or figure, a line it cannot read, a folder name it cannot
parse, a condition run twice or a missing typical run.
"""

import csv
import datetime
import io
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kavrel.limits.toml")
RUN = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)(?:_ierased_ua_(?P<ierased>\d+(?:\.\d+)?))?"
                 r"_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)_vddl_(?P<vddl>\d+(?:\.\d+)?)$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
TYPICAL = ("tt", 27.0, 3.3, 1.2)

# label in the table, deck (erased cell, uA), bench figure, unit
FIGURES = [
    ("errors", 10, "errors", "reads"),
    ("errors_erased_6ua", 6, "errors", "reads"),
    ("access_erased_ns", 10, "access_erased_ns", "ns"),
    ("access_programmed_ns", 10, "access_programmed_ns", "ns"),
    ("vbl_erased_min_v", 10, "vbl_erased_min_v", "V"),
    ("vbl_erased_max_v", 10, "vbl_erased_max_v", "V"),
    ("trim_code", 10, "trim_code", ""),
    ("cal_cycles", 10, "cal_cycles", "cycles"),
]


class RangeError(Exception):
    pass


def corners():
    """corner name -> (process, passives) from the locked limits."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: (c["process"], c.get("res", "")) for c in table["corner"]}


def figures_of(path):
    """name -> (value, text) of a post.log; every line must be 'name = number'."""
    if not os.path.isfile(path):
        raise RangeError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = FIGURE.match(line.strip())
            if not match:
                raise RangeError(f"{path} line {number}: cannot read '{line.strip()}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise RangeError(f"{path} line {number}: '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise RangeError(f"{path} line {number}: {match.group(2)} is not finite")
            found[match.group(1)] = (value, match.group(2))
    return found


def load(runs):
    """[(condition, {ierased: figures}, newest mtime)], condition = (process, passives, temp, vdd, vddl)."""
    known = corners()
    if not os.path.isdir(runs):
        raise RangeError(f"{runs} is missing")
    conditions = {}
    for name in sorted(os.listdir(runs)):
        folder = os.path.join(runs, name, "spec", "read")
        if not os.path.isdir(os.path.join(runs, name)):
            continue
        if not os.path.isdir(folder):
            raise RangeError(f"{folder} is missing")
        decks = {}
        for run in sorted(os.listdir(folder)):
            match = RUN.match(run)
            if not match:
                raise RangeError(f"{folder}/{run}: cannot read the condition from the name")
            if match.group("corner") not in known:
                raise RangeError(f"{folder}/{run}: no corner {match.group('corner')} in {LIMITS}")
            process, passives = known[match.group("corner")]
            key = (process, passives, float(match.group("temp")), float(match.group("vdd")), float(match.group("vddl")))
            ierased = float(match.group("ierased") or 10)
            log = os.path.join(folder, run, "post.log")
            decks[ierased] = figures_of(log)
            entry = conditions.setdefault(key, [name, {}, 0.0])
            if entry[0] != name:
                raise RangeError(f"{key} is run in both {entry[0]} and {name}")
            entry[2] = max(entry[2], os.stat(log).st_mtime)
        for ierased in sorted({deck for _, deck, _, _ in FIGURES}):
            if ierased not in decks:
                raise RangeError(f"{folder} has no deck at {ierased:g} uA")
        if len({c for c, e in conditions.items() if e[0] == name}) != 1:
            raise RangeError(f"{folder} holds more than one condition")
        conditions[key][1] = decks
    if not conditions:
        raise RangeError(f"{runs} holds no runs")
    return [(key, decks, mtime) for key, (_, decks, mtime) in conditions.items()]


def label(condition):
    process, passives, temp, vdd, vddl = condition
    return ", ".join([process + (f" {passives}" if passives else ""), f"{temp:g} C", f"{vdd:.1f} V", f"{vddl:g} V"])


def extremes(values):
    """(least, greatest) of [(value, text, condition)], each (text, [conditions]) in the order given."""
    def at(target):
        hits = [(text, condition) for value, text, condition in values if value == target]
        return hits[0][0], [condition for _, condition in hits]

    return at(min(v for v, _, _ in values)), at(max(v for v, _, _ in values))


def where(conditions, everywhere):
    """The conditions of an extreme; past half of them, those that miss it."""
    if len(conditions) == len(everywhere):
        return "all"
    if 2 * len(conditions) > len(everywhere):
        return "all but " + "; ".join(label(c) for c in everywhere if c not in conditions)
    return "; ".join(label(c) for c in conditions)


def table(loaded):
    typical = [decks for key, decks, _ in loaded if (key[0],) + key[2:] == TYPICAL]
    if not typical:
        raise RangeError("no run at typical (tt, 27 C, 3.3 V, 1.2 V)")
    rows = []
    for name, ierased, figure, unit in FIGURES:
        values = []
        for key, decks, _ in loaded:
            if figure not in decks[ierased]:
                raise RangeError(f"{label(key)} at {ierased:g} uA prints no {figure}")
            value, text = decks[ierased][figure]
            values.append((value, text, key))
        (low, low_at), (high, high_at) = extremes(values)
        rows.append([name, unit, low, typical[0][ierased][figure][1], high,
                     where(low_at, [key for key, _, _ in loaded]), where(high_at, [key for key, _, _ in loaded])])
    return rows


BEGIN = ".. begin: generated by doc/range.py (conditions)"
END = ".. end: generated by doc/range.py (conditions)"
COLUMNS = [("errors, 10 and 6 uA", None), ("access erased (ns)", "access_erased_ns"),
           ("access programmed (ns)", "access_programmed_ns"), ("clamp low (V)", "vbl_erased_min_v"),
           ("clamp high (V)", "vbl_erased_max_v"), ("trim code", "trim_code")]


def conditions_table(loaded, commit):
    """The reStructuredText list-table of every condition's figures (10 uA deck; errors of both)."""
    lines = [f"Read bench runs at commit {commit} (extracted core, nominal devices):", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - condition"]
    lines += [f"     - {title}" for title, _ in COLUMNS]
    for key, decks, _ in sorted(loaded, key=lambda item: (item[0][0], item[0][2], item[0][3], item[0][4])):
        for ierased in (10, 6):
            if "errors" not in decks[ierased]:
                raise RangeError(f"{label(key)} at {ierased:g} uA prints no errors")
        lines.append(f"   * - {label(key)}")
        for _, figure in COLUMNS:
            if figure is None:
                lines.append(f"     - {decks[10]['errors'][1]}, {decks[6]['errors'][1]}")
            else:
                if figure not in decks[10]:
                    raise RangeError(f"{label(key)} at 10 uA prints no {figure}")
                lines.append(f"     - {decks[10][figure][1]}")
    return "\n".join(lines)


def replace_between(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RangeError(f"doc/crossings.rst needs one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n\n" + body + "\n\n" + END + tail


def commit_of(runs):
    """The commit the runs were made at, as RUNS/commit.txt records it."""
    path = os.path.join(runs, "commit.txt")
    if not os.path.isfile(path):
        raise RangeError(f"{path} is missing: record the commit the runs were made at there")
    commit = open(path).read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise RangeError(f"{path} holds no commit: '{commit}'")
    return commit[:7]


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "cross")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "range.csv")
    page = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "doc", "crossings.rst")
    try:
        loaded = load(runs)
        rows = table(loaded)
        commit = commit_of(runs)
        with open(page) as handle:
            crossings = replace_between(handle.read(), conditions_table(loaded, commit))
    except RangeError as error:
        sys.exit(f"doc/range.py: {error}")
    days = sorted({datetime.datetime.fromtimestamp(m, datetime.timezone.utc).strftime("%Y-%m-%d") for _, _, m in loaded})
    text = io.StringIO()
    text.write(f"# generated by doc/range.py from {len(loaded)} read bench runs (extracted core) of "
               f"{', '.join(days)} at commit {commit}, one a condition; typ is tt, 27 C, 3.3 V, 1.2 V\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["figure", "unit", "min", "typ", "max", "min_at", "max_at"])
    writer.writerows(rows)
    with open(out, "w") as handle:
        handle.write(text.getvalue())
    with open(page, "w") as handle:
        handle.write(crossings)
    print(f"wrote {out} and the table of {page} from {len(loaded)} conditions in {runs}")


if __name__ == "__main__":
    main()
