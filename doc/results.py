#!/usr/bin/env python3
"""Writes doc/results.rst from the last whole sign-off run.

    python3 doc/results.py [RUN_DIR [OUT]]
        RUN_DIR  default build/signoff/kavrel
        OUT      default doc/results.rst

Reads RUN_DIR/report.json (verdict and rows), RUN_DIR/spec/table.md (each
row's limit, worst figure and where) and each bench run's printed figures
(post.log for read, pattern, startup and stability; run.log for offset).
The whole-channel figures come from the sense core (kv_clamp, kv_ref, kv_sa,
kv_dac) extracted from its layout and the other leaves' schematics, as
signoff/kavrel.toml lists them. The commit named is the one checked out
when this runs (the sign-off's report records none), marked when the tree
has uncommitted changes. Stops with an error on a missing file, an unread
line or a tree that git cannot read.
"""

import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "results.rst")
# "name = value" (echo, print) or "name    =  value at=  time" (meas)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) +=  ?(\S+)(?: +at= +\S+)?$")

# per bench: the figures shown in the per-run table, in order
COLUMNS = {
    "read": ["errors", "access_erased_ns", "access_programmed_ns", "verify_errors", "access_verify_ns",
             "vbl_erased_min_v", "vbl_erased_max_v", "cal_cycles", "trim_code", "ibias_ua"],
    "pattern": ["errors", "iavg_ua", "ibias_ua"],
    "startup": ["settle_us", "settle_ibias_us", "settle_vref06_us", "settle_vclamp_us",
                "vddh_low_us", "vddl_low_us", "vref06_final_v", "vclamp_final_v", "ivddh_final_ua"],
    "stability": ["pm_deg", "ugf_mhz", "dc_gain_db", "gain_margin_db"],
    "clamp": ["vbl_erased_min_v", "vbl_erased_max_v", "vref06_v"],
    "offset": ["trim_code", "trip_trimmed_ua", "trip_untrimmed_ua", "offset_trimmed_ua",
               "offset_untrimmed_ua", "ibias_ua"],
    "noise": ["itrip_ua", "in_density_pa", "noise_window_na", "noise_preamp_na", "noise_rms_na"],
    "model": ["t_sa_ns", "ios_ua", "trim_code", "access_erased_model_ns", "access_erased_tran_ns",
              "access_programmed_model_ns", "access_programmed_tran_ns", "access_error_pct"],
    "logic": ["failures", "unknown_outputs"],
    "flow": ["slack_slow_ns", "slack_fast_ns", "violations", "logic_iavg_ua"],
    "drift": ["code_cold", "code_hot", "trip_hot_cold_code_ua", "trip_cold_hot_code_ua", "trim_drift_ua",
              "ibias_ua"],
    "saturation": ["trim_code", "trim_sat", "ready_cycles", "ibias_ua"],
}
LOGS = {"offset": "run.log", "clamp": "run.log", "noise": "run.log", "saturation": "run.log",
        "model": "command.log", "logic": "command.log", "flow": "command.log", "drift": "command.log"}
SOURCES = {"model": "benches/model/model_bench.py", "logic": "benches/logic/run.sh",
           "flow": "flow/run.sh", "drift": "benches/drift/drift_bench.py"}


def die(message):
    sys.exit(f"doc/results.py: {message}")


def figures_of(path, wanted):
    """name -> value (str) of the lines 'name = value' that a run printed."""
    if not os.path.isfile(path):
        die(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) in wanted:
                found[match.group(1)] = match.group(2)
    missing = [name for name in wanted if name not in found]
    if missing:
        die(f"{path} prints no {', '.join(missing)}")
    return found


def revision(root):
    """The checked-out commit of root, short, marked when the tree differs from it."""
    def git(*args):
        try:
            done = subprocess.run(["git", "-C", root, *args], capture_output=True, text=True)
        except OSError as error:
            die(f"git: {error}")
        if done.returncode:
            die(f"git {' '.join(args)} in {root}: {done.stderr.strip() or 'failed'}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def run_key(name):
    """Sort runs: corners in the specification's order, samples by number."""
    order = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    corner = next((c for c in order if name == c or name.startswith(c + "_")), name)
    numbers = [float(n) for n in re.findall(r"\d+(?:\.\d+)?", name[len(corner):])]
    return (order.index(corner) if corner in order else len(order), numbers, name)


def rst_table(header, rows):
    """A list-table; a cell's "|" is escaped, as reST reads |word| as a substitution."""
    def cell_text(cell):
        return str(cell).replace("|", "\\|")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + cell_text(row[0]))
        lines += [f"     - {cell_text(cell)}" for cell in row[1:]]
    return lines


