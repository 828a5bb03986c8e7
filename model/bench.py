import argparse
import os
import sys
import time
from pathlib import Path

import decks
import netlist
import period
import spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "wakeup_timer.spice"
HALVES = ("p1", "p2")

# The block runs are clocked at this multiple of (56/3) R C. It must lie within a few percent
# of the timer's half period, and the model checks that it did.
CLOCK_SHARE = 1.05
CLOCK_TOLERANCE = 0.05
REFERENCE_PERIODS = 4
TRIP_SLOWDOWN = 100          # slope of the trip run against the timer's ramp
TRIP_BELOW = 0.045           # V, start of that ramp under V_R
NOISE_MARGIN = 0.005         # V, comparator noise point under the slow trip
NOISE_SENSE_TOLERANCE = 0.05
TIMER_SETTLE = 5.6e-3
TIMER_STOP = 8.1e-3


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def top_level(path=TOP):
    """The wakeup_timer subcircuit alone, without the includes of its blocks."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt wakeup_timer"):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return "\n".join(lines) + "\n"
    raise BenchError(f"no wakeup_timer subcircuit in {path}")


class Circuit:
    """What the model reads from the netlist that signoff simulates."""

    def __init__(self, text):
        cells = netlist.parse(text)
        self.amplifier = netlist.flatten(cells, "resistance_amplifier")
        self.threshold = netlist.flatten(cells, "threshold")
        self.caps = netlist.flatten(cells, "timing_caps")
        self.chain = netlist.resistor_chain(self.amplifier, "sense", "vss")
        timing = netlist.first_device(self.caps, netlist.KIT_CAPACITOR, ["vc1", "vss"])
        self.timing_size = (netlist.number(timing.params["w"]), netlist.number(timing.params["l"]))
        self.sizes = sorted(set(netlist.capacitor_sizes(self.amplifier) + netlist.capacitor_sizes(self.threshold)
                                + netlist.capacitor_sizes(self.caps)))

    def held(self, units):
        """Extracted capacitance of every held node, in farads."""
        result = {}
        for node in ("tap_a", "tap_b", "hold", "hold_ref", "store", "store_ref"):
            result[f"beta_{node}" if node.startswith("tap") else node] = \
                netlist.node_capacitance(self.amplifier, node, units)[0]
        for node in ("tap_a", "tap_b"):
            result[f"vr_{node}"] = netlist.node_capacitance(self.threshold, node, units)[0]
        return result


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}

    def run(self, name, deck, wanted):
        before = os.times()
        try:
            return spice.run(self.folder, name, deck, wanted)
        finally:
            after = os.times()
            self.cpu[name] = (after.children_user - before.children_user) + (after.children_system - before.children_system)


def block_runs(env, circuit, runs):
    header, cells = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    figures = {}

    # DEVICES
    share = vdd / period.BETA_DIVIDER / len(circuit.chain)
    segments = [(device.params, share) for device in circuit.chain]
    wanted = ([f"segment{index}{suffix}_ohm" for suffix in ("", "_27") for index in range(len(segments))]
              + [f"capacitor{index}{suffix}_f" for suffix in ("", "_27") for index in range(len(circuit.sizes))])
    values = runs.run("devices", decks.devices(header, segments, circuit.sizes), wanted)
    resistance = sum(values[f"segment{index}_ohm"] for index in range(len(segments)))
    resistance_27 = sum(values[f"segment{index}_27_ohm"] for index in range(len(segments)))
    units = {size: values[f"capacitor{index}_f"] for index, size in enumerate(circuit.sizes)}
    units_27 = {size: values[f"capacitor{index}_27_f"] for index, size in enumerate(circuit.sizes)}
    figures["devices"] = dict(resistance=resistance, resistance_27=resistance_27,
                              capacitance=units[circuit.timing_size], capacitance_27=units_27[circuit.timing_size],
                              held=circuit.held(units))

    # REFERENCE CURRENT
    clock = CLOCK_SHARE * period.ideal_half_period(resistance, figures["devices"]["capacitance"])
    guess = 0.423 - 0.47 * (vdd - 1.8)
    edges = ["latch_p1_s", "latch_p2_s", "gap_21_s", "gap_12_s", "gap_21_next_s"]
    wanted = ["reached_s", "half_p1_s", "half_p2_s"] + edges
    for phase in HALVES:
        wanted += [f"iref_{phase}_a", f"ichg_{phase}_a", f"sense_{phase}_v"]
        wanted += [f"tap_{phase}_{point}_v" for point in ("early", "late", "mean")]
        wanted += [f"node_{name}_{phase}_v" for name in decks.REFERENCE_NODES]
    reference = runs.run("reference", decks.reference(header, cells, clock, REFERENCE_PERIODS, guess), wanted)
    figures["reference"] = reference
    figures["clock_half"] = clock
    iref = (reference["iref_p1_a"] + reference["iref_p2_a"]) / 2
    ratio = (reference["ichg_p1_a"] + reference["ichg_p2_a"]) / (reference["iref_p1_a"] + reference["iref_p2_a"])

    # RELAXATION CORE
    wanted = ["reached_s", "vr_nominal"] + [f"{phase}_{name}" for phase in HALVES for name in decks.CORE_FIGURES]
    stop = 5.5 * clock + 0.2e-3
    core = runs.run("core", decks.core(header, cells, iref, stop), wanted)
    figures["core"] = core
    figures["core_current"] = iref * ratio

    # LEAKAGE AT MID-RAMP
    threshold = (core["p1_vr_cross_v"] + core["p2_vr_cross_v"]) / 2
    figures["leakage"] = runs.run("leakage", decks.leakage(header, cells, threshold / 2), ["leak_a"])["leak_a"]

    # COMPARATOR TRIP ON A SLOW RAMP
    slope = threshold / (core["p1_ramp_s"] + core["p2_ramp_s"]) * 2
    duration = (TRIP_BELOW + 5e-3) / (slope / TRIP_SLOWDOWN)
    values = runs.run("trip", decks.trip(header, cells, iref, threshold, TRIP_BELOW, [duration]),
                      ["reached_s", "trip0_v", "early0_v"])
    if values["early0_v"] > vdd / 2:
        raise BenchError("the comparator tripped before the slow ramp began")
    figures["trip"] = values["trip0_v"]

    # NOISE
    folder = runs.folder
    for phase in HALVES:
        nodes = {name: reference[f"node_{name}_{phase}_v"] for name in decks.REFERENCE_NODES}
        deck = decks.reference_noise(header, cells, phase, iref, nodes, f"noise_{phase}.txt")
        figures[f"noise_{phase}"] = runs.run(f"noise_{phase}", deck, ["sense_v", "held_gain"])
        clocked = reference[f"sense_{phase}_v"]
        if abs(figures[f"noise_{phase}"]["sense_v"] / clocked - 1) > NOISE_SENSE_TOLERANCE:
            raise BenchError(f"the operating point of noise_{phase} puts sense at "
                             f"{figures[f'noise_{phase}']['sense_v'] * 1e3:.2f} mV, not near {clocked * 1e3:.2f} mV")
        figures[f"noise_{phase}"]["spectrum"] = spice.spectrum(folder / f"noise_{phase}.txt")
    level = threshold + figures["trip"] - NOISE_MARGIN
    deck = decks.comparator_noise(header, cells, iref, threshold, level, "noise_comparator.txt")
    figures["noise_comparator"] = runs.run("noise_comparator", deck, ["out_v", "gain_v"])
    if figures["noise_comparator"]["out_v"] > vdd / 2:
        raise BenchError("the comparator's noise point lies past its trip")
    figures["noise_comparator"]["spectrum"] = spice.spectrum(folder / "noise_comparator.txt")
    return figures


def build(env, figures):
    """The corner and both halves in the model's terms."""
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    devices, reference, core = figures["devices"], figures["reference"], figures["core"]
    leakage = figures["leakage"]
    core_current = figures["core_current"] - leakage
    charging_node = sum(figures["core_current"] / core[f"{phase}_gap_slope"] for phase in HALVES) / 2
    corner = period.Corner(vdd=vdd, temp=temp, resistance=devices["resistance"],
                           resistance_27=devices["resistance_27"], capacitance=devices["capacitance"],
                           capacitance_27=devices["capacitance_27"], charging_node=charging_node,
                           leakage=leakage, trip=figures["trip"])
    halves = []
    for phase, other in (("p1", "p2"), ("p2", "p1")):
        swing = core[f"{phase}_vr_cross_v"] - core[f"{phase}_step_v"]
        node = core_current * core[f"{phase}_ramp_s"] / swing
        step = (node * core[f"{phase}_step_v"] - figures["core_current"] * core[f"{phase}_gap_s"]
                - charging_node * core[f"{phase}_end_before_v"])
        halves.append(period.Half(
            tap_early=reference[f"tap_{phase}_early_v"], tap_mean=reference[f"tap_{phase}_mean_v"],
            sense=reference[f"sense_{phase}_v"], iref=reference[f"iref_{phase}_a"], ichg=reference[f"ichg_{phase}_a"],
            vr_early=core[f"{phase}_vr_early_v"], vr_cross=core[f"{phase}_vr_cross_v"], node_capacitance=node,
            step_charge=step, comparator=core[f"{phase}_comparator_s"], latch=core[f"{phase}_latch_s"],
            gap_before=core[f"{phase}_gap_s"], gap_after=core[f"{other}_gap_s"]))
    return corner, halves


