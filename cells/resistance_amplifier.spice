.subckt resistance_amplifier vdd vss iref bias_main bias_null sense fb p1 p1b p2 p2b

* BETA FRACTION
* Copy A drives beta in p1 and is reset in p2, copy B the other way round.
xcopy_a vdd vss bias_null p2 p1 p1b sense beta tap_a resistance_amplifier_copy
xcopy_b vdd vss bias_null p1 p2 p2b sense beta tap_b resistance_amplifier_copy

* MAIN AMPLIFIER, FIRST STAGE
xmain_tail main_tail bias_main vdd vdd sg13_hv_pmos w=12.5u l=10u      ; 1.0 nA
xmain_fb stage1_ref fb main_tail vdd sg13_hv_pmos w=10u l=10u          ; 100 um2 for offset
xmain_beta stage1_out beta main_tail vdd sg13_hv_pmos w=10u l=10u
xload_ref stage1_ref stage1_ref vss vss sg13_hv_nmos w=3u l=10u
xload_out stage1_out stage1_ref vss vss sg13_hv_nmos w=3u l=10u

* MAIN AMPLIFIER, NULLING INPUT
* A quarter of the main tail, so a hold error reaches the input divided by four.
xaux_tail aux_tail bias_main vdd vdd sg13_hv_pmos w=3.125u l=10u       ; 0.25 nA
xaux_hold stage1_out hold aux_tail vdd sg13_hv_pmos w=5u l=10u
xaux_ref stage1_ref hold_ref aux_tail vdd sg13_hv_pmos w=5u l=10u

* MAIN AMPLIFIER, SECOND STAGE
xstage2 pass_gate stage1_out vss vss sg13_hv_nmos w=8.4u l=10u        ; 2.8 loads, so no systematic offset
xstage2_load pass_gate load_bias vdd vdd sg13_hv_pmos w=19.685u l=10u  ; 1.65 nA with the tenth below
xstage2_load_fast pass_gate bias_main vdd vdd sg13_hv_pmos w=2.19u l=10u
xmiller pass_gate stage1_out cap_cmim w=18u l=18u                     ; 0.5 pF, loop crossover near 2 kHz

* SECOND-STAGE LOAD BIAS
* bias_main carries the pass current, so a load biased from it returns the pass gate's swing
* onto itself in positive feedback, at about half the loop gain near crossover. The load takes
* its gate from load_bias, which follows bias_main behind a pole near 700 Hz: it sits between
* a diode to vdd and a source follower from load_ref, each at about 25 pA. A large error turns
* one of the two on exponentially, so load_bias is never slewed by a small fixed current.
* A tenth of the load stays on bias_main, so the second stage still works while load_bias
* lags at start-up and at low supply, where the stack below has no headroom. It costs about
* 3 degrees of margin.
xload_bias_copy load_mirror bias_main vdd vdd sg13_hv_pmos w=0.3u l=10u   ; about 50 pA
xload_bias_mirror load_mirror load_mirror vss vss sg13_hv_nmos w=0.5u l=2u
xload_bias_sink load_ref load_mirror vss vss sg13_hv_nmos w=0.5u l=2u
xload_ref_top load_mid load_mid vdd vdd sg13_hv_pmos w=0.3u l=10u      ; load_ref two gate drops below vdd
xload_ref_bottom load_ref load_ref load_mid vdd sg13_hv_pmos w=0.3u l=10u
xload_bias_up load_bias load_bias vdd vdd sg13_hv_pmos w=0.3u l=20u    ; about 25 pA
xload_bias_down vss load_ref load_bias vdd sg13_hv_pmos w=0.3u l=20u

