* probe_dice, given twice
.subckt probe_dice CLK Q VDD VSS
X0 Q CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends probe_dice

.subckt probe_dice CLK Q VDD VSS
X0 Q CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends probe_dice
