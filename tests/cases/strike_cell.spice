* probe_dice, a cut-down flop for the strike bench
.subckt probe_dice CLK D SI RESET_B1 RESET_B2 Q Q_N VDD VSS
X0 s0 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 s0 CLK
+ mux VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Q s1 VDD VDD sg13_lv_pmos w=0.3u
+ l=0.13u
X3 Q_N s0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 s1 VSS 1.2e-16
C1 mux D 3e-17
.ends probe_dice

.subckt sg13g2_buf_1 X A VDD VSS
X0 net1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 net1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 X net1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X3 X net1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends sg13g2_buf_1