* PASS DEVICE AND RESISTOR
xpass iref pass_gate sense vss sg13_hv_nmos w=2u l=2u
xres1 sense r1 vss rppd w=0.5u l=984u       ; 16 equal segments of 0.5 Mohm
xres2 r1 r2 vss rppd w=0.5u l=984u
xres3 r2 r3 vss rppd w=0.5u l=984u
xres4 r3 r4 vss rppd w=0.5u l=984u
xres5 r4 r5 vss rppd w=0.5u l=984u
xres6 r5 r6 vss rppd w=0.5u l=984u
xres7 r6 r7 vss rppd w=0.5u l=984u
xres8 r7 r8 vss rppd w=0.5u l=984u
xres9 r8 r9 vss rppd w=0.5u l=984u
xres10 r9 r10 vss rppd w=0.5u l=984u
xres11 r10 r11 vss rppd w=0.5u l=984u
xres12 r11 r12 vss rppd w=0.5u l=984u
xres13 r12 r13 vss rppd w=0.5u l=984u
xres14 r13 r14 vss rppd w=0.5u l=984u
xres15 r14 r15 vss rppd w=0.5u l=984u
xres16 r15 vss vss rppd w=0.5u l=984u

* NULLING AMPLIFIER
* The store node and the gate it drives are separate ports, joined here, so that a
* testbench can open the auto-zero loop between them.
xnull vdd vss bias_null fb beta p1 p1b p2 p2b null_out null_ref store store store_ref resistance_amplifier_null

* HOLD SWITCHES
* In p2 the input error of the main amplifier is sensed and the output goes onto the hold
* capacitor. A twin switch samples null_ref onto a twin capacitor in the same phase, so
* the switch charge and leakage reach both gates alike.
xhold_switch hold p2 null_out vss sg13_hv_nmos w=0.3u l=0.45u
xhold_ref_switch hold_ref p2 null_ref vss sg13_hv_nmos w=0.3u l=0.45u
xhold_cap hold vss cap_cmim w=20u l=20u                 ; 0.6 pF, nulling settles in three periods
xhold_ref_cap hold_ref vss cap_cmim w=20u l=20u

* DUMMY SWITCHES ON SENSE
* Every phase edge moves two T-switch devices on sense, one in each copy. A full-size dummy
* on each complementary phase takes their channel charge back, so sense and iref jump less
* at the edges. Both are drawn beside the pass device.
xdummy_sense1 sense p1b sense vss sg13_hv_nmos w=0.3u l=0.45u
xdummy_sense2 sense p2b sense vss sg13_hv_nmos w=0.3u l=0.45u
.ends resistance_amplifier


* Nulling amplifier with its input and store switches
.subckt resistance_amplifier_null vdd vss bias_null fb beta p1 p1b p2 p2b null_out null_ref store store_gate store_ref

* AMPLIFIER
* Single stage. Its diode node null_ref is also the reference of both nulling inputs.
xnull_tail null_tail bias_null vdd vdd sg13_hv_pmos w=9.375u l=10u   ; 0.75 nA
xnull_fb null_out fb null_tail vdd sg13_hv_pmos w=10u l=10u
xnull_in null_ref null_in null_tail vdd sg13_hv_pmos w=10u l=10u
xnaux_tail naux_tail bias_null vdd vdd sg13_hv_pmos w=3.125u l=10u  ; 0.25 nA
xnaux_store null_out store_gate naux_tail vdd sg13_hv_pmos w=5u l=10u
xnaux_ref null_ref store_ref naux_tail vdd sg13_hv_pmos w=5u l=10u
xnload_ref null_ref null_ref vss vss sg13_hv_nmos w=1.5u l=10u
xnload_out null_out null_ref vss vss sg13_hv_nmos w=1.5u l=10u

* AUTO-ZERO SWITCHES
* p1: inputs shorted to fb, output stored on its own nulling input.
* p2: input moved to beta, so the amplifier senses the main amplifier's input error.
* The store input is pseudo-differential like the hold input.
xsense_fb null_in p1 fb vss sg13_hv_nmos w=0.3u l=0.45u
xsense_beta null_in p2 beta vss sg13_hv_nmos w=0.3u l=0.45u
xstore_switch store p1 null_out vss sg13_hv_nmos w=0.3u l=0.45u
xstore_ref_switch store_ref p1 null_ref vss sg13_hv_nmos w=0.3u l=0.45u
xstore_cap store vss cap_cmim w=20u l=20u               ; 0.6 pF
xstore_ref_cap store_ref vss cap_cmim w=20u l=20u

