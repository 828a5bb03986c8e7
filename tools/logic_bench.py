"""Runs the Icarus testbench of tick_ctrl from each power-up order and prints the summed figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tick_ctrl.sv", ROOT / "tests" / "logic" / "tick_ctrl_tb.sv"]
ORDERS = ("vddd_first", "vddd_first_floating", "vdd_first")
FIGURES = ("failures", "unknown_outputs")


def kit_models():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]


def bench_figures(text):
    """The figures that one run of the testbench printed, each exactly once and as a whole number."""
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"the testbench printed {name} {len(lines)} times")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise ValueError(f"{name} is not a count: {lines[0]!r}")
        figures[name] = int(lines[0])
    return figures


def total(runs):
    """Sum of each figure over the runs, which must all be there."""
    if not runs:
        raise ValueError("no run of the testbench to add up")
    return {name: sum(figures[name] for figures in runs.values()) for name in FIGURES}


def compile_bench(work):
    image = work / "tick_ctrl_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES + kit_models())],
        capture_output=True, text=True)
    # The kit's models draw many "sorry" notes on their specify blocks, which Icarus skips.
    errors = [line for line in compiled.stderr.splitlines() if "sorry:" not in line]
    if compiled.returncode != 0 or not image.exists():
        raise RuntimeError("iverilog failed:\n" + "\n".join(errors[-20:]))
    return image


def run_order(work, image, order, plusargs=()):
    """Runs one power-up order and returns its output and figures."""
    simulated = subprocess.run(["vvp", "-n", str(image), f"+order={order}", *plusargs],
                               capture_output=True, text=True, cwd=work)
    (work / f"{order}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "VVP ERROR" in simulated.stderr:
        raise RuntimeError(f"vvp failed in order {order}:\n" + simulated.stdout[-2000:] + simulated.stderr[-2000:])
    return simulated.stdout, bench_figures(simulated.stdout)


def run_bench(work, orders=ORDERS, plusargs=()):
    """Compiles the testbench in work, runs each order, and returns the outputs and figures by order."""
    work.mkdir(parents=True, exist_ok=True)
    image = compile_bench(work)
    outputs, runs = {}, {}
    for order in orders:
        outputs[order], runs[order] = run_order(work, image, order, plusargs)
    return outputs, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--order", action="append", choices=ORDERS, help="run only this order (repeatable)")
    parser.add_argument("--plusarg", action="append", default=[], help="passed to vvp as +NAME")
    args = parser.parse_args(argv)
    try:
        outputs, runs = run_bench(Path(args.work), args.order or ORDERS, ["+" + name for name in args.plusarg])
        figures = total(runs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for order, output in outputs.items():
        for line in output.splitlines():
            if line.startswith(("FAIL", "order ")):
                print(line)
        print(f"order {order}: failures {runs[order]['failures']}, unknown outputs {runs[order]['unknown_outputs']}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