def jitter(corner, halves, result, figures):
    held = figures["devices"]["held"]
    temp = corner.temp
    currents = [period.charging_current(half, corner.leakage) for half in halves]
    charges = [period.charge_time(half.node_capacitance, half.vr_cross, current) for half, current in zip(halves, currents)]
    slopes = [current / half.node_capacitance for half, current in zip(halves, currents)]
    kt = period.sampled_noise

    # Sampled on each reset: the beta and V_R copies and the timing capacitor, for their own half.
    # The nulling store is sampled at the end of p1 and acts in p2 and, through the hold, in the
    # next p1, which also carries the hold's own sample.
    hold = abs(figures["noise_p1"]["held_gain"]) * (kt(held["hold"], temp) ** 2 + kt(held["hold_ref"], temp) ** 2) ** 0.5
    store = abs(figures["noise_p2"]["held_gain"]) * (kt(held["store"], temp) ** 2 + kt(held["store_ref"], temp) ** 2) ** 0.5
    relative = {
        "beta": (kt(held["beta_tap_a"], temp) / halves[0].tap_mean, kt(held["beta_tap_b"], temp) / halves[1].tap_mean),
        "nulling": ((hold ** 2 + store ** 2) ** 0.5 / halves[0].sense, store / halves[1].sense),
        "threshold": (kt(held["vr_tap_a"], temp) / halves[0].vr_cross, kt(held["vr_tap_b"], temp) / halves[1].vr_cross),
        "timing_reset": tuple(kt(half.node_capacitance, temp) / half.vr_cross for half in halves),
    }

    # Continuous noise of the charging current, the mean of both phases' spectra, over one period
    frequencies, first = figures["noise_p1"]["spectrum"]
    other, second = figures["noise_p2"]["spectrum"]
    if other != frequencies:
        raise BenchError("the two noise runs have different frequency points")
    # The noise runs read the current as a voltage on a noiseless 1 Mohm.
    density = [((a ** 2 + b ** 2) / 2) ** 0.5 / 1e6 for a, b in zip(first, second)]
    current_noise = period.averaged_noise(frequencies, density, result["period"])

    frequencies, density = figures["noise_comparator"]["spectrum"]
    comparator_noise = period.decision_noise(frequencies, density, figures["noise_comparator"]["gain_v"])
    return period.period_jitter(charges, currents, slopes, relative, current_noise, result["period"], comparator_noise)


