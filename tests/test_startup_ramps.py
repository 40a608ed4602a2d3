import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup_ramps.sp"
STUB = ROOT / "tests" / "cases" / "ramp_stub.spice"


# logic-side rel against avdd, as a fraction of dvdd
SHAPES = {
    "once": "(v(vdd) > 2.45)",
    "pulse": "(v(vdd) > 2.45) + (v(vdd) > 1.9)*(v(vdd) < 2.0)",
    "never": "0",
    "falls_again": "(v(vdd) > 2.45)*(time < tav0 + tup + 10e-6)",
    "pulse_short_ramps": "(v(vdd) > 2.45) + 0.8*early*(v(vdd) > 1.9)*(v(vdd) < 2.0)",
    "pulse_long_ramps": "(v(vdd) > 2.45) + 0.6*late*(v(vdd) > 1.9)*(v(vdd) < 2.0)",
}


def run(shape, stub=None):
    """runs the bench's own control block on the stand-in circuit and returns its figures"""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    circuit = STUB.read_text() if stub is None else stub
    circuit = circuit.replace("SHAPE", SHAPES[shape])
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "case.sp"
        deck.write_text("ramp measurement case\n" + circuit + "\n" + control + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(rel_ramps_\w+) = (\S+)$", result.stdout, re.M):
        figures[name] = float(value)
    return figures


class StartupRamps(unittest.TestCase):
    def test_clean_rise(self):
        figures = run("once")
        self.assertEqual(figures["rel_ramps_bad"], 0)
        self.assertLess(figures["rel_ramps_low_v"], 1e-3)

    def test_pulse_below_threshold(self):
        figures = run("pulse")
        self.assertEqual(figures["rel_ramps_bad"], 4)
        self.assertAlmostEqual(figures["rel_ramps_low_v"], 1.2, delta=0.05)

    def test_never_rises(self):
        figures = run("never")
        self.assertEqual(figures["rel_ramps_bad"], 4)
        self.assertLess(figures["rel_ramps_low_v"], 1e-3)

    def test_worst_ramp_in_both_orders(self):
        short = run("pulse_short_ramps")
        long = run("pulse_long_ramps")
        self.assertAlmostEqual(short["rel_ramps_low_v"], 0.96, delta=0.03)
        self.assertAlmostEqual(long["rel_ramps_low_v"], 0.72, delta=0.03)
        self.assertEqual(short["rel_ramps_bad"], 2)
        self.assertEqual(long["rel_ramps_bad"], 2)

    def test_rise_then_fall(self):
        self.assertEqual(run("falls_again")["rel_ramps_bad"], 4)

    def test_missing_node_gives_no_figure(self):
        stub = STUB.read_text().replace("brel y 0", "brel ynot 0").replace("rrel y rel", "rrel ynot rel")
        self.assertNotIn("rel_ramps_bad", run("once", stub))


if __name__ == "__main__":
    unittest.main()
