#!/usr/bin/env python3
"""Edge times, periods and the settling of an oscillator from an ngspice wrdata file."""

import argparse
import math
import sys


class EdgeError(ValueError):
    pass


def read_wave(path):
    """Time and value columns of a wrdata file (a single vector, so two columns)."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise EdgeError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise EdgeError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise EdgeError(f"{path}:{number}: not finite: {line.strip()!r}")
            if times and time < times[-1]:
                raise EdgeError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise EdgeError(f"{path}: fewer than two samples")
    return times, values


def rising_edges(times, values, level):
    """Times at which the wave rises through level, linearly interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def settle_time(edges, tolerance=0.01, last=5):
    """Start of the first period from which every later period lies within tolerance of the
    mean of the last few. Raises EdgeError where the end of the run is not steady itself."""
    periods = [b - a for a, b in zip(edges, edges[1:])]
    if len(periods) < last + 1:
        raise EdgeError(f"only {len(periods)} periods, at least {last + 1} are needed")
    reference = sum(periods[-last:]) / last
    steady = [abs(period - reference) <= tolerance * reference for period in periods]
    if not all(steady[-last:]):
        raise EdgeError("the last periods are not within tolerance of their own mean")
    start = len(periods)
    while start > 0 and steady[start - 1]:
        start -= 1
    return edges[start], reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of the output clock")
    parser.add_argument("--vdd", type=float, required=True, help="supply; edges are taken at half of it")
    parser.add_argument("--after", type=float, default=0.0, help="seconds; edges before it are ignored and settle_ms counts from it")
    parser.add_argument("--tolerance", type=float, default=0.01)
    args = parser.parse_args()
    try:
        times, values = read_wave(args.wave)
        found = [edge for edge in rising_edges(times, values, args.vdd / 2) if edge > args.after]
        start, period = settle_time(found, args.tolerance)
    except (OSError, EdgeError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    print(f"settle_ms = {(start - args.after) * 1e3:.4f}")
    print(f"settled_freq_khz = {1e-3 / period:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
