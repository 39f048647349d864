import os
import pathlib
import shutil
import subprocess
import tempfile
import textwrap
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"

# stand-ins for ORFS's make, openroad, iverilog and vvp; openroad prints the
# timing lines of $KV_CORNER less any that match $FAKE_DROP, with $FAKE_MODE_SLACK
FAKE_MAKE = """#!/usr/bin/env bash
mkdir -p results/ihp-sg13g2/kv_ctrl/base logs/ihp-sg13g2/kv_ctrl/base
touch results/ihp-sg13g2/kv_ctrl/base/5_route.odb results/ihp-sg13g2/kv_ctrl/base/5_route.sdc
echo '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}' \\
  > logs/ihp-sg13g2/kv_ctrl/base/5_2_route.json
"""
FAKE_OPENROAD = """#!/usr/bin/env bash
c=$KV_CORNER
[ -n "${KV_NETLIST:-}" ] && touch "$KV_NETLIST"
{
if [ "$c" = typ ]; then
  echo "vcd 700"
  echo "unannotated 0"
  echo "logic_iavg_ua = 21.2"
else
  echo "slack_${c}_ns = 0.25"
  for d in 50 45 55; do
    echo "dout_trim_path_${c}_duty$d: DOUT to TRIM[2]"
    echo "dout_trim_slack_${c}_duty${d}_ns = 0.87"
    echo "mode_path_${c}_duty$d: MODE to MARGIN_A_N on CLK's fall"
    echo "mode_slack_${c}_duty${d}_ns = ${FAKE_MODE_SLACK:-10.25}"
    [ $d != 50 ] && echo "slack_${c}_duty${d}_ns = 0.25"
  done
fi
} | grep -vE "${FAKE_DROP:-^$}"
exit 0
"""
FAKE_IVERILOG = """#!/usr/bin/env bash
while [ $# -gt 0 ]; do [ "$1" = -o ] && { touch "$2"; shift; }; shift; done
"""
FAKE_VVP = """#!/usr/bin/env bash
for a; do case "$a" in +vcd=*) echo x > "${a#+vcd=}";; esac; done
echo "failures = 0"
"""


def run(drop=None, mode_slack=None):
    """flow/run.sh's status and output around stand-in tools."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "flow").mkdir()
        shutil.copy(RUN, folder / "flow" / "run.sh")
        flow_home = folder / "orfs"
        flow_home.mkdir()
        cells = folder / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
        cells.mkdir(parents=True)
        (cells / "sg13g2_stdcell.v").write_text("module sg13g2_buf_1; endmodule\n")
        tools = folder / "tools"
        tools.mkdir()
        for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD), ("iverilog", FAKE_IVERILOG),
                           ("vvp", FAKE_VVP)):
            (tools / name).write_text(textwrap.dedent(text))
            (tools / name).chmod(0o755)
        env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(flow_home),
                   PDK_ROOT=str(folder / "pdk"))
        if drop:
            env["FAKE_DROP"] = drop
        if mode_slack:
            env["FAKE_MODE_SLACK"] = mode_slack
        done = subprocess.run(["bash", str(folder / "flow" / "run.sh")], capture_output=True, text=True,
                              env=env, timeout=60)
    return done.returncode, done.stdout


class RunScript(unittest.TestCase):
    def test_figures_printed(self):
        status, out = run()
        self.assertEqual(status, 0)
        for line in ("slack_slow_ns = 0.25", "mode_path_fast_duty45: MODE to MARGIN_A_N on CLK's fall",
                     "mode_slack_slow_duty45_ns = 10.25", "violations = 0", "logic_iavg_ua = 21.2"):
            self.assertIn(line + "\n", out)

    def test_missing_mode_path_fails(self):
        self.assertNotEqual(run(drop="^mode_path_slow_duty45")[0], 0)
        self.assertNotEqual(run(drop="^mode_slack_fast_duty55")[0], 0)

    def test_garbled_mode_slack_fails(self):
        for value in ("", "nan", "1.2.3", "10.25x"):
            with self.subTest(value=value):
                self.assertNotEqual(run(mode_slack=value or " ")[0], 0)


if __name__ == "__main__":
    unittest.main()