def timer_run(env, runs):
    deck = decks.timer(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], top_level(), TIMER_SETTLE, TIMER_STOP)
    return runs.run("timer", deck, ["reached_s", "timer_freq_khz", "timer_half_p1_us", "timer_half_p2_us"])


def report(corner, halves, result, jitter_total, jitter_terms, figures, timer):
    lines = []

    def put(name, value, digits=6):
        lines.append(f"{name} = {value:.{digits}g}")

    put("freq_khz", result["freq"] * 1e-3)
    put("half_p1_us", result["half_p1"] * 1e6)
    put("half_p2_us", result["half_p2"] * 1e6)
    put("ideal_freq_khz", 1e-3 / result["ideal_period"])
    if timer:
        put("timer_freq_khz", timer["timer_freq_khz"])
        put("timer_half_p1_us", timer["timer_half_p1_us"])
        put("timer_half_p2_us", timer["timer_half_p2_us"])
        put("freq_error_pct", period.agreement_pct(result["freq"] * 1e-3, timer["timer_freq_khz"]), 4)
    for name, value in result["shares_pct"].items():
        put(f"term_{name}_pct", value, 4)

    # BLOCK FIGURES
    put("resistor_mohm", corner.resistance * 1e-6)
    put("capacitor_pf", corner.capacitance * 1e12)
    put("node_capacitance_pf", sum(half.node_capacitance for half in halves) / 2 * 1e12)
    put("charging_node_ff", corner.charging_node * 1e15)
    put("ichg_na", sum(half.ichg for half in halves) / 2 * 1e9)
    put("leakage_pa", corner.leakage * 1e12)
    put("comparator_us", sum(half.comparator for half in halves) / 2 * 1e6)
    put("comparator_trip_mv", corner.trip * 1e3)
    put("latch_ns", sum(half.latch for half in halves) / 2 * 1e9)

    # JITTER ESTIMATE
    put("jitter_period_us", jitter_total * 1e6)
    put("jitter_period_ppm", jitter_total / result["period"] * 1e6)
    for name, value in jitter_terms.items():
        put(f"jitter_{name}_ppm", value / result["period"] * 1e6)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Block runs of one corner, the period model on their figures and the whole timer beside them.")
    parser.add_argument("--no-timer", action="store_true", help="block runs and the model only")
    args = parser.parse_args()
    started = time.time()
    try:
        env = environment()
        with_timer = not args.no_timer and os.environ.get("SIGNOFF_TIMER", "1") not in ("0", "0.0")
        runs = Runs(env["SIGNOFF_DIR"])
        circuit = Circuit(Path(env["SIGNOFF_NETLIST"]).read_text())
        figures = block_runs(env, circuit, runs)
        corner, halves = build(env, figures)
        result = period.model(corner, *halves)
        if abs(result["half_p1"] + result["half_p2"] - 2 * figures["clock_half"]) > 2 * CLOCK_TOLERANCE * figures["clock_half"]:
            raise BenchError(f"the reference run was clocked at {figures['clock_half'] * 1e6:.1f} us, "
                             f"too far from the model's half period")
        jitter_total, jitter_terms = jitter(corner, halves, result, figures)
        timer = timer_run(env, runs) if with_timer else None
    except (BenchError, spice.SimulationError, netlist.NetlistError, period.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in report(corner, halves, result, jitter_total, jitter_terms, figures, timer):
        print(line)
    cpu = sum(runs.cpu.values())
    print(f"model: simulations took {cpu:.0f} s of CPU ("
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in runs.cpu.items())
          + f"), {time.time() - started:.0f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
