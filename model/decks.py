def _head(title, header, netlist=None):
    lines = [f"* {title}", f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n"


def _control(*lines):
    body = "\n".join(lines)
    return f".control\nset num_threads=1\nset numdgt=10\n{body}\n.endc\n.end\n"


def _prints(names):
    return "\n".join(f"print {name}" for name in names)


def _reached(stop):
    """Prints how far the transient got beside where it should end, so that a run cut short by
    the simulator is seen."""
    return f"let reached_s = time[length(time)-1]\nlet stop_s = {stop:.9g}\nprint reached_s\nprint stop_s"


def _clocking(half, first):
    """Phase latch and clock generator on the run's bias line, flipped by copies of the
    comparator's output stage: reset trips at first + 2 n half, set half a period later. The
    latch starts released in p1. Loads on the phase lines stand for the switches of the timer."""
    period = 2 * half
    return f"""
* PHASES
* n3 of each stand-in falls at its trip and rises again 3 us later.
vn3_reset n3_reset 0 pulse({{vdd}} 0 {first:.9g} 20n 20n 3u {period:.9g})
xreset_stage vdd 0 bias n3_reset reset comparator_output
vn3_set n3_set 0 pulse({{vdd}} 0 {first + half:.9g} 20n 20n 3u {period:.9g})
xset_stage vdd 0 bias n3_set set comparator_output

.subckt comparator_output vdd vss bias n3 out
xout_limit out_s bias vdd vdd sg13_hv_pmos w=10u l=1u
xout_p1 out_m vss out_s vdd sg13_hv_pmos w=1u l=1u
xout_p2 out n3 out_m vdd sg13_hv_pmos w=1u l=1u
xout_n1 out n3 vss vss sg13_hv_nmos w=0.5u l=1u
xout_n2 out vss vss vss sg13_hv_nmos w=0.5u l=1u
.ends comparator_output

xlatch vdd 0 bias set reset phi phib phase_latch
xclock vdd 0 bias phi phib p1 p1b p2 p2b clk_out clock_gen
.ic v(xlatch.x)={{vdd}} v(phi)={{vdd}} v(phib)=0

* PHASE LINE LOADS
xsw_p1 0 p1 0 0 sg13_hv_nmos w=4u l=4u
xsw_p1b vdd p1b vdd vdd sg13_hv_pmos w=4u l=4u
xsw_p2 0 p2 0 0 sg13_hv_nmos w=4u l=4u
xsw_p2b vdd p2b vdd vdd sg13_hv_pmos w=4u l=4u
xmcu_n 0 clk_out 0 0 sg13_hv_nmos w=2u l=2u
xmcu_p vdd clk_out vdd vdd sg13_hv_pmos w=2u l=2u
cw_p1 p1 0 30f
cw_p1b p1b 0 30f
cw_p2 p2 0 30f
cw_p2b p2b 0 30f
cw_phi phi 0 10f
cw_phib phib 0 10f
"""


def _edges(half, first, period_index):
    """Measures of the phase edges of one period: p1 rises after set trip period_index (the
    first is half a period after the first reset trip), falls after the reset trip that
    follows, p2 rises a gap later and falls after the next set trip, and p1 rises again."""
    set_trip = first + half + 2 * half * period_index
    reset_trip = set_trip + half
    next_set = set_trip + 2 * half
    return [
        "let level = v(vdd)[0]/2",
        f"meas tran set_at when v(set)=$&level rise=1 td={set_trip - 1e-6:.9g}",
        f"meas tran p2_before_fall_at when v(p2)=$&level fall=1 td={set_trip - 1e-6:.9g}",
        f"meas tran p1_rise_at when v(p1)=$&level rise=1 td={set_trip:.9g}",
        f"meas tran reset_at when v(reset)=$&level rise=1 td={reset_trip - 1e-6:.9g}",
        f"meas tran p1_fall_at when v(p1)=$&level fall=1 td={reset_trip - 1e-6:.9g}",
        f"meas tran p2_rise_at when v(p2)=$&level rise=1 td={reset_trip:.9g}",
        f"meas tran set_next_at when v(set)=$&level rise=1 td={next_set - 1e-6:.9g}",
        f"meas tran p2_fall_at when v(p2)=$&level fall=1 td={next_set - 1e-6:.9g}",
        f"meas tran p1_next_at when v(p1)=$&level rise=1 td={next_set:.9g}",
        "let latch_p1_s = p1_fall_at - reset_at",
        "let latch_p2_s = p2_fall_at - set_next_at",
        "let gap_21_s = p1_rise_at - p2_before_fall_at",
        "let gap_12_s = p2_rise_at - p1_fall_at",
        "let gap_21_next_s = p1_next_at - p2_fall_at",
        _prints(["latch_p1_s", "latch_p2_s", "gap_21_s", "gap_12_s", "gap_21_next_s"]),
    ]


# DEVICES

def devices(header, segments, capacitors):
    """rppd segments with their share of V_beta across them, and MIM capacitors at 1 kHz, at the
    corner's temperature and at 27 C.

    segments: [(params, volts)] with the netlist's own parameters, capacitors: [(w, l)] in metres."""
    lines = [_head("model: kit resistor and capacitor at the corner", header), "* RESISTOR SEGMENTS"]
    for index, (params, volts) in enumerate(segments):
        words = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"vseg{index} seg{index} 0 {volts:.6g}")
        lines.append(f"xseg{index} seg{index} 0 0 rppd {words}")
    lines.append("* CAPACITORS")
    for index, (width, length) in enumerate(capacitors):
        lines.append(f"vcap{index} cap{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} cap{index} 0 cap_cmim w={width:.6g} l={length:.6g}")

    def measure(suffix):
        steps = ["op"]
        for index, _ in enumerate(segments):
            steps.append(f"let segment{index}{suffix}_ohm = v(seg{index})/abs(i(vseg{index}))")
            steps.append(f"print segment{index}{suffix}_ohm")
        steps.append("ac lin 1 1k 1k")
        for index, _ in enumerate(capacitors):
            steps.append(f"let capacitor{index}{suffix}_f = abs(imag(i(vcap{index})))/(2*pi*1e3)")
            steps.append(f"print capacitor{index}{suffix}_f")
        return steps

    steps = measure("") + ["set temp = 27"] + measure("_27")
    return "\n".join(lines) + "\n" + _control(*steps)


