# Resistance amplifier layout

The block is drawn by `layout/resistance_amplifier.py`, a klayout.db script that places the kit's PCells and draws its own wires. `make gds` writes `build/gds/resistance_amplifier.gds`, and `klayout -zz -r layout/plot.py` redraws `doc/resistance_amplifier_layout.png` from it. The schematic lost its estimated wire loads (`cw_*`) when the block was drawn; sizes and topology are unchanged.

![Layout of the resistance amplifier](../resistance_amplifier_layout.png)

## Floorplan

The two beta copies stand west and east of the amplifiers, copy B mirrored, so their arrays are about 140 um apart. Each copy has its top-plate driver on its outer side and its T-switches under the corner of its array that faces the amplifiers. A grounded Metal5 and TopMetal1 wall stands between each copy and the amplifiers.

The amplifiers hold three rows. The lowest row carries every NMOS (nulling switches, mirror loads, second stage, pass device, the NMOS of the load-bias branch) in a substrate ring; above it the nulling amplifier's and the main amplifier's PMOS share one well ring, with a well tie strip between the two rows. The hold, store and Miller capacitors stand above the well. Nets run between the rows in channels where each net has its own Metal3 track.

A Metal3 bus under the circuit carries every port, and the rppd bank lies below it.

| Part | Size (um) |
|---|---|
| Whole block | 992 x 163 (0.162 mm2) |
| One beta copy with driver and switches | 99 x 75 |
| Amplifiers with their capacitors | 122 x 116 |
| Resistor bank | 988 x 27 |

## Beta copies

Each copy is a core of 9 x 7 places of 6.7 um, the least pitch that TopMetal1 spacing allows, in a ring of grounded dummies.

- The top unit sits in the centre. The four places beside it hold no unit: three carry grounded TopMetal1 and Metal5 plates, and the fourth (west) holds the via that takes the top plate down to Metal4. No tap plate therefore faces the driven top plate.
- Three grounded dummies next to the ring fill the core to 63 places and keep the centroid of the 55 tap units exactly on the top unit.
- The top plates of the tap units are joined by TopMetal1 straps along the rows and in two columns; their bottom plates are grounded Metal5, joined in columns and through the ring.
- The top plate leaves westwards on Metal4 under grounded Metal5. The bottom plate of the top unit joins the tap on Metal4, under grounded plates, at a ring dummy whose plates are both tap (the exit), under which the T-switches sit.
- The T-switches are two rows of 0.3/0.45 um devices on shared diffusion, with the half-size dummy (0.15/0.45 um, on drive_bar) at the end of the upper row on the beta strip. The tap and beta leave upwards on Metal4 and the phases come from below, so no phase wire passes a held node.

Note that the top unit sees no MIM on its four sides while the tap units see their neighbours. This is the same in both copies.

## Matching elsewhere

- All four input pairs (main, main nulling input, nulling amplifier, its store input) are 2 x 2 common-centroid quads of half devices with the sources in the middle.
- The hold pair and the store pair stand side by side. In every channel each twin's tracks have neighbours of the same role (hold beside null_out and stage1_out, hold_ref beside null_ref and stage1_ref), which brings the twins' couplings within 30 % of each other (hold to null_out 7.1 fF, hold_ref to null_ref 5.5 fF).
- The 16 rppd segments lie side by side at 1.5 um pitch with a grounded dummy strip at each side of the bank.
- The second-stage load is two devices of 10.935 and 10.94 um, because half of 21.875 um is off the grid.
- The load-bias branch (`resistance_amplifier-load-bias.md`) has its NMOS pair east of the pass device and its five PMOS stacked east of the nulling amplifier's store pair, each 2.6 um above and 0.8 um right of the one below, so that every strip and gate pad has a lane of its own. Its nets use the east end of channel C1, where the tracks of null_out to null_ref end further west, and `load_bias` climbs to channel C3 on Metal2 just outside the well. The NMOS pair sits where its leads pass between the gate drops of the PMOS stack.
- The second-stage load on `load_bias` is two devices of 8.745 and 10.94 um. The tenth of the load on `bias_main` (2.19 um) stands above the narrower one, 0.8 um to the west, so that its gate and strips have lanes of their own.

## Coupling onto the held nodes

Extracted capacitances (Magic, capacitance only) between the held nodes and their aggressors:

