# Clock gate of the digital wrapper

`tick` is the timer clock passed through a clock gate whose enable is `enable_sync & ready`. Both flip-flops change just after a rising edge, while the gate's latch is closed, and the latch opens in the low phase, where the AND holds `tick` low. A tick is therefore always one whole high phase.

## Latch and AND as separate cells

The first cut used an sg13g2_dllrq_1 latch on the inverted clock and an sg13g2_and2_1, both instantiated in the RTL. The latch's reset held `tick` low at power-up. The flow placed the latch and the AND on different leaves of the clock tree, and OpenSTA infers no clock gating check on a plain AND, so nothing timed the latch's opening against the fall of the AND's clock input. A skew larger than the latch's delay (0.15 to 0.23 ns at the fast corner) would let a new enable through while the clock was still high. `set_data_check` between the AND's pins paired the wrong clock edges because the data start at a latch.

## Fix

The gate is now the kit's sg13g2_lgcp_1. Its Liberty marks it as an integrated clock gate with setup and hold on GATE against CLK, so the flow and the timing report time the enable against the clock (hold slack 0.159 ns at the fast corner with the 5 % derate, the worst of the block, `signoff sim signoff/tick.toml flow` on the working tree of branch `logic`). The cell is on the platform's do-not-use list for synthesis, which does not touch an instantiated cell.

Its latch has no reset. When VDDD comes up in a high phase of the clock, the latch holds its power-up state until the clock falls, so `tick` would be unknown for up to half a period while `rst_n` is still low. An AND with the synchronised reset (`reset_mask`) holds `tick` low until then. `reset_n` can rise only on a rising edge after a low phase, and in that low phase the latch has loaded 0, so the mask never cuts or starts a pulse when reset is released. The bench's `vdd_first` order brings VDDD up in a high phase for this case. A scratch copy of the RTL without the mask counted 119 unknown outputs in that order.