# REFERENCE CURRENT

REFERENCE_NODES = ["bias", "sense", "beta", "tap_a", "tap_b", "pass_gate", "stage1_out", "stage1_ref",
                   "null_out", "null_ref", "hold", "hold_ref", "store", "store_ref"]


def reference(header, netlist, half, periods, guess):
    """Resistance amplifier and mirror as wired in the timer, clocked by the latch and the clock
    generator at the given half period, with the charging output held near the middle of the
    ramp. Every figure is taken in the last period, each half on its own: p1 from its rise to
    the rise of p2, p2 from there to the next rise of p1.

    guess: starting voltage of the nulling hold and store nodes."""
    first = half
    stop = first + (2 * periods + 1) * half + 20e-6
    node = {name: f"v(xdut.{name})" for name in REFERENCE_NODES}
    node["bias"], node["sense"] = "v(bias)", "v(sense)"
    steps = [
        "optran 0 0 0 100n 10u 0",
        "save i(vmeter) i(vchg) v(vdd) v(p1) v(p2) v(set) v(reset) " + " ".join(node.values()),
        f"tran 0.5u {stop:.9g} 0 1u",
        _reached(stop),
        "let supply_v = v(vdd)[0]",
        "print supply_v",
    ] + _edges(half, first, periods - 1)
    windows = {"p1": ("p1_rise_at", "p2_rise_at", "p1_fall_at", "tap_a"),
               "p2": ("p2_rise_at", "p1_next_at", "p2_fall_at", "tap_b")}
    for phase, (begin, end, fall, tap) in windows.items():
        steps += [
            f"let early = {begin} + 20u",
            f"let late = {fall} - 1u",
            f"meas tran iref_{phase}_a avg i(vmeter) from=$&{begin} to=$&{end}",
            f"meas tran ichg_{phase}_a avg i(vchg) from=$&{begin} to=$&{end}",
            f"meas tran sense_{phase}_v avg v(sense) from=$&{begin} to=$&{end}",
            f"meas tran tap_{phase}_early_v find {node[tap]} at=$&early",
            f"meas tran tap_{phase}_late_v find {node[tap]} at=$&late",
            f"meas tran tap_{phase}_mean_v avg {node[tap]} from=$&early to=$&late",
        ]
        for name in REFERENCE_NODES:
            steps.append(f"meas tran node_{name}_{phase}_v avg {node[name]} from=$&early to=$&late")
        steps.append(_prints([f"iref_{phase}_a", f"ichg_{phase}_a", f"sense_{phase}_v", f"tap_{phase}_early_v",
                              f"tap_{phase}_late_v", f"tap_{phase}_mean_v"]
                             + [f"node_{name}_{phase}_v" for name in REFERENCE_NODES]))
    steps.append("let half_p1_s = p2_rise_at - p1_rise_at\nlet half_p2_s = p1_next_at - p2_rise_at")
    steps.append(_prints(["half_p1_s", "half_p2_s"]))
    return _head("model: reference current with auto-zero running", header, netlist) + f"""
vdd vdd 0 {{vdd}}
xmirror vdd 0 bias ichg sense current_mirror
vmeter bias iref 0
xdut vdd 0 iref bias bias sense sense p1 p1b p2 p2b resistance_amplifier
vchg ichg 0 {{vdd/6}}
cw_bias bias 0 20f
{_clocking(half, first)}
* STARTING POINT
* The loop, the taps and the nulling capacitors start near their settled values, so that
* every block is biased from the first phase on and the settle window stays short.
.ic v(sense)={{vdd/56}} v(xdut.beta)={{vdd/56}} v(xdut.tap_a)={{vdd/56}} v(xdut.tap_b)=0
.ic v(xdut.hold)={guess:.6g} v(xdut.hold_ref)={guess:.6g} v(xdut.store)={guess:.6g} v(xdut.store_ref)={guess:.6g}
""" + _control(*steps)


