* zx_sedfr_dice_1: scan flip-flop with enable and asynchronous reset, stored
* in two dual interlocked storage cells (DICE). The input multiplexer is built
* twice, one copy for each master write node, and each reset pin drives its
* own pair of pull-ups, one on a write node of each latch.
.SUBCKT zx_sedfr_dice_1 CLK D EN SE SI RESET_B1 RESET_B2 Q Q_N VDD VSS
*.PININFO CLK:I D:I EN:I SE:I SI:I RESET_B1:I RESET_B2:I Q:O Q_N:O VDD:B VSS:B
* clock
MNCB clk_b CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCB clk_b CLK VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNCD clk_buf clk_b VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPCD clk_buf clk_b VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
* multiplexer copy 1: selects, hold from s0, D or hold, then SI, into m0
MNSE1 se_b1 SE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPSE1 se_b1 SE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNEN1 en_b1 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPEN1 en_b1 EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNH1 hold1 s0 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPH1 hold1 s0 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNPD1 pick1 EN D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPPD1 pick1 en_b1 D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNPH1 pick1 en_b1 hold1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPPH1 pick1 EN hold1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMS1 mux1 SE SI VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMS1 mux1 se_b1 SI VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMP1 mux1 se_b1 pick1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMP1 mux1 SE pick1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MPW1 mw1_p mux1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPWC1 m0 clk_buf mw1_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNWC1 m0 clk_b mw1_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNW1 mw1_n mux1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* multiplexer copy 2: selects, hold from s2, D or hold, then SI, into m2
MNSE2 se_b2 SE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPSE2 se_b2 SE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNEN2 en_b2 EN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPEN2 en_b2 EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNH2 hold2 s2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPH2 hold2 s2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNPD2 pick2 EN D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPPD2 pick2 en_b2 D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNPH2 pick2 en_b2 hold2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPPH2 pick2 EN hold2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMS2 mux2 SE SI VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMS2 mux2 se_b2 SI VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNMP2 mux2 se_b2 pick2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPMP2 mux2 SE pick2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MPW2 mw2_p mux2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPWC2 m2 clk_buf mw2_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNWC2 m2 clk_b mw2_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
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
* slave writes, s0 from m1 and s2 from m3
MPV1 sw1_p m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPVC1 s0 clk_b sw1_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNVC1 s0 clk_buf sw1_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNV1 sw1_n m1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPV2 sw2_p m3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPVC2 s2 clk_b sw2_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNVC2 s2 clk_buf sw2_n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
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
* reset drivers: RESET_B1 pulls up m0 and s0, RESET_B2 pulls up m2 and s2
MPRM0 m0 RESET_B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRS0 s0 RESET_B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRM2 m2 RESET_B2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPRS2 s2 RESET_B2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* outputs
MNQ Q s0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQ Q s0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQN Q_N s1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQN Q_N s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
