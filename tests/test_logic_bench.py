import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


class BenchFigures(unittest.TestCase):
    def test_clean_log(self):
        figures = logic_bench.bench_figures((CASES / "logic_bench.log").read_text())
        self.assertEqual(figures, {"failures": 0, "unknown_outputs": 0})

    def test_failing_log(self):
        figures = logic_bench.bench_figures((CASES / "logic_bench_fault.log").read_text())
        self.assertEqual(figures, {"failures": 4, "unknown_outputs": 0})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.bench_figures("failures = 0\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.bench_figures("failures = x\nunknown_outputs = 0\n")

    def test_repeated_figure_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.bench_figures("failures = 0\nfailures = 1\nunknown_outputs = 0\n")


class Total(unittest.TestCase):
    def test_sum_over_orders(self):
        runs = {"vddd_first": {"failures": 3, "unknown_outputs": 0},
                "vdd_first": {"failures": 0, "unknown_outputs": 5}}
        self.assertEqual(logic_bench.total(runs), {"failures": 3, "unknown_outputs": 5})

    def test_no_run_fails(self):
        with self.assertRaises(ValueError):
            logic_bench.total({})


class Testbench(unittest.TestCase):
    def test_forced_unknown_is_counted(self):
        # The plusarg forces the clock gate's output to X for 2 ms while ticks run.
        with tempfile.TemporaryDirectory() as work:
            _, runs = logic_bench.run_bench(Path(work), ["vdd_first"], ["+force_unknown_gate"])
        self.assertGreater(runs["vdd_first"]["unknown_outputs"], 0)
        self.assertGreater(runs["vdd_first"]["failures"], 0)

    def test_unknown_order_fails(self):
        with tempfile.TemporaryDirectory() as work:
            _, runs = logic_bench.run_bench(Path(work), ["no_such_order"])
        self.assertGreater(runs["no_such_order"]["failures"], 0)

    def test_missing_source_fails(self):
        sources = logic_bench.SOURCES
        logic_bench.SOURCES = [ROOT / "rtl" / "no_such_file.sv"] + sources[1:]
        try:
            with tempfile.TemporaryDirectory() as work, self.assertRaises(RuntimeError):
                logic_bench.run_bench(Path(work))
        finally:
            logic_bench.SOURCES = sources


if __name__ == "__main__":
    unittest.main()
