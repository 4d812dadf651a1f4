* probe_dice with an antenna diode and a poly resistor, both kit subcircuits
.subckt probe_dice CLK Q VDD VSS
X0 Q CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 CLK VSS dantenna l=0.78u w=0.78u
X2 Q out VSS rppd w=0.5u l=2u
.ends probe_dice
