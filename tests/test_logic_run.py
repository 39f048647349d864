import os
import pathlib
import shutil
import subprocess
import tempfile
import textwrap
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "benches" / "logic" / "run.sh"

# stand-ins for iverilog and vvp: vvp prints $FAKE_<BENCH> and exits $FAKE_STATUS
FAKE_IVERILOG = """#!/usr/bin/env bash
[ -n "${FAKE_COMPILE_FAIL:-}" ] && { echo "syntax error" >&2; exit 1; }
while [ $# -gt 0 ]; do [ "$1" = -o ] && { touch "$2"; shift; }; shift; done
"""
FAKE_VVP = """#!/usr/bin/env bash
for a; do case "$a" in *kv_ctrl_tb.vvp) printf '%b' "${FAKE_TB:-}";; *kv_ctrl_reset.vvp) printf '%b' "${FAKE_RESET:-}";; esac; done
exit "${FAKE_STATUS:-0}"
"""


def run(tb, reset, status=0, compile_fail=False):
    """run.sh's status and output around stand-in tools."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "benches" / "logic").mkdir(parents=True)
        shutil.copy(RUN, folder / "benches" / "logic" / "run.sh")
        tools = folder / "tools"
        tools.mkdir()
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
            (tools / name).write_text(textwrap.dedent(text))
            (tools / name).chmod(0o755)
        env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder / "out"),
                   FAKE_TB=tb, FAKE_RESET=reset, FAKE_STATUS=str(status))
        if compile_fail:
            env["FAKE_COMPILE_FAIL"] = "1"
        done = subprocess.run(["bash", str(folder / "benches" / "logic" / "run.sh")],
                              capture_output=True, text=True, env=env, timeout=60)
    return done.returncode, done.stdout


GOOD_TB = ("miss: SAR code 3 (1.0 ns, cycle 1)\\n"
           "trim_sat: calibration cell 1.50 uA, offset +0.30 uA: code 31, TRIM_SAT 1 at READY's rise\\n"
           "verify: program-verify 1.0 uA reads 0, 4.0 uA reads 1\\n"
           "failures = 1\\n")
GOOD_RESET = "unknown_outputs = 0\\n"


class RunScript(unittest.TestCase):
    def test_figures_printed(self):
        status, out = run(GOOD_TB, GOOD_RESET)
        self.assertEqual(status, 0)
        self.assertIn("failures = 1\n", out)
        self.assertIn("unknown_outputs = 0\n", out)
        self.assertIn("miss: SAR code 3", out)
        self.assertIn("trim_sat: calibration cell 1.50 uA, offset +0.30 uA: code 31, TRIM_SAT 1", out)
        self.assertIn("verify: program-verify 1.0 uA reads 0, 4.0 uA reads 1", out)

    def test_missing_figure_fails(self):
        self.assertNotEqual(run("miss: x\\n", GOOD_RESET)[0], 0)
        self.assertNotEqual(run(GOOD_TB, "")[0], 0)

    def test_garbled_figure_fails(self):
        for line in ("failures = 3x\\n", "failures = \\n", "failures = -1\\n", "failures=2\\n",
                     "failures = 1\\nfailures = 0\\n"):
            with self.subTest(line=line):
                self.assertNotEqual(run(line, GOOD_RESET)[0], 0)
        self.assertNotEqual(run(GOOD_TB, "unknown_outputs = nan\\n")[0], 0)

    def test_stopped_simulation_fails(self):
        self.assertNotEqual(run(GOOD_TB, GOOD_RESET, status=1)[0], 0)

    def test_compile_error_fails(self):
        self.assertNotEqual(run(GOOD_TB, GOOD_RESET, compile_fail=True)[0], 0)


if __name__ == "__main__":
    unittest.main()
