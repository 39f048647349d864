"""Tests of the offset bench's search (benches/offset_search.inc) in ngspice,
on a behavioural channel whose trip point is known."""

import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_search_check.sp"


def run(offs, code, drop=None):
    """The search's printed figures for a channel of offset offs at code."""
    text = CASE.read_text()
    if drop:
        text = re.sub(rf"(?m)^{drop}\b.*$", "", text)
    text = text.replace(".include ../../benches/", f".include {ROOT}/benches/")
    text = text.replace("\n.end\n", f"\n.param offs={offs}\n.param code={code}\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "case.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    out = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return figures, out


class Search(unittest.TestCase):
    def test_offset_on_the_cell_side(self):
        figures, out = run(0.3, 17)
        self.assertEqual(figures.get("trim_code"), 17, out[-2000:])
        self.assertAlmostEqual(figures["ibias_ua"], 50.0, delta=0.01)
        # trip(17) = 5 - 0.3 - 0.375 = 4.325: 6 steps of a 2 uA bracket, +-0.016
        self.assertAlmostEqual(figures["trip_trimmed_ua"], 4.325, delta=0.016)
        self.assertAlmostEqual(figures["offset_trimmed_ua"], 0.675, delta=0.016)
        # the trip at code 16, by the nominal step, less the half step: the channel's own 0.3 uA
        self.assertAlmostEqual(figures["offset_untrimmed_ua"], 0.3, delta=0.016)

    def test_offset_on_the_reference_side(self):
        figures, out = run(-0.2, 14)
        self.assertAlmostEqual(figures["trip_trimmed_ua"], 5.575, delta=0.016, msg=out[-2000:])
        self.assertAlmostEqual(figures["offset_trimmed_ua"], 0.575, delta=0.016)
        self.assertAlmostEqual(figures["trip_untrimmed_ua"], 5.075, delta=0.016)
        self.assertAlmostEqual(figures["offset_untrimmed_ua"], 0.2, delta=0.016)

    def test_offsets_print_as_magnitudes(self):
        # a trip 0.9 uA below 5 uA (a signed -0.9) and one 0.3 uA above: the
        # larger is the negative one, and both print as positive sizes
        below, out = run(0.775, 16)
        self.assertAlmostEqual(below["trip_trimmed_ua"], 4.1, delta=0.016, msg=out[-2000:])
        self.assertAlmostEqual(below["offset_trimmed_ua"], 0.9, delta=0.016)
        above, out = run(-0.425, 16)
        self.assertAlmostEqual(above["trip_trimmed_ua"], 5.3, delta=0.016, msg=out[-2000:])
        self.assertAlmostEqual(above["offset_trimmed_ua"], 0.3, delta=0.016)
        self.assertGreater(below["offset_trimmed_ua"], above["offset_trimmed_ua"])
        self.assertAlmostEqual(below["offset_untrimmed_ua"], 0.775, delta=0.016)
        self.assertAlmostEqual(above["offset_untrimmed_ua"], 0.425, delta=0.016)

    def test_a_trip_outside_the_range_prints_the_bound(self):
        figures, out = run(1.5, 16)
        self.assertEqual(figures["offset_trimmed_ua"], 1.0, out[-2000:])
        self.assertEqual(figures["offset_untrimmed_ua"], 4.0)
        self.assertIn("lies outside 5 +- 1 uA", out)
        figures, _ = run(-1.5, 16)
        self.assertEqual(figures["offset_trimmed_ua"], 1.0)
        self.assertEqual(figures["offset_untrimmed_ua"], 4.0)

    def test_a_missing_node_fails(self):
        # no DOUT at all: ngspice reports errors, which void the run for the
        # sign-off tool, whatever else it prints
        figures, out = run(0.3, 17, drop="(bdout|rload)")
        self.assertRegex(out, r"(?m)^Error: .*")
        # an undriven DOUT (always low) is no trip: the bound is printed
        figures, out = run(0.3, 17, drop="bdout")
        self.assertEqual(figures["offset_trimmed_ua"], 1.0)


if __name__ == "__main__":
    unittest.main()
