import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import edges  # noqa: E402


def square(periods, high=1.8, steps=40):
    """A square wave with the given periods, starting low, as time and value lists."""
    times, values, now = [], [], 0.0
    for period in periods:
        for step in range(steps):
            times.append(now + period * step / steps)
            values.append(0.0 if step < steps // 2 else high)
        now += period
    return times, values


class RisingEdges(unittest.TestCase):
    def test_known_crossing(self):
        edge_list = edges.rising_edges([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 0.9)
        self.assertEqual(len(edge_list), 1)
        self.assertAlmostEqual(edge_list[0], 1.5)

    def test_falling_edges_are_not_counted(self):
        self.assertEqual(edges.rising_edges([0.0, 1.0, 2.0], [1.8, 0.0, 0.0], 0.9), [])


class SettleTime(unittest.TestCase):
    def test_steady_from_the_start(self):
        times, values = square([1e-3] * 12)
        start, period = edges.settle_time(edges.rising_edges(times, values, 0.9))
        self.assertAlmostEqual(period, 1e-3, delta=1e-9)
        self.assertLess(start, 1e-3)

    def test_slow_first_periods(self):
        # Two 2 ms periods, then 1 ms: steady from the third rising edge on.
        times, values = square([2e-3, 2e-3] + [1e-3] * 10)
        edge_list = edges.rising_edges(times, values, 0.9)
        start, period = edges.settle_time(edge_list)
        self.assertAlmostEqual(start, edge_list[2])
        self.assertAlmostEqual(period, 1e-3, delta=1e-9)

    def test_late_outlier_moves_the_start(self):
        # An outlier after steady periods must move the settle time past it, in either order.
        for early, late in ((1.05e-3, 1e-3), (0.95e-3, 1e-3)):
            times, values = square([late] * 3 + [early] + [late] * 8)
            edge_list = edges.rising_edges(times, values, 0.9)
            start, _ = edges.settle_time(edge_list)
            self.assertAlmostEqual(start, edge_list[4])

    def test_within_tolerance_is_steady(self):
        times, values = square([1.005e-3] + [1e-3] * 10)
        edge_list = edges.rising_edges(times, values, 0.9)
        self.assertAlmostEqual(edges.settle_time(edge_list)[0], edge_list[0])

    def test_too_few_periods(self):
        times, values = square([1e-3] * 4)
        with self.assertRaises(edges.EdgeError):
            edges.settle_time(edges.rising_edges(times, values, 0.9))

    def test_unsteady_end(self):
        times, values = square([1e-3] * 6 + [1.2e-3, 0.8e-3, 1.3e-3])
        with self.assertRaises(edges.EdgeError):
            edges.settle_time(edges.rising_edges(times, values, 0.9))

    def test_half_the_frequency_is_seen(self):
        times, values = square([2e-3] * 10)
        _, period = edges.settle_time(edges.rising_edges(times, values, 0.9))
        self.assertAlmostEqual(period, 2e-3, delta=1e-9)


class Command(unittest.TestCase):
    def run_tool(self, text, *extra):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clk.txt"
            path.write_text(text)
            return subprocess.run([sys.executable, str(ROOT / "tools/edges.py"), str(path), "--vdd", "1.8", *extra],
                                  capture_output=True, text=True)

    def figures(self, done):
        self.assertEqual(done.returncode, 0, done.stderr)
        return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}

    def test_prints_figures(self):
        times, values = square([2e-3] * 2 + [1e-3] * 10)
        done = self.run_tool("".join(f" {t:.9e}  {v:.6e}\n" for t, v in zip(times, values)))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        # Edges fall midway in each period: 0.975, 2.975, 4.4875 ms; the third starts the steady run.
        self.assertAlmostEqual(float(figures["settle_ms"]), 4.4875, delta=1e-3)
        self.assertAlmostEqual(float(figures["settled_freq_khz"]), 1.0, delta=1e-3)

    def test_settling_after_an_event(self):
        # Steady, a disturbance at 10 ms (one 3 ms period), then steady again.
        times, values = square([1e-3] * 10 + [3e-3] + [1e-3] * 10)
        figures = self.figures(self.run_tool("".join(f" {t:.9e}  {v:.6e}\n" for t, v in zip(times, values)), "--after", "0.009"))
        # Rising edges sit 0.4875 ms into each period; steady again from the edge at 13.4875 ms.
        self.assertAlmostEqual(figures["settle_ms"], 13.4875 - 9.0, delta=1e-3)

    def test_garbled_input_fails(self):
        done = self.run_tool(" 0.0 0.0\n 1e-3 abc\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "tools/edges.py"), "/nonexistent/clk.txt", "--vdd", "1.8"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_empty_file_fails(self):
        self.assertNotEqual(self.run_tool("").returncode, 0)


if __name__ == "__main__":
    unittest.main()
