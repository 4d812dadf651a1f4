* probe_dice with an inductor
.subckt probe_dice CLK Q VDD VSS
X0 Q CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
L0 Q VSS 1n
.ends probe_dice
