* two cells with the kit's pin conventions
.subckt inv Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt dff Q QN CLK
+ D VDD VSS
.ends