# RELAXATION CORE

CORE_FIGURES = ["rise_s", "gap_s", "gap_slope", "end_before_v", "step_v", "vr_early_v", "vr_cross_v",
                "ramp_s", "comparator_s", "latch_s", "half_s"]


def core(header, netlist, isink, stop, period=2):
    """The relaxation core of the timer (timing capacitors, V_R copies, comparators, latch and
    clock generator) on the bias line of the real mirror, whose diode carries the reference
    current from a bench sink. It starts released in p1 with C1 at the mirror's compliance, so
    the first p1 ends at once. Figures are taken for C1 in p1 of the given period (1 is the first
    whole one) and for C2 in the p2 after it."""
    steps = [
        "optran 0 0 0 100n 10u 0",
        "save v(vdd) v(vc1) v(vc2) v(vr) v(ichg) v(reset) v(set) v(p1) v(p2)",
        f"tran 0.5u {stop:.9g} 0 2u",
        _reached(stop),
        "let vr_nominal = v(vdd)[0]/3",
        "let level = v(vdd)[0]/2",
        f"meas tran p2_before_fall_at when v(p2)=$&level fall={period}",
        f"meas tran p1_rise_at when v(p1)=$&level rise={period}",
        f"meas tran p1_fall_at when v(p1)=$&level fall={period + 1}",
        f"meas tran p2_rise_at when v(p2)=$&level rise={period + 1}",
        f"meas tran p2_fall_at when v(p2)=$&level fall={period + 1}",
        f"meas tran p1_next_at when v(p1)=$&level rise={period + 1}",
    ]
    sides = {
        "p1": ("vc1", "reset", "p1_rise_at", "p1_fall_at", "p2_rise_at", "vc2", "p2_before_fall_at"),
        "p2": ("vc2", "set", "p2_rise_at", "p2_fall_at", "p1_next_at", "vc1", "p1_fall_at"),
    }
    for phase, (vc, out, rise, fall, end, vc_before, fall_before) in sides.items():
        steps += [
            f"let {phase}_rise_s = {rise}",
            f"let probe = {fall_before} - 20n",
            f"meas tran {phase}_end_before_v find v({vc_before}) at=$&probe",
            f"let probe = {fall_before} + 0.3u",
            f"meas tran {phase}_gap_from_v find v(ichg) at=$&probe",
            f"let probe = {rise} - 0.3u",
            f"meas tran {phase}_gap_to_v find v(ichg) at=$&probe",
            f"let {phase}_gap_s = {rise} - {fall_before}",
            f"let {phase}_gap_slope = ({phase}_gap_to_v - {phase}_gap_from_v)/({phase}_gap_s - 0.6u)",
            f"let probe = {rise} + 1u",
            f"meas tran {phase}_at1_v find v({vc}) at=$&probe",
            f"let probe = {rise} + 3u",
            f"meas tran {phase}_at3_v find v({vc}) at=$&probe",
            f"let {phase}_step_v = {phase}_at1_v - ({phase}_at3_v - {phase}_at1_v)/2",
            f"let probe = {rise} + 20u",
            f"meas tran {phase}_vr_early_v find v(vr) at=$&probe",
            f"meas tran {phase}_cross_at when v({vc})=v(vr) rise=1 td=$&probe",
            f"meas tran {phase}_vr_cross_v find v(vr) at=$&{phase}_cross_at",
            f"meas tran {phase}_out_at when v({out})=$&level rise=1 td=$&probe",
            f"let {phase}_ramp_s = {phase}_cross_at - {rise}",
            f"let {phase}_comparator_s = {phase}_out_at - {phase}_cross_at",
            f"let {phase}_latch_s = {fall} - {phase}_out_at",
            f"let {phase}_half_s = {end} - {rise}",
            _prints([f"{phase}_{name}" for name in CORE_FIGURES]),
        ]
    steps += ["print vr_nominal"]
    return _head("model: relaxation core on a bench reference current", header, netlist) + f"""
vdd vdd 0 {{vdd}}
isink bias 0 {isink:.6g}
xmirror vdd 0 bias ichg sense current_mirror
vsense sense 0 {{vdd/56}}
cw_bias bias 0 20f

xthreshold vdd 0 p1 p1b p2 p2b vr threshold
xcaps vdd 0 ichg p1 p1b p2 p2b vc1 vc2 timing_caps
xcompare1 vdd 0 vc1 vr bias phi reset comparator
xcompare2 vdd 0 vc2 vr bias phib set comparator
xlatch vdd 0 bias set reset phi phib phase_latch
xclock vdd 0 bias phi phib p1 p1b p2 p2b clk_out clock_gen
.ic v(xlatch.x)={{vdd}} v(phi)={{vdd}} v(phib)=0

* WIRE LOADS AND MCU INPUT
cw_p1 p1 0 30f
cw_p1b p1b 0 30f
cw_p2 p2 0 30f
cw_p2b p2b 0 30f
cw_phi phi 0 10f
cw_phib phib 0 10f
xmcu_n 0 clk_out 0 0 sg13_hv_nmos w=2u l=2u
xmcu_p vdd clk_out vdd vdd sg13_hv_pmos w=2u l=2u
""" + _control(*steps)


