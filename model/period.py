import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
BETA_DIVIDER = 56     # V_beta = VDD/56, 1 + 55 units
VR_DIVIDER = 3        # V_R = VDD/3, 1 + 2 units


class ModelError(ValueError):
    pass


@dataclass
class Half:
    """What the block runs give for one half period: C1 charging in p1 or C2 in p2."""
    tap_early: float          # V, held beta tap 20 us into the phase
    tap_mean: float           # V, held beta tap over the phase
    sense: float              # V, top of the resistor over the half period
    iref: float               # A, pass device and mirror diode over the half period
    ichg: float               # A, charging output into a fixed voltage
    vr_early: float           # V, V_R tap 20 us into the phase
    vr_cross: float           # V, V_R tap when the ramp crosses it
    node_capacitance: float   # F, timing node with its parasitics, charged from the step to the crossing
    step_charge: float        # C, on the timing capacitor at the start of the phase, less the gap's and the charging node's
    comparator: float         # s, from the crossing to the comparator's output
    latch: float              # s, from the comparator's output to the fall of the phase
    gap_before: float         # s, gap that ends at the rise of this phase
    gap_after: float          # s, gap that follows the fall of this phase


@dataclass
class Corner:
    vdd: float
    temp: float               # C
    resistance: float         # ohm, rppd chain at the corner's temperature
    resistance_27: float      # ohm, the same at 27 C
    capacitance: float        # F, timing MIM capacitor at the corner's temperature
    capacitance_27: float     # F, the same at 27 C
    charging_node: float      # F, charging node between the mirror and the steering switches
    leakage: float            # A, lost by the timing node to its off switches and junctions
    trip: float               # V, inp minus inn at the output on a ramp 100 times slower than in the timer


# REFERENCE CURRENT

def beta_fraction(vdd, tap):
    """Held beta tap against VDD/56: switch charge and tap parasitics."""
    return tap * BETA_DIVIDER / vdd


def beta_droop(tap_early, tap_mean):
    return tap_mean / tap_early


def amplifier_offset(tap_mean, sense):
    """Residual offset of the auto-zeroed amplifier, with the switch steps on sense."""
    return sense / tap_mean


def sense_charge(sense, resistance, iref):
    """Current of the pass device against the resistor's own, from the charge that switches
    and dummies move on sense."""
    return iref * resistance / sense


def mirror_ratio(iref, ichg):
    return ichg / iref


def leakage_share(ichg, leakage):
    return (ichg - leakage) / ichg


def charging_current(half, leakage):
    return half.ichg - leakage


# THRESHOLD AND TIMING NODE

def vr_fraction(vdd, vr):
    """V_R tap against VDD/3: switch charge, the comparators' gates and the top-plate parasitic."""
    return vr * VR_DIVIDER / vdd


def vr_droop(vr_early, vr_cross):
    return vr_cross / vr_early


def parasitic_share(node_capacitance, capacitance):
    return node_capacitance / capacitance


def resistor_drift(resistance, resistance_27):
    return resistance / resistance_27


def capacitor_drift(capacitance, capacitance_27):
    return capacitance / capacitance_27


def ideal_half_period(resistance, capacitance):
    """(56/3) R C, the half period of the design equation."""
    return BETA_DIVIDER / VR_DIVIDER * resistance * capacitance


def charge_time(node_capacitance, threshold, current):
    return node_capacitance * threshold / current


def end_voltage(half, current):
    """Ramp voltage when the phase falls, which the charging node carries into the next phase."""
    return half.vr_cross + current / half.node_capacitance * (half.comparator + half.latch)


# TERMS

# Each factor multiplies the charge time C V_R / I; a positive exponent lengthens the period
# as the factor grows.
FACTORS = [
    ("resistor_drift", +1), ("capacitor_drift", +1), ("parasitics", +1),
    ("vr_fraction", +1), ("vr_droop", +1),
    ("beta_fraction", -1), ("beta_droop", -1), ("offset", -1), ("sense_charge", -1),
    ("mirror", -1), ("leakage", -1),
]
DELAYS = ["advance", "lag", "latch", "gap", "charging_node", "switch_charge"]
TERMS = [name for name, _ in FACTORS] + DELAYS


def factors(corner, half):
    return {
        "resistor_drift": resistor_drift(corner.resistance, corner.resistance_27),
        "capacitor_drift": capacitor_drift(corner.capacitance, corner.capacitance_27),
        "parasitics": parasitic_share(half.node_capacitance, corner.capacitance),
        "vr_fraction": vr_fraction(corner.vdd, half.vr_early),
        "vr_droop": vr_droop(half.vr_early, half.vr_cross),
        "beta_fraction": beta_fraction(corner.vdd, half.tap_early),
        "beta_droop": beta_droop(half.tap_early, half.tap_mean),
        "offset": amplifier_offset(half.tap_mean, half.sense),
        "sense_charge": sense_charge(half.sense, corner.resistance, half.iref),
        "mirror": mirror_ratio(half.iref, half.ichg),
        "leakage": leakage_share(half.ichg, corner.leakage),
    }


def delays(corner, half, previous):
    """Additive parts of one half period in seconds. previous is the half before it, whose end
    voltage the charging node carries over."""
    current = charging_current(half, corner.leakage)
    advance = corner.trip * half.node_capacitance / current
    carried = corner.charging_node * end_voltage(previous, charging_current(previous, corner.leakage))
    return {
        "advance": advance,
        "lag": half.comparator - advance,
        "latch": half.latch,
        "gap": half.gap_after - half.gap_before,
        "charging_node": -carried / current,
        "switch_charge": -half.step_charge / current,
    }


