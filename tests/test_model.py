import math
import re
import sys
import unittest
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import decks  # noqa: E402
import netlist  # noqa: E402
import period  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
RESISTANCE = 8e6
BETA = VDD / 56
CURRENT = BETA / RESISTANCE          # 4.017857 nA


def corner(**changes):
    base = period.Corner(vdd=VDD, temp=27, resistance=RESISTANCE, resistance_27=RESISTANCE,
                         capacitance=3.2e-12, capacitance_27=3.2e-12, charging_node=30e-15,
                         leakage=0.0, trip=-0.024)
    return replace(base, **changes)


def half(**changes):
    base = period.Half(tap_early=BETA, tap_mean=BETA, sense=BETA, iref=CURRENT, ichg=CURRENT,
                       vr_early=0.6, vr_cross=0.6, node_capacitance=3.3e-12, step_charge=0.0,
                       comparator=5e-6, latch=0.0, gap_before=2e-6, gap_after=2e-6)
    return replace(base, **changes)


class HalfPeriod(unittest.TestCase):
    def test_known_answer(self):
        # By hand: C V_R / I = 3.3 pF * 0.6 V / 4.017857 nA = 492.800 us. The ramp ends 5 us after
        # the crossing at 0.6 V + 5 us * I / C = 0.606088 V, and 30 fF at that voltage carries
        # 4.5255 us of charge into the next phase. 492.800 - 4.5255 + 5 = 493.2745 us.
        result = period.model(corner(), half(), half())
        self.assertAlmostEqual(result["half_p1"], 493.2745e-6, delta=0.001e-6)
        self.assertAlmostEqual(result["freq"], 1 / (2 * 493.2745e-6), delta=0.01)

    def test_ideal_half_period(self):
        self.assertAlmostEqual(period.ideal_half_period(8e6, 3.2e-12), 477.8667e-6, delta=0.001e-6)

    def test_leakage_lengthens_the_period(self):
        plain = period.model(corner(), half(), half())["half_p1"]
        leaky = period.model(corner(leakage=4e-12), half(), half())["half_p1"]
        # 4 pA is 0.1 % of the current: 0.4916 us more on the 492.8 us charge time, less 0.0045 us
        # because the carried-over charge now stands for more time.
        self.assertAlmostEqual(leaky - plain, 0.4871e-6, delta=0.001e-6)

    def test_higher_tap_shortens_the_period(self):
        result = period.model(corner(), half(tap_early=BETA * 1.01, tap_mean=BETA * 1.01, sense=BETA * 1.01,
                                             iref=CURRENT * 1.01, ichg=CURRENT * 1.01), half())
        self.assertLess(result["shares_pct"]["beta_fraction"], 0)
        # Both the charge time and the carried-over charge scale with 1/I.
        self.assertAlmostEqual(result["half_p1"], period.model(corner(), half(), half())["half_p1"]
                               - (492.8e-6 - 4.5255e-6) * (1 - 1 / 1.01), delta=0.001e-6)

    def test_comparator_advance_and_lag_add_up_to_its_delay(self):
        result = period.model(corner(), half(), half())
        shares = result["shares_pct"]
        self.assertAlmostEqual(shares["advance"] + shares["lag"], 100 * 2 * 5e-6 / result["ideal_period"], places=9)
        # A trip ahead of the crossing is an advance: negative.
        self.assertLess(shares["advance"], 0)

    def test_shares_add_up_to_the_period(self):
        result = period.model(corner(resistance=8.1e6, capacitance=3.1e-12, leakage=1e-12),
                              half(vr_cross=0.601, tap_mean=BETA * 0.999, ichg=CURRENT * 1.002, latch=20e-9),
                              half(vr_early=0.599, sense=BETA * 1.001, gap_after=2.5e-6, step_charge=1e-15))
        total = sum(result["shares_pct"].values())
        self.assertAlmostEqual(total, 100 * (result["period"] / result["ideal_period"] - 1), places=9)

    def test_each_half_carries_the_other_halfs_end(self):
        # A higher threshold in p1 raises the charge that p1 leaves on the charging node, which
        # shortens p2. Swapping the halves swaps the result.
        high, plain = half(vr_cross=0.62, vr_early=0.62), half()
        forward = period.model(corner(), high, plain)
        backward = period.model(corner(), plain, high)
        self.assertAlmostEqual(forward["half_p1"], backward["half_p2"], places=15)
        self.assertAlmostEqual(forward["half_p2"], backward["half_p1"], places=15)
        carried = 30e-15 * (0.62 + CURRENT / 3.3e-12 * 5e-6) / CURRENT
        expected = 3.3e-12 * 0.6 / CURRENT - carried + 5e-6
        self.assertAlmostEqual(forward["half_p2"], expected, delta=1e-12)

    def test_nonpositive_factor_fails(self):
        with self.assertRaises(period.ModelError):
            period.model(corner(), half(tap_early=0.0), half())


