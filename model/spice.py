import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
# ngspice goes on after some errors, so the log is searched for them as well as the exit code.
FAILURES = ("error", "timestep too small", "simulation interrupted", "aborted", "doanalyses")


class SimulationError(Exception):
    pass


def figures(text, wanted, source="log"):
    """The values printed as "name = number" for every name in wanted.

    A name that is missing, printed twice with different values, or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if name not in wanted:
            continue
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{source}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise SimulationError(f"{source}: {name} printed twice, {found[name]!r} and {value!r}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found


def failure(text):
    """The first line of an ngspice log that reports a failure, or None."""
    for line in text.splitlines():
        lower = line.lower()
        if "warning" in lower:
            continue
        if any(word in lower for word in FAILURES):
            return line.strip()
    return None


def run(folder, name, deck, wanted):
    """Writes deck as folder/name.sp, runs ngspice in batch mode on one thread and returns the
    wanted figures. The log stays in folder/name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    problem = failure(text)
    if problem:
        raise SimulationError(f"{name}: {problem} (see {folder / name}.log)")
    values = figures(text, wanted, source=f"{name}.log")
    if "reached_s" in values:
        check_reached(figures(text, ["reached_s", "stop_s"], source=f"{name}.log"), name)
    return values


def check_reached(values, name):
    """A transient must reach its stop time."""
    if values["reached_s"] < values["stop_s"] * (1 - 1e-6):
        raise SimulationError(f"{name}: the transient stopped at {values['reached_s']:.6g} s "
                              f"of {values['stop_s']:.6g} s")


def spectrum(path):
    """Frequency and value columns of a wrdata file of one noise spectrum."""
    frequencies, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError(f"{path}:{number}: expected frequency and value, got {line.strip()!r}")
        try:
            frequency, value = float(words[0]), float(words[1])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(value)) or value < 0:
            raise SimulationError(f"{path}:{number}: not a finite noise density: {line.strip()!r}")
        if frequencies and frequency <= frequencies[-1]:
            raise SimulationError(f"{path}:{number}: frequency does not rise")
        frequencies.append(frequency)
        values.append(value)
    if len(frequencies) < 2:
        raise SimulationError(f"{path}: fewer than two points")
    return frequencies, values
