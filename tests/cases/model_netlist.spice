* two cells for the netlist reader
.subckt ladder vdd vss top
xr1 top mid vss rppd w=0.5u l=984u
xr2 mid vss vss rppd w=0.5u l=984u
xdummy vss vss vss rppd w=0.5u l=984u
xc1 top vss cap_cmim w=5u l=5u
xc2 top vss cap_cmim w=5u l=5u
cw top mid 2f
xunit mid vss unit
.ends ladder
.subckt unit a b
xc a b cap_cmim w=10u
+ l=10u
.ends unit
.subckt wakeup_timer vdd vss clk_out
xladder vdd vss clk_out ladder
.ends wakeup_timer
.include other.spice
