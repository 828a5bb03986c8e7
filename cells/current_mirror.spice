.subckt current_mirror vdd vss iref ichg sense

* REFERENCE DIODE AND CHARGING OUTPUT
* Each side is a self-cascode: two L = 10 um devices from vdd in linear operation, then a
* short wide device in saturation that holds their drain near 60 mV and shields them.
* Effective W/L is about 5, so the gate sits where a 50u/10u diode would at I.
* The diode's gate is iref itself, and it is also the bias line of every other block.
xdiode_s1 vdd iref diode_a vdd sg13_hv_pmos w=120u l=10u    ; 2400 um2 a side for 0.2 % ratio sigma
xdiode_s2 diode_a iref diode_b vdd sg13_hv_pmos w=120u l=10u
xdiode_c diode_b iref iref vdd sg13_hv_pmos w=30u l=1u      ; W/L five times the source pair, small drain
xout_s1 vdd iref out_a vdd sg13_hv_pmos w=120u l=10u
xout_s2 out_a iref out_b vdd sg13_hv_pmos w=120u l=10u
xout_c out_b iref ichg vdd sg13_hv_pmos w=30u l=1u          ; small drain, less charge dumped at each swap

* START-UP
* The loop has a second stable state with no current, and a third with the beta tap at
* 0 V, where the amplifier holds the resistor at 0 V. Both are left by pulling the mirror
* gate down. The alive node is pulled up by a copy of the mirror current and pulled down
* when the resistor sits below about 14 mV, or by leakage when there is no current at all.
xtail vdd iref tail vdd sg13_hv_pmos w=6.25u l=10u          ; I/8 for the detector pair
xpair_sense dead sense tail vdd sg13_hv_pmos w=30u l=10u    ; 1.5 times wider: trips at nUt ln 1.5, about 14 mV
xpair_ground ref vss tail vdd sg13_hv_pmos w=20u l=10u      ; weak inversion up to the injector's current
xload_ref ref ref vss vss sg13_hv_nmos w=2u l=10u
xload_dead dead ref vss vss sg13_hv_nmos w=2u l=10u
xcopy vdd iref alive vdd sg13_hv_pmos w=2.5u l=10u          ; I/20 holds alive high in operation
xpull alive dead vss vss sg13_hv_nmos w=1u l=2u             ; wins by far once dead rises
xleak alive vss vss vss sg13_hv_nmos w=10u l=0.45u          ; leakage wins only with no current at all
xkick_p kick alive vdd vdd sg13_hv_pmos w=0.3u l=10u        ; long devices limit the crowbar
xkick_n kick alive vss vss sg13_hv_nmos w=0.3u l=10u
* The injector is a switch on kick above a long always-on stack, so that it gives only
* about 100 nA. With microamps the detector pair leaves subthreshold, its trip rises above
* V_beta and the timer stays in a fast start-up oscillation. The stack sits below the
* switch, so its nodes stay at vss while kick is low.
xinject iref kick limit1 vss sg13_hv_nmos w=0.3u l=10u      ; switch
xlimit1 limit1 vdd limit2 vss sg13_hv_nmos w=0.3u l=50u     ; 96 nA at tt, 57 to 138 nA over corners
xlimit2 limit2 vdd limit3 vss sg13_hv_nmos w=0.3u l=50u
xlimit3 limit3 vdd limit4 vss sg13_hv_nmos w=0.3u l=50u
xlimit4 limit4 vdd vss vss sg13_hv_nmos w=0.3u l=50u

* WIRE LOADS
cw_iref iref vss 30f     ; mirror gate and bias line across the macro
cw_ichg ichg vss 15f     ; charging output to the timing capacitors
.ends current_mirror