def main():
    run_dir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "kavrel")
    out_path = sys.argv[2] if len(sys.argv) > 2 else OUT
    report_path = os.path.join(run_dir, "report.json")
    table_path = os.path.join(run_dir, "spec", "table.md")
    for path in (report_path, table_path):
        if not os.path.isfile(path):
            die(f"{path} is missing: run `signoff run signoff/kavrel.toml` first")
    with open(report_path) as handle:
        report = json.load(handle)
    when = datetime.datetime.fromtimestamp(os.stat(report_path).st_mtime, datetime.timezone.utc)
    stamp = when.strftime("%Y-%m-%d %H:%M UTC")
    commit = revision(ROOT)

    out = [
        "..  Generated by doc/results.py from the sign-off run's report; do not edit.",
        "",
        "Results",
        "=======",
        "",
        f"From the whole sign-off run that ended {stamp} (``signoff run "
        "signoff/kavrel.toml``, as ``make check`` calls it), written from the "
        f"tree checked out at commit {commit}, verdict "
        f"SIGNOFF {report['verdict']}. The whole-channel figures are from the "
        "sense core (kv_clamp, kv_ref, kv_sa, kv_dac) extracted from its layout "
        "(capacitance) and the other leaves' schematics (junction areas and "
        "estimated wire loads), at the specification's five corners and, for "
        "the offset rows, 30 fixed-seed mismatch samples at tt; the clamp rows "
        "over mismatch 30 samples at ss_cold and ff_hot. Rows that are not "
        "measured wait for parts not built yet (signoff/pending).",
        "",
        "Rows",
        "----",
        "",
        "The sign-off's own table (build/signoff/kavrel/spec/table.md) of that run:",
        "",
    ]
    names = {}
    for config in ("signoff/kavrel.limits.toml", "signoff/kavrel.toml"):
        with open(os.path.join(ROOT, config), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                names.setdefault(row.get("about", row["name"]), []).append(row["name"])
    header = None
    rows = []
    with open(table_path) as handle:
        for line in handle:
            # a cell's own "|" is written "\|" in the Markdown table
            cells = [cell.strip().replace("\\|", "|")
                     for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
            if not line.startswith("|") or set("".join(cells)) <= set("-: "):
                continue
            if header is None:
                header = ["row", "about"] + cells[1:]
            else:
                if cells[0] in names and names[cells[0]]:
                    name = names[cells[0]].pop(0)
                elif any(cells[0] in group for group in names.values()):
                    name = cells[0]
                else:
                    die(f"{table_path}: no [[spec]] row is about '{cells[0]}'")
                rows.append([name] + [cell if cell else "-" for cell in cells])
    if header is None or not rows:
        die(f"{table_path} holds no table")
    out += rst_table(header, rows)

    spec_dir = os.path.join(run_dir, "spec")
    for bench, columns in COLUMNS.items():
        folder = os.path.join(spec_dir, bench)
        if not os.path.isdir(folder):
            die(f"{folder} is missing: the run did not run the {bench} bench")
        runs = sorted(os.listdir(folder), key=run_key)
        table = []
        for run in runs:
            found = figures_of(os.path.join(folder, run, LOGS.get(bench, "post.log")), columns)
            table.append([run.replace("_", " ")] + [found[name] for name in columns])
        out += ["", "", f"Bench {bench}", "-" * (6 + len(bench)), "",
                f"Each run's printed figures ({len(runs)} runs of "
                f"{SOURCES.get(bench, f'benches/{bench}.sp')}):", ""]
        out += rst_table(["run"] + columns, table)

    with open(out_path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"wrote {out_path} from {report_path} ({stamp}, commit {commit})")


if __name__ == "__main__":
    main()