# COMPARATOR TRIP POINT

def trip(header, netlist, isink, threshold, below, durations):
    """One comparator for each duration, each with its own bias diode. As in the timer, it is
    enabled while inp sits at 0 V. inp then moves to below volts under the threshold and ramps
    to 5 mV above it in the given time. inn sits at the threshold behind 1 Mohm. Prints inp
    minus inn where each output passes half the supply."""
    lines = [_head("model: comparator trip point on slow ramps", header, netlist), "vdd vdd 0 {vdd}",
             "* The run starts from the direct operating point, which needs a smaller gmin. The",
             "* transient one leaves the bias diodes far from their current for hundreds of us.",
             ".options gmin=1e-15"]
    enable, move, start = 20e-6, 40e-6, 100e-6
    for index, duration in enumerate(durations):
        low = threshold - below
        lines += [
            f"ibias{index} bias{index} 0 {isink:.6g}",
            f"xbias{index} bias{index} bias{index} vdd vdd sg13_hv_pmos w=50u l=10u",
            f"vinp{index} inp{index}_src 0 pwl(0 0 {move:.6g} 0 {move + 10e-6:.6g} {low:.6g} {start:.6g} {low:.6g}"
            f" {start + duration:.6g} {threshold + 5e-3:.6g})",
            f"rinp{index} inp{index}_src inp{index} 100k",
            f"vinn{index} inn{index}_src 0 {threshold:.6g}",
            f"rinn{index} inn{index}_src inn{index} 1meg",
            f"xinn{index} inn{index} 0 cap_cmim w=25.8u l=25.8u",
            f"venable{index} enable{index}_src 0 pwl(0 0 {enable:.6g} 0 {enable + 0.2e-6:.6g} {{vdd}})",
            f"renable{index} enable{index}_src enable{index} 100k",
            f"xdut{index} vdd 0 inp{index} inn{index} bias{index} enable{index} out{index} comparator",
            f"xload{index}_p load{index} out{index} vdd vdd sg13_hv_pmos w=0.3u l=0.4u",
            f"xload{index}_n load{index} out{index} 0 0 sg13_hv_nmos w=0.3u l=0.45u",
        ]
    stop = start + max(durations) + 20e-6
    steps = [
        "save v(vdd) " + " ".join(f"v(inp{index}) v(inn{index}) v(out{index})" for index in range(len(durations))),
        f"tran 1u {stop:.9g} 0 2u",
        _reached(stop),
        "let level = v(vdd)[0]/2",
    ]
    for index, _ in enumerate(durations):
        steps += [
            f"meas tran out{index}_at when v(out{index})=$&level rise=1 td={start:.6g}",
            f"meas tran early{index}_v max v(out{index}) from={enable + 20e-6:.6g} to={start:.6g}",
            f"meas tran inp{index}_trip find v(inp{index}) at=$&out{index}_at",
            f"meas tran inn{index}_trip find v(inn{index}) at=$&out{index}_at",
            f"let trip{index}_v = inp{index}_trip - inn{index}_trip",
            _prints([f"trip{index}_v", f"early{index}_v"]),
        ]
    return "\n".join(lines) + "\n" + _control(*steps)


