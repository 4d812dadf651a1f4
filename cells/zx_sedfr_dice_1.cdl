* zx_sedfr_dice_1: scan flip-flop with enable and asynchronous reset, stored
* in two dual interlocked storage cells (DICE). The input multiplexer is built
* twice, one copy for each master write node, and each reset pin drives its
* own pair of pull-ups, one on a write node of each latch.
.SUBCKT zx_sedfr_dice_1 CLK D EN SE SI RESET_B1 RESET_B2 Q Q_N VDD VSS
*.PININFO CLK:I D:I EN:I SE:I SI:I RESET_B1:I RESET_B2:I Q:O Q_N:O VDD:B VSS:B
* scan or data, shared by both copies: data = SE ? SI : D
MNSB se_b SE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPSB se_b SE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNDS data SE SI VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPDS data se_b SI VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNDD data se_b D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPDD data SE D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* copy 1: hold select sel1 = !(SE | EN), hold from s0, write into m0
MNSS1 sel1 SE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNSE1 sel1 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPSS1 nor1 SE VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPSE1 sel1 EN nor1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNL1 load1 sel1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPL1 load1 sel1 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNH1 hold1 s0 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPH1 hold1 s0 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMD1 mux1 load1 data VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMD1 mux1 sel1 data VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMH1 mux1 sel1 hold1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMH1 mux1 load1 hold1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MPW1 mw1_p mux1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPWC1 m0 clk_m1 mw1_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNWC1 m0 clk_b1 mw1_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW1 mw1_n mux1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* copy 2: hold select sel2 = !(SE | EN), hold from s2, write into m2
MNSS2 sel2 SE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNSE2 sel2 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPSS2 nor2 SE VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPSE2 sel2 EN nor2 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNL2 load2 sel2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPL2 load2 sel2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNH2 hold2 s2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPH2 hold2 s2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMD2 mux2 load2 data VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMD2 mux2 sel2 data VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMH2 mux2 sel2 hold2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMH2 mux2 load2 hold2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MPW2 mw2_p mux2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPWC2 m2 clk_m2 mw2_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNWC2 m2 clk_b2 mw2_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW2 mw2_n mux2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* master latch, transparent while CLK is low
MPM0 m0 m3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNM0 m0 m1 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPM1 m1 m0 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNM1 m1 m2 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPM2 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNM2 m2 m3 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPM3 m3 m2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNM3 m3 m0 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
* slave write 1: s0 from m1 while CLK is high
MPV1 sw1_p m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPVC1 s0 clk_b1 sw1_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNVC1 s0 clk_s1 sw1_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV1 sw1_n m1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* slave write 2: s2 from m3 while CLK is high
MPV2 sw2_p m3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPVC2 s2 clk_b2 sw2_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNVC2 s2 clk_s2 sw2_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV2 sw2_n m3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* slave latch
MPS0 s0 s3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNS0 s0 s1 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPS1 s1 s0 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNS1 s1 s2 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPS2 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNS2 s2 s3 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
MPS3 s3 s2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNS3 s3 s0 VSS VSS sg13_lv_nmos m=1 w=0.20u l=0.13u ng=1
* clocks, one set for each copy: clk_b from CLK, then clk_s for the slave
* write nMOS and clk_m for the master write pMOS, each inverted from clk_b
MNCB1 clk_b1 CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCB1 clk_b1 CLK VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCS1 clk_s1 clk_b1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCS1 clk_s1 clk_b1 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCM1 clk_m1 clk_b1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCM1 clk_m1 clk_b1 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCB2 clk_b2 CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCB2 clk_b2 CLK VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCS2 clk_s2 clk_b2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCS2 clk_s2 clk_b2 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCM2 clk_m2 clk_b2 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCM2 clk_m2 clk_b2 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
* reset drivers: RESET_B1 pulls up m0 and s0, RESET_B2 pulls up m2 and s2
MPRM0 m0 RESET_B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRS0 s0 RESET_B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRM2 m2 RESET_B2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRS2 s2 RESET_B2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* outputs, Q from s2 and Q_N from s1
MNQ Q s2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQN Q_N s1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQN Q_N s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
