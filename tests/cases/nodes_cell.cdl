* DICE latch with a pass-gate write at m0 and m2 and two reset drivers
.SUBCKT nodes_cell D CLK RESET_B Q
+ VDD VSS
MP0 m0 m3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 m0 m1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
MP1 m1 m0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 m1 m2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
MP2 m2 m1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN2 m2 m3 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
MP3 m3 m2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN3 m3 m0 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* write and reset
MW0 m0 CLK d_b VSS sg13_lv_nmos w=0.42u l=0.13u
MW2 m2 CLK
+ d_b VSS sg13_lv_nmos w=0.42u l=0.13u
MND d_b D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPD d_b D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNR1 rst1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPR1 rst1 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNR2 rst2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPR2 rst2 RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MRM0 m0 rst1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MRM2 m2 rst2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MQ Q m1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