# LEAKAGE OF THE TIMING NODE

def leakage(header, netlist, volts):
    """Timing capacitors held in p1 with the charging node and C1 at volts. Prints the current
    that the node loses to its off switches and junctions."""
    return _head("model: leakage of the timing node in its own phase", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vp1 p1 0 {{vdd}}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {{vdd}}
vchg ichg 0 {volts:.6g}
xcaps vdd 0 ichg p1 p1b p2 p2b vc1 vc2 timing_caps
""" + _control("op", "let leak_a = -i(vchg)", "print leak_a")


# NOISE OF THE REFERENCE CURRENT

def reference_noise(header, netlist, phase, iref, nodes, spectrum_file):
    """Resistance amplifier and mirror held static in one phase (p1 or p2), each floating node
    held by a noiseless 1 Mohm path at its settled voltage from the clocked run (nodes). Writes the
    noise density of the charging current and prints the gain from the held nulling input of
    that phase (hold in p1, store in p2) to sense."""
    high = "{vdd}"
    levels = {"p1": (high, "0", "0", high), "p2": ("0", high, high, "0")}[phase]
    held = "hold" if phase == "p1" else "store"
    paths = {"p1": ["tap_a", "hold", "hold_ref"], "p2": ["tap_b", "store", "store_ref"]}[phase]
    lines = [
        _head(f"model: noise of the reference current in {phase}", header, netlist),
        "vdd vdd 0 dc {vdd} ac 1",
        "* The start-up detector of the mirror looks at a bench V_beta, so that the operating point",
        "* cannot settle in the state where its injector holds the loop.",
        "xmirror vdd 0 bias ichg detector current_mirror",
        "vdetector detector 0 {vdd/56}",
        "xdut vdd 0 bias bias_main bias_null sense sense p1 p1b p2 p2b resistance_amplifier",
        "cw_bias bias 0 20f",
        "* The amplifiers take their bias from bench diodes at the reference current. On its own",
        "* output current the loop has more than one operating point.",
        f"xbias_main bias_main bias_main vdd vdd sg13_hv_pmos w=50u l=10u",
        f"ibias_main bias_main 0 {iref:.6g}",
        f"xbias_null bias_null bias_null vdd vdd sg13_hv_pmos w=50u l=10u",
        f"ibias_null bias_null 0 {iref:.6g}",
        "* The operating point of this high-gain loop needs more iterations and a smaller gmin.",
        ".options reltol=1e-4 itl1=1000 gmin=1e-14",
        "* The charging current flows into a fixed voltage through a noiseless 1 Mohm, far below",
        "* the mirror's output resistance, so the voltage noise there is the current noise times 1 Mohm.",
        "vchg chg_src 0 {vdd/6}",
        "rload ichg chg_src 1meg noisy=0",
        f"vp1 p1 0 {levels[0]}",
        f"vp1b p1b 0 {levels[1]}",
        f"vp2 p2 0 {levels[2]}",
        f"vp2b p2b 0 {levels[3]}",
        "* HELD NODES",
        "* A held node carries no continuous noise of its own, only its frozen sample, so a stiff",
        "* noiseless path stands for it. A weak one lets junction leakage move it when hot.",
    ]
    for name in paths:
        lines.append(f"v{name} {name}_src 0 {nodes[name]:.9g}")
        lines.append(f"r{name} xdut.{name} {name}_src 1meg noisy=0")
    lines.append(".nodeset " + " ".join(
        f"v({'' if name in ('bias', 'sense') else 'xdut.'}{name})={value:.9g}" for name, value in nodes.items()))
    steps = [
        "op",
        "let sense_v = v(sense)",
        "print sense_v",
        f"noise v(ichg) vdd dec 10 1 1meg",
        "setplot noise1",
        f"wrdata {spectrum_file} onoise_spectrum",
        "* Gain from the held input at 1 Hz.",
        "alter vdd acmag = 0",
        f"alter v{held} acmag = 1",
        "ac lin 1 1 1",
        "let held_gain = real(v(sense))",
        "print held_gain",
    ]
    return "\n".join(lines) + "\n" + _control(*steps)


# NOISE OF THE COMPARATOR

def comparator_noise(header, netlist, isink, threshold, level, spectrum_file):
    """The enabled comparator with inp held just below its trip (level) and inn at the threshold,
    both from noiseless sources. Writes the noise density at the first-stage output n1 and prints
    the gain from inp to n1 at 1 Hz."""
    return _head("model: noise of the comparator near its trip", header, netlist) + f"""
vdd vdd 0 {{vdd}}
ibias bias 0 {isink:.6g}
xbias bias bias vdd vdd sg13_hv_pmos w=50u l=10u
vinp inp 0 dc {level:.9g} ac 1
vinn inn 0 {threshold:.9g}
venable enable 0 {{vdd}}
xdut vdd 0 inp inn bias enable out comparator
xload_p load out vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xload_n load out 0 0 sg13_hv_nmos w=0.3u l=0.45u
* The comparator is bistable near its trip. The guess points at the state before it.
.nodeset v(xdut.n2)=0 v(xdut.n3)={{vdd}} v(out)=0
""" + _control(
        "op",
        "let out_v = v(out)",
        "print out_v",
        "ac lin 1 1 1",
        "let gain_v = abs(v(xdut.n1))",
        "print gain_v",
        "noise v(xdut.n1) vinp dec 10 1 100meg",
        "setplot noise1",
        f"wrdata {spectrum_file} onoise_spectrum",
    )


# WHOLE TIMER

def timer(header, netlist, top, settle, stop):
    """The timer as benches/osc.sp runs it, from the operating point. Prints the frequency of the
    first whole period after the settle window and the two half periods in it."""
    return _head("model: whole timer", header, netlist) + top + f"""
vdd vdd 0 {{vdd}}
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 {{vdd}}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f
cw_rx rx 0 5f
""" + _control(
        "save v(clk_out) v(vdd) v(xtimer.p1) v(xtimer.p2)",
        "optran 0 0 0 50n 10u 0",
        f"tran 2u {stop:.9g}",
        _reached(stop),
        "let level = mean(v(vdd))/2",
        f"meas tran first_at when v(clk_out)=$&level rise=1 td={settle:.9g}",
        f"meas tran last_at when v(clk_out)=$&level rise=2 td={settle:.9g}",
        f"meas tran p1_at when v(xtimer.p1)=$&level rise=1 td={settle:.9g}",
        "meas tran p2_at when v(xtimer.p2)=$&level rise=1 td=$&p1_at",
        "meas tran p1_next_at when v(xtimer.p1)=$&level rise=1 td=$&p2_at",
        "let timer_freq_khz = 1e-3/(last_at - first_at)",
        "let timer_half_p1_us = 1e6*(p2_at - p1_at)",
        "let timer_half_p2_us = 1e6*(p1_next_at - p2_at)",
        _prints(["timer_freq_khz", "timer_half_p1_us", "timer_half_p2_us"]),
    )