def half_period(corner, half, previous):
    """C V_R / I of the half, with the phase's own start and end."""
    current = charging_current(half, corner.leakage)
    return charge_time(half.node_capacitance, half.vr_cross, current) + sum(delays(corner, half, previous).values())


POSITIVE_HALF = ["tap_early", "tap_mean", "sense", "iref", "ichg", "vr_early", "vr_cross", "node_capacitance"]
POSITIVE_CORNER = ["vdd", "resistance", "resistance_27", "capacitance", "capacitance_27"]


def check(corner, halves):
    """Every block figure that the model divides by must be a positive number."""
    for name in POSITIVE_CORNER:
        value = getattr(corner, name)
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"{name} is {value}, not positive")
    for index, half in enumerate(halves, 1):
        for name in POSITIVE_HALF:
            value = getattr(half, name)
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"{name} of half {index} is {value}, not positive")
        if not charging_current(half, corner.leakage) > 0:
            raise ModelError(f"leakage of {corner.leakage} A leaves no charging current")


def model(corner, first, second):
    """Half periods, frequency and each term's share of the period, in percent of the ideal
    period (56/3) R C at 27 C of the corner's own resistor and capacitor, twice."""
    check(corner, (first, second))
    halves = [(first, second), (second, first)]
    base = ideal_half_period(corner.resistance_27, corner.capacitance_27)
    shares = dict.fromkeys(TERMS, 0.0)
    lengths = []
    for half, previous in halves:
        parts = factors(corner, half)
        product = math.prod(value ** sign for (name, sign), value in zip(FACTORS, parts.values()))
        charge = charge_time(half.node_capacitance, half.vr_cross, charging_current(half, corner.leakage))
        if not math.isclose(charge, base * product, rel_tol=1e-9):
            raise ModelError(f"the factors give {base * product:.6g} s against a charge time of {charge:.6g} s")
        # The product's excess over the base is shared among the factors by their logarithms,
        # so the shares add up exactly.
        logarithm = math.log(product)
        for (name, sign), value in zip(FACTORS, parts.values()):
            if logarithm:
                shares[name] += (charge - base) * sign * math.log(value) / logarithm
        extra = delays(corner, half, previous)
        for name, value in extra.items():
            shares[name] += value
        lengths.append(charge + sum(extra.values()))
    period = sum(lengths)
    return {
        "half_p1": lengths[0],
        "half_p2": lengths[1],
        "period": period,
        "freq": 1 / period,
        "ideal_period": 2 * base,
        "shares_pct": {name: 100 * value / (2 * base) for name, value in shares.items()},
    }


def agreement_pct(model_freq, timer_freq):
    """Distance of the model's frequency from the transistors', in percent, as a magnitude."""
    if not (model_freq > 0 and timer_freq > 0):
        raise ModelError(f"frequencies must be positive, got {model_freq} and {timer_freq}")
    return abs(model_freq / timer_freq - 1) * 100


# JITTER

def sampled_noise(capacitance, temp):
    """rms voltage that a reset freezes on a capacitor, kT/C."""
    return math.sqrt(BOLTZMANN * (temp + 273.15) / capacitance)


def _integrate(frequencies, values):
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise ModelError("a spectrum needs two or more points")
    total = 0.0
    for index in range(len(frequencies) - 1):
        width = frequencies[index + 1] - frequencies[index]
        if width <= 0:
            raise ModelError("spectrum frequencies must rise")
        total += width * (values[index] + values[index + 1]) / 2
    return total


def window_weight(frequency, window):
    """Power gain of an average over window seconds, sinc squared."""
    x = math.pi * frequency * window
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def averaged_noise(frequencies, density, window, points=20):
    """rms of the mean over window seconds of a noise with the given one-sided density (per
    root hertz). Each interval of the spectrum is split so that the window's ripple is followed."""
    fine_frequencies, fine_values = [], []
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        for step in range(points):
            frequency = low + (high - low) * step / points
            share = step / points
            value = (density[index] * (1 - share) + density[index + 1] * share) ** 2
            fine_frequencies.append(frequency)
            fine_values.append(value * window_weight(frequency, window))
    fine_frequencies.append(frequencies[-1])
    fine_values.append(density[-1] ** 2 * window_weight(frequencies[-1], window))
    return math.sqrt(_integrate(fine_frequencies, fine_values))


def decision_noise(frequencies, density, gain):
    """Noise at the comparator's first-stage output over its whole band, referred to its input
    by the gain at the lowest frequency."""
    if not gain > 0:
        raise ModelError(f"comparator gain must be positive, got {gain}")
    return math.sqrt(_integrate(frequencies, [value ** 2 for value in density])) / gain


def period_jitter(charge_times, currents, slopes, relative, current_noise, period, comparator_noise):
    """rms jitter of the period and its terms, in seconds.

    relative: {term: (first half, second half)} relative rms errors frozen for a half period;
    current_noise: rms of the charging current averaged over the period, in amperes;
    comparator_noise: rms decision noise at each trip, in volts."""
    terms = {}
    for name, (first, second) in relative.items():
        terms[name] = math.hypot(charge_times[0] * first, charge_times[1] * second)
    terms["current"] = period * current_noise / (sum(currents) / 2)
    terms["comparator"] = math.hypot(comparator_noise / slopes[0], comparator_noise / slopes[1])
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total, terms
