# Leakage of the digital wrapper

The wrapper runs from VDDD at all times, and at 1 kHz its power is almost all leakage. The timer itself draws 35.7 nW at tt against the 45 nW stretch goal, so every cell of the wrapper counts. The typical Liberty gives about 510 pW for an sg13g2_dfrbpq_1, 390 pW for the clock gate, 110 pW for a buf_1 and 60 to 190 pW for a gate.

## First cut

The first routed wrapper had nine flip-flops (two-stage synchronisers for `rst_n` and `enable`, the four-bit count and `ready`), a latch with reset and an AND as the clock gate, four port buffers, six sg13g2_buf_2 and a dummy load in the clock tree, and fourteen gates. The sum of their Liberty leakage was about 8.4 nW, which alone would have put the timer at 44 nW.

Causes:

- Two-stage synchronisers add a flip-flop each for nothing. The next sampling edge is at least 370 us away, so a metastable first stage has settled long before anything reads it.
- The count stopped at ready, which cost three gates of enable logic.
- The flow buffered every port (`buffer_ports`).
- The clock tree builder kept the AND of the clock gate apart from the registers and gave it a tree of its own, and it used buf_2 and a dummy load to balance the two.

## Fix

- One stage for each synchroniser, and a count that wraps on after ready (`ready <= ready | &count`).
- `DONT_BUFFER_PORTS = 1`, since every port sees a single pin.
- `CTS_ARGS` with `-buf_list sg13g2_buf_1 -dont_use_dummy_load -no_insertion_delay`. The tree is now a root and two leaves of buf_1.
- The kit's integrated clock gate in place of the latch and AND (see `tick_ctrl-clock-gate.md`).

The routed wrapper now has 22 cells, about 5.7 nW from the typical Liberty. In the wrapper pass of `osc` at tt it draws 6.38 nW (27 C, including its switching at the timer's period), so the timer reads 42.15 nW from both supplies.

## Floorplan

With fewer cells, a core sized by `CORE_UTILIZATION` shrank below 53 um and the stock power grid failed (PDN-0185, no room for the TopMetal2 straps at their 13.6 um offset). The core is now fixed at 64.32 by 60.48 um on the site grid inside a 100 um die.
