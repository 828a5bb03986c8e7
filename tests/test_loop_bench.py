import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import loop_bench  # noqa: E402


def two_pole(crossover_hz, margin_deg, frequencies):
    """T = k / (s (1 + s/p)) with its unity crossing at crossover_hz and the given margin."""
    pole = crossover_hz / math.tan(math.radians(90 - margin_deg))
    gain = crossover_hz * math.hypot(1, crossover_hz / pole)
    return [gain / (1j * f * (1 + 1j * f / pole)) for f in frequencies]


def sweep(start=1.0, stop=1e6, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


class OpenLoops(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "loop_cells.spice").read_text()
        self.opened = loop_bench.open_loops(self.text)
        self.top = loop_bench._subcircuit(self.opened, "resistance_amplifier").splitlines()

    def line(self, name):
        found = [line.split() for line in self.top if line.split()[0] == name]
        self.assertEqual(len(found), 1, name)
        return found[0]

    def test_ports_added_in_order(self):
        self.assertEqual(self.top[0].split()[-2:], ["pass_in", "store_in"])

    def test_pass_gate_moved_and_its_driver_kept(self):
        self.assertEqual(self.line("xpass")[1:5], ["iref", "pass_in", "sense", "vss"])
        self.assertEqual(self.line("xstage2_load")[1], "pass_gate")
        # The dummy's channel does not touch iref, so its gate stays on the driven net.
        self.assertEqual(self.line("xdummy")[2], "pass_gate")

    def test_child_flattened_and_store_split(self):
        self.assertEqual(self.line("xnull_xnaux_store")[1:4], ["null_out", "store_in", "xnull_naux_tail"])
        self.assertEqual(self.line("xnull_xstore_switch")[1], "store")
        self.assertEqual(self.line("cxnull_cw_tail")[1:], ["xnull_naux_tail", "vss", "1f"])

    def test_passives_keep_their_values(self):
        self.assertEqual(self.line("cw_gate")[1:], ["pass_gate", "vss", "2f"])
        self.assertEqual(self.line("rfloat0")[1:], ["net_a", "0", "1e15"])

    def test_other_cells_kept(self):
        self.assertIn("xdiode vdd iref iref vdd", loop_bench._subcircuit(self.opened, "current_mirror"))

    def test_no_device_on_the_gate_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.open_loops(self.text.replace("xpass iref pass_gate", "xpass iref other_gate"))

    def test_missing_cell_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.open_loops(self.text, cell="nokit_amplifier")

    def test_port_name_in_use_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.open_loops(self.text.replace("net_a", "pass_in"))

    def test_source_cannot_be_copied(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.open_loops(self.text.replace("rfloat0 net_a 0 1e15", "vfloat net_a 0 0"))


class Margin(unittest.TestCase):
    def test_wrapped(self):
        self.assertAlmostEqual(loop_bench.margin(-119.88), 60.12)
        # ngspice's continuous phase of the p2 loop starts near +180 degrees.
        self.assertAlmostEqual(loop_bench.margin(218.8), 38.8)
        self.assertAlmostEqual(loop_bench.margin(-200.0), -20.0)
        self.assertAlmostEqual(loop_bench.margin(170.0), -10.0)


class Crossover(unittest.TestCase):
    def test_known_answer(self):
        frequencies = sweep()
        frequency, value = loop_bench.crossover(frequencies, two_pole(1.8e3, 60.0, frequencies))
        self.assertAlmostEqual(frequency, 1.8e3, delta=1.8e3 * 0.005)
        self.assertAlmostEqual(value, 60.0, delta=0.2)

    def test_low_margin(self):
        frequencies = sweep()
        frequency, value = loop_bench.crossover(frequencies, two_pole(1.76e3, 38.8, frequencies))
        self.assertAlmostEqual(frequency, 1.76e3, delta=1.76e3 * 0.005)
        self.assertAlmostEqual(value, 38.8, delta=0.2)

    def test_sign_of_the_return_matters(self):
        # The same loop with its sign swapped is positive feedback: 180 degrees less margin.
        frequencies = sweep()
        gains = [-gain for gain in two_pole(1.8e3, 60.0, frequencies)]
        self.assertAlmostEqual(loop_bench.crossover(frequencies, gains)[1], -120.0, delta=0.2)

    def test_phase_from_minus_180(self):
        # Two integrators and a zero, as in p2: the phase starts at -180 degrees and the margin at
        # crossover is atan(f/zero) - atan(f/pole).
        frequencies = sweep()
        zero, pole, gain = 200.0, 5e3, 6.0e6
        gains = [-gain * (1 + 1j * f / zero) / (f * f * (1 + 1j * f / pole)) for f in frequencies]
        frequency, value = loop_bench.crossover(frequencies, gains)
        expected = math.degrees(math.atan(frequency / zero) - math.atan(frequency / pole))
        self.assertAlmostEqual(value, expected, delta=0.2)

    def test_no_crossing_fails(self):
        frequencies = sweep(stop=10.0)
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.crossover(frequencies, [10.0 + 0j for _ in frequencies])

    def test_below_one_from_the_start_fails(self):
        frequencies = sweep()
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.crossover(frequencies, [0.5 / f for f in frequencies])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(loop_bench.worst({"p1": 56.4, "p2": 38.8, "null": 90.2}), ("p2", 38.8))
        self.assertEqual(loop_bench.worst({"p1": 38.8, "p2": 56.4, "null": 90.2}), ("p1", 38.8))

    def test_empty_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.worst({})


class ReadResponse(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_good(self):
        frequencies, gains = loop_bench.read_response(self.write(" 1.0e+00 3.0e+01 -4.0e+01 \n 1.0e+01 1.0e+00 -2.0e+00 \n"))
        self.assertEqual(frequencies, [1.0, 10.0])
        self.assertEqual(gains, [complex(30, -40), complex(1, -2)])

    def test_garbled_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.read_response(self.write("1.0 3.0 -4.0\n10.0 nan_ -2.0\n"))

    def test_magnitude_and_phase_columns_fail(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.read_response(self.write("1.0 3.0\n10.0 1.0\n"))

    def test_falling_frequency_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.read_response(self.write("10.0 3.0 -4.0\n1.0 1.0 -2.0\n"))

    def test_missing_fails(self):
        with self.assertRaises(loop_bench.LoopError):
            loop_bench.read_response("/nonexistent/loop_p1.txt")


class Command(unittest.TestCase):
    def test_without_signoff_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_bench.py")], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not set", result.stderr)


if __name__ == "__main__":
    unittest.main()
