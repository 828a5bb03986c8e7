import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tick.toml"
LIMITS = ROOT / "signoff" / "tick.limits.toml"
RUNS = ROOT / "build" / "signoff" / "tick.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "model-sweeps"
TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
SUPPLIES = [1.6, 1.7, 1.8, 1.9, 2.0]
TIMER_TEMPERATURES = [0, 70]
TIMER_SUPPLIES = [1.6, 2.0]
COLUMNS = ["corner", "temp", "vdd", "freq_khz", "timer_freq_khz", "freq_error_pct", "half_p1_us", "half_p2_us"]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]}


def point_of(folder):
    """Temperature and supply of one run, from the header that signoff wrote for it."""
    text = (folder / "header.spice").read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not (temp and vdd):
        raise spice.SimulationError(f"{folder}: no temperature or supply in header.spice")
    return float(temp[1]), float(vdd[1])


def read(folder):
    values = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = spice.FIGURE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def simulate(corner, points, timer, jobs):
    """One signoff sim over a list of points of one parameter; returns {(temp, vdd): figures}."""
    name, values = points
    if not values:
        return {}
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", str(jobs),
               "--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    if not timer:
        command += ["--at", "timer=0"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for folder in sorted(RUNS.glob(f"{corner}_*")):
        try:
            found[point_of(folder)] = read(folder)
        except (OSError, spice.SimulationError) as error:
            print(f"sweeps: {error}", file=sys.stderr)
    # Without the timer the row model_agreement has no figure, so signoff sim reports it.
    if timer and result.returncode != 0:
        print(f"sweeps: signoff sim exited with {result.returncode}", file=sys.stderr)
    return found


def main():
    parser = argparse.ArgumentParser(description="The model over temperature and supply at each corner, with whole-timer runs at a few points.")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args()
    started = os.times()
    rows, failures = [], []
    for corner, (own_vdd, own_temp) in corners().items():
        if args.corner and corner not in args.corner:
            continue
        # Points with a whole-timer run give the model's figures too, so the block-only runs
        # cover the rest.
        temps = sorted(set(TIMER_TEMPERATURES) | {own_temp})
        supplies = [vdd for vdd in TIMER_SUPPLIES if vdd != own_vdd]
        timer = simulate(corner, ("temp", temps), True, args.jobs)
        timer.update(simulate(corner, ("vdd", supplies), True, args.jobs))
        model = simulate(corner, ("temp", [temp for temp in TEMPERATURES if temp not in temps]), False, args.jobs)
        model.update(simulate(corner, ("vdd", [vdd for vdd in SUPPLIES if vdd not in supplies and vdd != own_vdd]),
                              False, args.jobs))
        wanted = [(temp, own_vdd) for temp in TEMPERATURES] + [(own_temp, vdd) for vdd in SUPPLIES]
        for point in dict.fromkeys(wanted + list(timer)):
            figures = dict(model.get(point, {}))
            figures.update(timer.get(point, {}))
            if "freq_khz" not in figures or (point in timer and "timer_freq_khz" not in figures):
                failures.append(f"{corner} at {point[0]:g} C, {point[1]:g} V")
            row = {"corner": corner, "temp": point[0], "vdd": point[1]}
            row.update(figures)
            rows.append(row)
    terms = sorted({key for row in rows for key in row if key.startswith(("term_", "jitter_"))})
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "sweeps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS + terms, extrasaction="ignore")
        writer.writeheader()
        for row in sorted(rows, key=lambda row: (row["corner"], row["vdd"], row["temp"])):
            writer.writerow(row)
    with open(OUT / "table.md", "w") as handle:
        handle.write("| Corner | T (C) | VDD (V) | Model (kHz) | Transistors (kHz) | Error (%) |\n")
        handle.write("|---|---|---|---|---|---|\n")
        for row in sorted(rows, key=lambda row: (row["corner"], row["vdd"], row["temp"])):
            cells = [row["corner"], f"{row['temp']:g}", f"{row['vdd']:g}"]
            for key, digits in (("freq_khz", 5), ("timer_freq_khz", 5), ("freq_error_pct", 3)):
                cells.append(f"{row[key]:.{digits}g}" if key in row else "")
            handle.write("| " + " | ".join(cells) + " |\n")
        handle.write("\nChange of each term's share of the period, in percent, from 0 to 70 C at the corner's\n"
                     "supply and from 1.6 to 2.0 V at the corner's temperature.\n\n")
        names = [name for name in terms if name.startswith("term_")]
        handle.write("| Term | " + " | ".join(f"{corner} {span}" for corner in corners()
                                              for span in ("0 to 70 C", "1.6 to 2.0 V")) + " |\n")
        handle.write("|---" * (1 + 2 * len(corners())) + "|\n")
        for name in names + ["freq_khz"]:
            cells = [name.removeprefix("term_").removesuffix("_pct")]
            for corner, (own_vdd, own_temp) in corners().items():
                by_point = {(row["temp"], row["vdd"]): row for row in rows if row["corner"] == corner}
                for low, high in (((0, own_vdd), (70, own_vdd)), ((own_temp, 1.6), (own_temp, 2.0))):
                    try:
                        change = by_point[high][name] - by_point[low][name]
                        if name == "freq_khz":
                            change = 100 * change / by_point[low][name]
                        cells.append(f"{change:+.3f}")
                    except KeyError:
                        cells.append("")
            handle.write("| " + " | ".join(cells) + " |\n")
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    print(f"sweeps: {len(rows)} points, {cpu / 60:.1f} CPU-minutes, results in {OUT}")
    for failure in failures:
        print(f"sweeps: no figure at {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
