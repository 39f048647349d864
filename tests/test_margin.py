"""Tests of the verify margin deck (benches/blocks/tb_margin.sp) in ngspice,
on behavioural stand-ins for kv_bias and kv_dac whose currents are known."""

import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "tb_margin.sp"
CASE = ROOT / "tests" / "cases" / "margin_check.spice"


def run(ka=1.0, kb=1.0, crossed=0, ibias="1u", drop=None):
    """The deck's printed figures with group A at ka and group B at kb units."""
    title, rest = DECK.read_text().split("\n", 1)
    if drop:
        rest = re.sub(rf"(?m)^{drop}\b.*$", "", rest)
    params = f".param vdd=3.3\n.param ka={ka}\n.param kb={kb}\n.param crossed={crossed}\n.param ibias={ibias}\n"
    text = f"{title}\n.include {CASE}\n{rest}".replace("\n.end", "\n" + params + ".end", 1)
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "case.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    out = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S*)$", out):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, out


class Margin(unittest.TestCase):
    def test_known_groups(self):
        # A 1.3 uA, B 1.2 uA: program-verify moves B across, erase-verify moves A
        figures, out = run(ka=1.04, kb=0.96)
        self.assertAlmostEqual(figures.get("margin_pv_ua"), 2.4, delta=0.001, msg=out[-2000:])
        self.assertAlmostEqual(figures["margin_ev_ua"], 2.6, delta=0.001)
        self.assertAlmostEqual(figures["margin_imbalance_ua"], 0.1, delta=0.001)
        self.assertAlmostEqual(figures["ibdac_ua"], 1.0, delta=0.001)

    def test_groups_exchanged(self):
        figures, out = run(ka=0.96, kb=1.04)
        self.assertAlmostEqual(figures.get("margin_pv_ua"), 2.6, delta=0.001, msg=out[-2000:])
        self.assertAlmostEqual(figures["margin_ev_ua"], 2.4, delta=0.001)
        self.assertAlmostEqual(figures["margin_imbalance_ua"], -0.1, delta=0.001)

    def test_margin_follows_the_bias(self):
        figures, out = run(ibias="1.1u")
        self.assertAlmostEqual(figures.get("margin_pv_ua"), 2.75, delta=0.001, msg=out[-2000:])
        self.assertAlmostEqual(figures["margin_ev_ua"], 2.75, delta=0.001)
        self.assertAlmostEqual(figures["ibdac_ua"], 1.1, delta=0.001)

    def test_crossed_steering_prints_negative_margins(self):
        figures, out = run(crossed=1)
        self.assertAlmostEqual(figures.get("margin_pv_ua"), -2.5, delta=0.001, msg=out[-2000:])
        self.assertAlmostEqual(figures["margin_ev_ua"], -2.5, delta=0.001)
        self.assertAlmostEqual(figures["margin_imbalance_ua"], 0.0, delta=0.001)

    def test_a_dead_bias_reads_zero_margin(self):
        figures, out = run(ibias="0")
        self.assertAlmostEqual(figures.get("margin_pv_ua"), 0.0, delta=0.001, msg=out[-2000:])
        self.assertAlmostEqual(figures["ibdac_ua"], 0.0, delta=0.001)

    def test_a_missing_mode_source_fails(self):
        # MBB floats and the operating point fails: ngspice reports errors,
        # which void the run for the sign-off tool, and no margin is a number
        figures, out = run(drop="vmbb")
        self.assertRegex(out, r"(?m)^Error: .*")
        self.assertNotIn("margin_pv_ua", figures)

    def test_a_missing_sense_node_source_fails(self):
        figures, out = run(drop="vsaref")
        self.assertRegex(out, r"(?m)^Error: .*")
        self.assertNotIn("margin_ev_ua", figures)


if __name__ == "__main__":
    unittest.main()
