"""Loop gain of the reference: opens the loops of a copy of the netlist at two device gates, runs
benches/loop.sp on it and prints the phase margins."""

import cmath
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import netlist  # noqa: E402
import spice  # noqa: E402

DECK = ROOT / "benches" / "loop.sp"
CELL = "resistance_amplifier"

# Each loop is opened between a gate and the net that drives it: (driven net, a channel node of
# the devices whose gates are moved, the new port). Every loop of the reference passes the pass
# device's gate; the store input closes the nulling amplifier's own auto-zero loop.
BREAKS = (("pass_gate", "iref", "pass_in"), ("store", "null_out", "store_in"))
RESPONSES = {"p1": "loop_p1.txt", "p2": "loop_p2.txt", "null": "loop_null.txt"}

# Below a quarter of the 4 nA design current the operating point is the dead state of the loop,
# whose margins mean nothing.
LEAST_PASS_CURRENT_NA = 1.0


class LoopError(Exception):
    pass


def _name(flat):
    return flat.replace(".", "_")


def open_loops(text, cell=CELL, breaks=BREAKS):
    """The netlist with cell flattened and each break's gates moved to a port of their own, added at
    the end of the port list in the order of breaks. Other subcircuits are kept as they are."""
    cells = netlist.parse(text)
    try:
        devices = netlist.flatten(cells, cell)
    except netlist.NetlistError as error:
        raise LoopError(str(error)) from None
    ports = cells[cell][0]
    nets = {node for device in devices for node in device.nodes}
    for _, _, port in breaks:
        if port in nets or port in ports:
            raise LoopError(f"{port} is already a net of {cell}")

    lines = []
    moved = {port: 0 for _, _, port in breaks}
    for device in devices:
        name, nodes = _name(device.name), [_name(node) for node in device.nodes]
        if device.model in ("c", "r"):
            letter = device.model
            lines.append(f"{name if name.startswith(letter) else letter + name} {nodes[0]} {nodes[1]} {device.params['value']}")
            continue
        if not device.name.split(".")[-1].startswith("x"):
            raise LoopError(f"{device.name}: only subcircuit devices, resistors and capacitors can be copied")
        if device.model.endswith(("nmos", "pmos")) and len(nodes) == 4:
            for gate, channel, port in breaks:
                if nodes[1] == gate and channel in (nodes[0], nodes[2]):
                    nodes[1] = port
                    moved[port] += 1
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{name} {' '.join(nodes)} {device.model} {params}".rstrip())
    for gate, channel, port in breaks:
        if not moved[port]:
            raise LoopError(f"no MOS in {cell} has its gate on {gate} and its channel on {channel}")

    header = f".subckt {cell} {' '.join(ports + [port for _, _, port in breaks])}"
    flat = "\n".join([header] + lines + [f".ends {cell}"])
    others = [_subcircuit(text, name) for name in cells if name != cell]
    return "\n\n".join([flat] + others) + "\n"


def _subcircuit(text, name):
    """The lines of one subcircuit as written, from .subckt to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return "\n".join(lines)
    raise LoopError(f"no subcircuit {name} in the netlist")


def read_response(path):
    """Frequencies and complex loop gains of a wrdata file of one complex vector."""
    frequencies, gains = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise LoopError(f"{path}:{number}: expected frequency, real and imaginary part, got {line.strip()!r}")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise LoopError(f"{path}:{number}: not finite: {line.strip()!r}")
        if frequencies and frequency <= frequencies[-1]:
            raise LoopError(f"{path}:{number}: frequency does not rise")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise LoopError(f"{path}: fewer than two points")
    return frequencies, gains


def margin(phase_deg):
    """Phase margin of a loop gain whose phase at crossover is phase_deg, in (-180, 180]."""
    value = (180.0 + phase_deg) % 360.0
    return value - 360.0 if value > 180.0 else value


def crossover(frequencies, gains):
    """Frequency of the first fall of |T| through 1 and the phase margin there, interpolated on a
    log scale between the two points around it."""
    if abs(gains[0]) < 1:
        raise LoopError(f"the loop gain is below 1 at the first frequency, {frequencies[0]:g} Hz")
    for index in range(1, len(gains)):
        before, after = gains[index - 1], gains[index]
        if abs(before) >= 1 > abs(after):
            share = math.log(abs(before)) / (math.log(abs(before)) - math.log(abs(after)))
            low, high = frequencies[index - 1], frequencies[index]
            frequency = low * (high / low) ** share
            turn = cmath.phase(after / before)
            phase = math.degrees(cmath.phase(before) + share * turn)
            return frequency, margin(phase)
    raise LoopError("the loop gain never falls through 1")


def worst(margins):
    """The name and value of the smallest margin."""
    if not margins:
        raise LoopError("no margin to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]


def run(folder, header, cells):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells_open.spice").write_text(open_loops(Path(cells).read_text()))
    title, _, body = DECK.read_text().partition("\n")
    deck = f'{title}\n.include "{header}"\n.include "cells_open.spice"\n{body}'
    try:
        printed = spice.run(folder, "loop", deck, ["pass_current_na"])
    except spice.SimulationError as error:
        raise LoopError(str(error)) from None
    if printed["pass_current_na"] < LEAST_PASS_CURRENT_NA:
        raise LoopError(f"the pass device carries {printed['pass_current_na']:.3g} nA at the operating point, "
                        "the dead state of the loop")
    results = {name: crossover(*read_response(folder / file)) for name, file in RESPONSES.items()}
    return printed["pass_current_na"], results


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"loop_bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        current, results = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        _, lowest = worst({name: value[1] for name, value in results.items()})
    except (OSError, netlist.NetlistError, LoopError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {lowest:.2f}")
    for name, (frequency, value) in results.items():
        print(f"phase_margin_{name}_deg = {value:.2f}")
        print(f"ugf_{name}_khz = {frequency / 1e3:.4f}")
    print(f"pass_current_na = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