class Agreement(unittest.TestCase):
    def test_magnitude_in_both_directions(self):
        self.assertAlmostEqual(period.agreement_pct(1.02, 1.0), 2.0, places=9)
        self.assertAlmostEqual(period.agreement_pct(0.98, 1.0), 2.0, places=9)
        self.assertAlmostEqual(period.agreement_pct(1.0, 0.5), 100.0, places=9)

    def test_missing_frequency_fails(self):
        with self.assertRaises(period.ModelError):
            period.agreement_pct(1.0, 0.0)
        with self.assertRaises(period.ModelError):
            period.agreement_pct(float("nan"), 1.0)


class Jitter(unittest.TestCase):
    def test_kt_over_c(self):
        # kT/C at 300.15 K on 1 pF is 64.37 uV rms.
        self.assertAlmostEqual(period.sampled_noise(1e-12, 27), 64.37e-6, delta=0.01e-6)
        self.assertAlmostEqual(period.sampled_noise(4e-12, 27), 32.19e-6, delta=0.01e-6)

    def test_white_noise_over_a_window(self):
        # The mean of white noise of one-sided density S over T has variance S^2 / (2 T).
        frequencies = [10 ** (exponent / 10) for exponent in range(0, 61)]
        density = [1e-12] * len(frequencies)
        value = period.averaged_noise(frequencies, density, 1e-3)
        self.assertAlmostEqual(value, 1e-12 * math.sqrt(1 / 2e-3), delta=0.02 * 1e-12 * math.sqrt(1 / 2e-3))
        # Four times the window halves the rms.
        longer = period.averaged_noise(frequencies, density, 4e-3)
        self.assertAlmostEqual(value / longer, 2.0, delta=0.05)

    def test_decision_noise(self):
        # 1 uV/rtHz flat over 10 kHz at the first stage, gain 2: 50 uV rms at the input.
        self.assertAlmostEqual(period.decision_noise([0.0, 1e4], [1e-6, 1e-6], 2.0), 50e-6, delta=1e-12)
        with self.assertRaises(period.ModelError):
            period.decision_noise([0.0, 1e4], [1e-6, 1e-6], 0.0)

    def test_period_jitter_terms(self):
        total, terms = period.period_jitter(
            charge_times=[400e-6, 600e-6], currents=[4e-9, 4e-9], slopes=[1e3, 2e3],
            relative={"beta": (1e-3, 0.0)}, current_noise=4e-12, period=1e-3, comparator_noise=1e-3)
        self.assertAlmostEqual(terms["beta"], 0.4e-6, delta=1e-15)
        self.assertAlmostEqual(terms["current"], 1e-6, delta=1e-15)
        self.assertAlmostEqual(terms["comparator"], math.hypot(1e-6, 0.5e-6), delta=1e-15)
        self.assertAlmostEqual(total, math.sqrt(0.16e-12 + 1e-12 + 1.25e-12), delta=1e-15)
        # The halves enter in both orders alike.
        swapped, _ = period.period_jitter(
            charge_times=[600e-6, 400e-6], currents=[4e-9, 4e-9], slopes=[2e3, 1e3],
            relative={"beta": (0.0, 1e-3)}, current_noise=4e-12, period=1e-3, comparator_noise=1e-3)
        self.assertAlmostEqual(total, swapped, delta=1e-15)


class Figures(unittest.TestCase):
    def test_known_log(self):
        text = (CASES / "model_log_good.txt").read_text()
        values = spice.figures(text, ["reached_s", "iref_p1_a", "sense_p1_v"])
        self.assertEqual(values["iref_p1_a"], 3.975678e-09)
        self.assertEqual(values["sense_p1_v"], 3.178956e-02)

    def test_missing_figure_fails(self):
        text = (CASES / "model_log_missing.txt").read_text()
        with self.assertRaisesRegex(spice.SimulationError, "sense_p1_v"):
            spice.figures(text, ["reached_s", "iref_p1_a", "sense_p1_v"])

    def test_garbled_figures_fail(self):
        text = (CASES / "model_log_garbled.txt").read_text()
        with self.assertRaisesRegex(spice.SimulationError, "iref_p1_a"):
            spice.figures(text, ["iref_p1_a"])
        with self.assertRaisesRegex(spice.SimulationError, "not finite"):
            spice.figures(text, ["sense_p1_v"])

    def test_two_values_under_one_name_fail(self):
        with self.assertRaises(spice.SimulationError):
            spice.figures("x_v = 1.0\nx_v = 2.0\n", ["x_v"])

    def test_failed_run_is_seen(self):
        text = (CASES / "model_log_timestep.txt").read_text()
        self.assertIn("Timestep too small", spice.failure(text))
        self.assertIsNone(spice.failure((CASES / "model_log_good.txt").read_text()))

    def test_run_cut_short_fails(self):
        spice.check_reached({"reached_s": 8.1e-3, "stop_s": 8.1e-3}, "timer")
        with self.assertRaisesRegex(spice.SimulationError, "stopped"):
            spice.check_reached({"reached_s": 1.2345e-3, "stop_s": 8.1e-3}, "timer")

    def test_spectrum(self):
        frequencies, values = spice.spectrum(CASES / "model_spectrum_good.txt")
        self.assertEqual(frequencies, [1.0, 10.0, 100.0])
        self.assertEqual(values[0], 2e-12)
        with self.assertRaises(spice.SimulationError):
            spice.spectrum(CASES / "model_spectrum_garbled.txt")
        with self.assertRaises(spice.SimulationError):
            spice.spectrum(CASES / "model_log_good.txt")