| From | To | fF |
|---|---|---|
| top plate of a copy | its own tap (includes about 0.4 fF of the MIM's own fringe) | 0.63 |
| top plate of a copy | the other copy's tap, beta | none extracted |
| p1, p2 | each tap | 0.024 to 0.033 |
| p1, p2 | beta | 0.018, 0.025 |
| p1b, p2b | beta | 0.038, 0.053 |
| tap | ground | 79.5 |

The tap's capacitance to ground, with the top unit's extra 0.23 fF to its tap, lowers beta by about 2.1 % against the schematic. About 22 fF of it is the units' own MIM fringe, which the top unit shares; the rest comes from the straps over the bottom plates' rims and from tap plates that face grounded dummy plates.

## Results

DRC (kit deck, zero errors), LVS (match) and pex pass, and `signoff run signoff/resistance_amplifier.toml` ends SIGNOFF PASS with the planted fault caught by LVS. Figures from `refamp` on the extracted layout at each corner, against the schematic without wire loads (commit 9b2c2d3):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| iref_error_pct, extracted (row forced_voltage, +-3 %) | -0.99 | -1.16 | -0.81 |
| iref_error_pct, schematic | +1.17 | +0.79 | +1.65 |
| offset_uv, extracted | 9.6 | 6.2 | 20.4 |
| offset_uv, schematic | 26.8 | 24.6 | 39.9 |
| null_settle_periods, extracted | 3 | 4 | 3 |
| iref_ripple_pct, extracted | 51.5 | 46.8 | 53.5 |
| tap_b_step_mv (copy B's tap as copy A's top plate falls), extracted | -0.0054 | -0.0132 | -0.0105 |
| tap_a_step_mv (copy A's tap as copy B's top plate falls), extracted | -0.0040 | -0.0044 | -0.0076 |

The schematic gives steps below 0.001 mV. The largest extracted step, 13 uV, is 0.05 % of beta. Each refamp run takes about 11 s of CPU extracted and 9 s on the schematic. The higher ripple comes from the 0.7 fF that each phase still has to sense.

The dummy switches added in commit a2b1592 halve the ripple and change the edge figures, which are listed in resistance_amplifier-beta-handover.md. The other figures above moved by at most 0.12 points (iref_error_pct), 6 uV (offset_uv) and 4 uV (tap steps).

The whole timer with the extracted block (`osc`, tt, layout of commit 27a9ed1, before the twins' channel order and the delay capacitor were moved) runs at 0.9830 kHz and 35.4 nW in 316 s of CPU, against 1.0006 kHz and 35.7 nW in 308 s on the schematic with wire loads (commit 10d00aa), one run at a time on this machine. The 1.8 % drop follows the lower forced voltage.

## Failures met

- The first bus put p2 beside iref over 300 um (11.7 fF), so each phase edge drove about 200 nA spikes into iref and the forced voltage read -1.48 % at tt. The phases now lie at the bottom of the bus with a ground track above them, and iref is labelled where it leaves the amplifiers, so its track crosses no phase drop (0.13 fF left, then none).
- With sense between the two phase drops of each T-switch cluster, 1.7 fF reached sense from each phase. Sense now leaves the cluster beyond its ground pin (0.7 fF left).

## Open points

- The layout lowers beta by about 2 %, so the timer runs 1.8 % slow at tt. The frequency must be centred again once the timing capacitors are drawn; no size was changed here.
- The top plate rises later than on the schematic, because delay1 carries about 2.4 fF of wiring (0.8 fF of it the delay capacitor's own plate and via) beside its 3.4 fF capacitor and the next stage's gates. `hold_ra` gives a top-plate delay of 1.37 us at tt and 1.67 us at slow_cold (1.03 and 1.24 us on the schematic), and the plate is up 2.0 us after the reset phase falls at tt. Placing the capacitor over the first stage brought the delay down from 1.50 us at tt. Where the non-overlap gap is shorter, the tap connects to beta while still rising; this costs nothing as long as beta holds the other copy's equal value.
- `hold_ra.sp` stops 2.1 us after its last p2 edge, and its top_done measure then finds no rising edge at slow_cold and at tt with 70 C and 1.6 V (on the schematic it had 0.1 us to spare). With the drawn block in `signoff/tick.toml`, rows beta_hold, null_hold and their low-supply-hot twins are therefore not measured there until the bench runs a few microseconds longer.
- Without its wire loads the schematic's nulling loop settles in 6 periods at fast_hot; the extracted block settles in 3.
- Magic extracts each rppd body as a floating node with about 100 fF to ground and 12 fF to its neighbours. These nodes touch no real net.
- CI must run `make gds` before `signoff run`; it needs KLayout with the kit's PCells (`KLAYOUT_PATH`), which this machine has.