* INPUT SWITCH DUMMIES
* Half-size, on the complementary phases. null_in floats in the gap after p1 and then joins
* beta with copy B, so it has a dummy of its own. Without it copy B holds about 0.25 %
* below copy A.
xdummy_fb fb p1b fb vss sg13_hv_nmos w=0.15u l=0.45u
xdummy_in null_in p1b null_in vss sg13_hv_nmos w=0.15u l=0.45u
xdummy_beta beta p2b beta vss sg13_hv_nmos w=0.15u l=0.45u
.ends resistance_amplifier_null


* One fraction copy with its switches and top-plate driver
.subckt resistance_amplifier_copy vdd vss bias reset drive drive_bar sense beta tap

* CAPACITORS
xunit_top top tap cap_cmim w=5u l=5u
xrow1 tap vss resistance_amplifier_row
xrow2 tap vss resistance_amplifier_row
xrow3 tap vss resistance_amplifier_row
xrow4 tap vss resistance_amplifier_row
xrow5 tap vss resistance_amplifier_row

* RESET T-SWITCH
* The middle node sits on sense while the copy drives, so the tap-side device sees
* only the amplifier offset and leaks far below the charge budget.
xreset_tap tap reset reset_mid vss sg13_hv_nmos w=0.3u l=0.45u
xreset_gnd reset_mid reset vss vss sg13_hv_nmos w=0.3u l=0.45u
xreset_mid reset_mid drive sense vss sg13_hv_nmos w=0.3u l=0.45u

* OUTPUT T-SWITCH
* Every switch is an NMOS, because the taps sit near 32 mV, where a PMOS never conducts.
* beta floats in the non-overlap gap, so a half-size dummy on the complementary phase takes
* back the channel charge that the output switch leaves on it when it opens.
xout_tap tap drive out_mid vss sg13_hv_nmos w=0.3u l=0.45u
xout_beta out_mid drive beta vss sg13_hv_nmos w=0.3u l=0.45u
xout_mid out_mid reset sense vss sg13_hv_nmos w=0.3u l=0.45u
xdummy_beta beta drive_bar beta vss sg13_hv_nmos w=0.15u l=0.45u

* TOP-PLATE DRIVER
* Three starved stages. The first delays the rise by about 1 us after the reset switch
* opens, the last charges the top plate in about 0.5 us.
xdelay1_src delay1_s bias vdd vdd sg13_hv_pmos w=5u l=2u      ; 2.5 nA
xdelay1_p delay1 reset delay1_s vdd sg13_hv_pmos w=0.3u l=0.4u
xdelay1_n delay1 reset vss vss sg13_hv_nmos w=0.3u l=0.45u
xdelay1_cap delay1 vss cap_cmim w=1.5u l=1.5u
xdelay2_src delay2_s bias vdd vdd sg13_hv_pmos w=5u l=2u
xdelay2_p delay2 delay1 delay2_s vdd sg13_hv_pmos w=0.3u l=0.4u
xdelay2_n delay2 delay1 vss vss sg13_hv_nmos w=1u l=0.45u
xdrive_src drive_s bias vdd vdd sg13_hv_pmos w=10u l=0.4u     ; about 150 nA
xdrive_p top delay2 drive_s vdd sg13_hv_pmos w=1u l=0.4u
xdrive_n top delay2 vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends resistance_amplifier_copy


.subckt resistance_amplifier_row tap vss
xunit1 tap vss cap_cmim w=5u l=5u
xunit2 tap vss cap_cmim w=5u l=5u
xunit3 tap vss cap_cmim w=5u l=5u
xunit4 tap vss cap_cmim w=5u l=5u
xunit5 tap vss cap_cmim w=5u l=5u
xunit6 tap vss cap_cmim w=5u l=5u
xunit7 tap vss cap_cmim w=5u l=5u
xunit8 tap vss cap_cmim w=5u l=5u
xunit9 tap vss cap_cmim w=5u l=5u
xunit10 tap vss cap_cmim w=5u l=5u
xunit11 tap vss cap_cmim w=5u l=5u
.ends resistance_amplifier_row
