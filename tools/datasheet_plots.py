#!/usr/bin/env python3
"""Plots of the datasheet from a signoff run folder and the model's sweeps."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
SUPPLY = {"tt": 1.8, "slow_cold": 1.6, "fast_hot": 2.0}
NOMINAL = {"tt": (27, 1.8), "slow_cold": (0, 1.6), "fast_hot": (70, 2.0)}


class PlotError(ValueError):
    pass


def printed_points(log, prefix, scale):
    """Points that a bench printed as PREFIX<x> = value, x divided by scale."""
    points = []
    for match in re.finditer(rf"\b{prefix}(\d+) = ([-+0-9.eE]+)", log.read_text()):
        points.append((int(match[1]) / scale, float(match[2])))
    if not points:
        raise PlotError(f"{log}: no {prefix} figures")
    return sorted(points)


def model_sweeps(path):
    """The model's sweeps by corner: frequency against temperature at the corner's own supply,
    and against supply at the corner's own temperature."""
    sweeps = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("freq_khz") == "":
                print(f"datasheet_plots: the sweep gave no frequency at {row.get('corner')}, "
                      f"{row.get('temp')} C, {row.get('vdd')} V; the curve leaves it out", file=sys.stderr)
                continue
            try:
                corner, temp, vdd, freq = row["corner"], float(row["temp"]), float(row["vdd"]), float(row["freq_khz"])
            except (KeyError, ValueError) as error:
                raise PlotError(f"{path}: unreadable row {row}: {error}") from None
            if corner not in NOMINAL:
                continue
            own_temp, own_vdd = NOMINAL[corner]
            if abs(vdd - own_vdd) < 1e-6:
                sweeps.setdefault((corner, "temp"), []).append((temp, freq))
            if abs(temp - own_temp) < 1e-6:
                sweeps.setdefault((corner, "vdd"), []).append((vdd, freq))
    if not sweeps:
        raise PlotError(f"{path}: no rows at the corners' own supply or temperature")
    return {key: sorted(points) for key, points in sweeps.items()}


def run_log(run, bench, corner):
    path = run / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise PlotError(f"no run log {path}")
    return path


def relative(points, reference):
    """Points as percent change against the value at x = reference, interpolated linearly."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= reference <= x1:
            base = y0 + (y1 - y0) * (reference - x0) / (x1 - x0)
            return [(x, (value / base - 1) * 100) for x, value in points]
    raise PlotError(f"no points on either side of {reference}")


def save(figure, axes, xlabel, ylabel, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def frequency_plot(run, sweeps, sweep, bench, prefix, scale, reference, label, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        points = printed_points(run_log(run, bench, corner), prefix, scale)
        axes.plot(*zip(*relative(points, reference)), "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
        if sweeps and (corner, sweep) in sweeps:
            try:
                curve = relative(sweeps[(corner, sweep)], reference)
            except PlotError as error:
                print(f"datasheet_plots: model curve of {corner} left out: {error}", file=sys.stderr)
            else:
                axes.plot(*zip(*curve), "-", color=COLOURS[corner], label=f"{corner}, model")
    save(figure, axes, label, "frequency change (%)", output)


def startup_plot(run, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        wave = run / "spec" / "startup" / corner / "clk_out.txt"
        times, values = edges.read_wave(wave)
        found = edges.rising_edges(times, values, SUPPLY[corner] / 2)
        if len(found) < 3:
            raise PlotError(f"{wave}: fewer than three rising edges")
        middles = [(a + b) / 2 * 1e3 for a, b in zip(found, found[1:])]
        frequencies = [1e-3 / (b - a) for a, b in zip(found, found[1:])]
        axes.plot(middles, frequencies, ".-", color=COLOURS[corner], label=corner)
    save(figure, axes, "time after the 100 us supply ramp starts (ms)", "frequency of each period (kHz)", output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder of tick.toml, such as build/signoff/tick")
    parser.add_argument("--sweeps", help="CSV of the model's sweeps (columns corner, temp, vdd, freq_khz)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        sweeps = model_sweeps(args.sweeps) if args.sweeps else None
        frequency_plot(run, sweeps, "temp", "tempco", "freq_khz_at_", 1, 27, "temperature (C), against 27 C",
                       out / "frequency_temperature.png")
        frequency_plot(run, sweeps, "vdd", "line", "freq_khz_at_", 10, 1.8, "VDD (V), against 1.8 V", out / "frequency_supply.png")
        startup_plot(run, out / "startup.png")
    except (OSError, PlotError, edges.EdgeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
