# Comparator overdrive and offset: failures met

Each case below was seen in a schematic run of `benches/comparator.sp` at tt, or in a scratch deck built from it.

## Mirror diode left behind by the ramp

The first version had the mirror diode on the inn side with nothing else feeding it. That side is off during the ramp, so the diode node decayed to a few millivolts. Near the crossing it sat 90 mV below its operating point and the mirror sank a tenth of the inn-side current. The overdrive was 31 mV at tt.

We added keep-alive sources (0.25 nA each) into the diode node and into n1. The overdrive fell to 13 mV.

## Clamp too far above the trip

With the gain device eight clamp widths wide, n1 had to fall 80 mV from the clamp before the second stage let go. At nA the node follows the input only while the clamp current is well above about 0.2 nA. Below that it lags, and the overdrive stayed at 13 mV.

Bringing the trip closer to the clamp (three clamp widths) gave -1.3 to 4.5 mV over the three corners at 1.6 and 2.0 V.

## Offset of the clamp and gain device

That version relied on the clamp-to-gain ratio alone to trip ahead of the crossing, by about 16 mV as judged from the offset spread. The clamp (0.5u/1u) and the gain device (1.5u/1u) carry about 30 % of ratio error, so six mismatch samples gave 5 mV of offset.

We made both larger (2u/2u and 10u/2u, five widths apart) and moved most of the advance into the difference of the keep-alive sources, which are long PMOS devices. Twenty samples give 2.2 mV rms. The overdrive is 2.2 to 4.6 mV at the three corners.

## Slow enable inverter

The enable inverter was first starved at 1 nA. enb then took 8 us to rise, out stayed high for 8.5 us after enable fell, and the tail was still on when the bench reset inp. inn moved by -0.57 mV. The limiter now passes tens of nA and out falls within 1 us. The largest kick is -0.29 mV.

## Bench start-up

At the default gmin the operating point failed and ngspice fell back to a transient operating point. The bias line then started at 1.70 V instead of 1.32 V and took about 200 us to settle, and the comparator drew 3 nA while disabled. With `gmin=1e-15` the operating point converges at every corner. The bench also waits 100 us before enable rises.

A scratch deck with six comparators on one bench bias line stopped with "timestep too small" on the bias node near the trips. Each copy got its own bias diode and the run completed.
