# The VDDD domain in osc

`osc` counts the power of both supplies. The first pass is the whole timer as before, with `level_down` on `clk_out` and the cells on the wrapper's clock port (the root buffer of the routed tree) as its load. The shifter's supply is counted there. The load cells sit on a supply that is not counted, because the second pass counts them.

The second pass swaps the circuit (`alterparam wrapper_pass=1` and `reset`, which switches the deck's `.if` block) for the routed wrapper alone, from `make wrapper-spice`. A copy of the timer's output buffer and a shifter on their own supply clock it through reset and the ready count with nineteen 1 us cycles, then for one period with the high time and period that the first pass measured. The wrapper's power is its mean supply current over that period, so it includes its switching at the timer's rate. Figures are printed only when the pass reached its end with `ready` high and a full tick in the period.

| Figure | Supply |
|---|---|
| vdd_power_nw | VDD, the timer |
| shifter_power_nw | VDDD, `level_down` with its load's gate charge |
| wrapper_power_nw | VDDD, the routed wrapper |
| vddd_power_nw | shifter and wrapper |
| power_nw | both supplies, judged by the power rows |

## Cost of the wrapper pass

Simulating the wrapper beside the timer at every time point would have doubled the transistor count of the run. The separate pass was still too slow at first. The figures below come from scratch copies of the deck that `signoff sim` wrote for `osc` at tt on the working tree of branch `logic`.

- On the deck's options (gear, reltol 1e-5, abstol 1e-14, chgtol 1e-16) the pass took 17,171 points and 107 s of CPU, about 400 points an edge on the standard cells.
- Setting the flip-flops' outputs with `.ic` to skip the ready count did not hold their state, and `ready` read 0 at the end.
- reltol 1e-3 read the current 4 % high, and reltol 1e-4 and 3e-3 stopped with "timestep too small".
- With the clock straight from a pulse source, abstol 1e-12, chgtol 1e-14 and reltol 3e-5 read the current of the deck's options within 0.01 % in 3,672 points. Through the output-buffer copy and the shifter, as in the deck, they took 5,032 points and 47 s, and trapezoidal steps 3,732 points and 31 s, within 0.05 % of gear.

The pass therefore runs with `method=trap abstol=1e-12 chgtol=1e-14 reltol=3e-5`. The load cell on the shifter adds about 1,400 points to the first pass, and the shifter itself about 850.

The wrapper's leakage follows the state of its count. A scratch run with seventeen fast cycles, whose count stands at another value in the measured period, read 2.3 % less. The count wraps on through all sixteen states in operation, so the figure is good to about that.

## Other corners

Scratch copies of the wrapper pass with the headers of the other corners, and the periods of the README's `osc` figures, ran to the end on the same options. The wrapper drew 0.56 nW at slow_cold and 234 nW at fast_hot (ff, 70 C, 1.32 V), where the standard cells' leakage is about 37 times that at tt. The power rows are judged at tt only.