class Netlist(unittest.TestCase):
    def setUp(self):
        cells = netlist.parse((CASES / "model_netlist.spice").read_text())
        self.devices = netlist.flatten(cells, "ladder")

    def test_resistor_chain_skips_the_dummy(self):
        chain = netlist.resistor_chain(self.devices, "top", "vss")
        self.assertEqual([device.name for device in chain], ["xr1", "xr2"])

    def test_node_capacitance(self):
        small, large = netlist.number("5u"), netlist.number("10u")
        units = {(small, small): 40e-15, (large, large): 150e-15}
        total, toward = netlist.node_capacitance(self.devices, "top", units, driven=("mid",))
        self.assertAlmostEqual(total, 82e-15, delta=1e-21)
        self.assertAlmostEqual(toward, 2e-15, delta=1e-21)
        # The unit below the ladder is reached through its instance, on the continued line.
        self.assertAlmostEqual(netlist.node_capacitance(self.devices, "mid", units)[0], 152e-15, delta=1e-21)

    def test_capacitor_without_a_value_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.node_capacitance(self.devices, "mid", {(netlist.number("5u"),) * 2: 40e-15})

    def test_top_level_alone(self):
        text = bench.top_level(CASES / "model_netlist.spice")
        self.assertTrue(text.startswith(".subckt wakeup_timer"))
        self.assertTrue(text.rstrip().endswith(".ends wakeup_timer"))
        self.assertNotIn(".include", text)
        with self.assertRaises(bench.BenchError):
            bench.top_level(CASES / "model_log_good.txt")


class Build(unittest.TestCase):
    def test_timing_node_from_the_core_run(self):
        # 4 nA for 490 us from a 9 mV step to 0.6 V is 3.3164 pF. The step holds 4 nA * 2.8 us
        # from the gap and 30 fF * 0.606 V carried over, and the rest is switch charge.
        core = {}
        for phase in ("p1", "p2"):
            core.update({f"{phase}_vr_cross_v": 0.6, f"{phase}_step_v": 0.009, f"{phase}_ramp_s": 490e-6,
                         f"{phase}_gap_s": 2.8e-6, f"{phase}_end_before_v": 0.606,
                         f"{phase}_gap_slope": 4e-9 / 30e-15, f"{phase}_vr_early_v": 0.5995,
                         f"{phase}_comparator_s": 5.3e-6, f"{phase}_latch_s": 1e-8})
        reference = {}
        for phase in ("p1", "p2"):
            reference.update({f"tap_{phase}_early_v": BETA, f"tap_{phase}_mean_v": BETA, f"sense_{phase}_v": BETA,
                              f"iref_{phase}_a": CURRENT, f"ichg_{phase}_a": CURRENT})
        figures = {"devices": {"resistance": RESISTANCE, "resistance_27": RESISTANCE, "capacitance": 3.2e-12,
                               "capacitance_27": 3.2e-12},
                   "reference": reference, "core": core, "leakage": 0.0, "core_current": 4e-9, "trip": -0.024}
        env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
        built, halves = bench.build(env, figures)
        self.assertAlmostEqual(built.charging_node, 30e-15, delta=1e-20)
        node = 4e-9 * 490e-6 / 0.591
        self.assertAlmostEqual(halves[0].node_capacitance, node, delta=1e-18)
        self.assertAlmostEqual(halves[0].step_charge, node * 0.009 - 4e-9 * 2.8e-6 - 30e-15 * 0.606, delta=1e-21)


if __name__ == "__main__":
    unittest.main()


class StopTime(unittest.TestCase):
    def test_trip_deck_runs_to_the_stop_it_checks(self):
        deck = decks.trip("header.spice", "cells.spice", 4.123456789e-9, 0.6, 0.045, [3.127010452e-3])
        tran = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
        checked = float(re.search(r"^let stop_s = (\S+)", deck, re.M)[1])
        self.assertLess(abs(tran - checked), 1e-9 * checked)
