* zx_sedfr_dice_1 reset pins on the extracted cell, slow corner
* Run from doc/ after make extract, with PDK=ihp-sg13g2 and the kit's .spiceinit copied here: ngspice -b zx_sedfr_dice_1_reset.sp, values in ../build/zx_sedfr_dice_1_reset.txt
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.temp 125
.option noinit
.include "../build/extracted/zx_sedfr_dice_1.spice"

vvdd vdd 0 1.08
vvss vss 0 0

xdut clk d en se si reset_b1 reset_b2 q q_n vdd vss zx_sedfr_dice_1

* CLOCK
vclk clk 0 pulse(0 1.08 3n 30p 30p 2.97n 6n)

* DATA
* EN is high only across the loading edges at 3, 27, 39 and 51 ns, to keep the
* hold path running through every other edge and every low phase.
vse se 0 0
vsi si 0 0
ven en 0 pwl(0 1.08 4.5n 1.08 4.53n 0 22n 0 22.03n 1.08 28n 1.08 28.03n 0
+ 34n 0 34.03n 1.08 40n 1.08 40.03n 0 48.5n 0 48.53n 1.08 52n 1.08 52.03n 0
+ 61.5n 0 61.53n 1.08 64n 1.08 64.03n 0 73.5n 0 73.53n 1.08 76n 1.08 76.03n 0)
vd d 0 pwl(0 1.08 22n 1.08 22.03n 0 34n 0 34.03n 1.08)

* RESET PINS
* Both pins start low to give the operating point a defined state.
vrb1 reset_b1 0 pwl(0 0 1n 0 1.03n 1.08
+ 9.5n 1.08 9.53n 0 9.7n 0 9.73n 1.08
+ 12.5n 1.08 12.53n 0 12.7n 0 12.73n 1.08
+ 30.5n 1.08 30.53n 0 30.7n 0 30.73n 1.08
+ 45.5n 1.08 45.53n 0 45.9n 0 45.93n 1.08
+ 54.5n 1.08 54.53n 0 54.9n 0 54.93n 1.08
+ 69.5n 1.08 69.53n 0 69.7n 0 69.73n 1.08
+ 78.5n 1.08 78.53n 0 78.7n 0 78.73n 1.08)
vrb2 reset_b2 0 pwl(0 0 1n 0 1.03n 1.08
+ 15.5n 1.08 15.53n 0 15.7n 0 15.73n 1.08
+ 18.5n 1.08 18.53n 0 18.7n 0 18.73n 1.08
+ 45.5n 1.08 45.53n 0 45.9n 0 45.93n 1.08
+ 54.5n 1.08 54.53n 0 54.9n 0 54.93n 1.08
+ 69.5n 1.08 69.53n 0 69.7n 0 69.73n 1.08
+ 78.5n 1.08 78.53n 0 78.7n 0 78.73n 1.08)

.control
tran 1p 84n 0 10p

* ONE PIN ALONE, Q STAYS
meas tran q_before_b1 find v(q) at=9.4n > ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_b1_clk_high find v(q) at=11.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_b1_clk_high find v(q_n) at=11.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_b1_clk_low find v(q) at=14.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_b1_clk_low find v(q_n) at=14.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_b2_clk_high find v(q) at=17.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_b2_clk_high find v(q_n) at=17.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_b2_clk_low find v(q) at=20.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_b2_clk_low find v(q_n) at=20.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_before_b1_stored_0 find v(q) at=30.4n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_b1_stored_0_clk_low find v(q) at=32.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_b1_stored_0_clk_low find v(q_n) at=32.7n >> ../build/zx_sedfr_dice_1_reset.txt

* BOTH PINS, Q CLEARED
meas tran q_before_both_clk_high find v(q) at=45.4n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_both_clk_high find v(q) at=47.9n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_both_clk_high find v(q_n) at=47.9n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_before_both_clk_low find v(q) at=54.4n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_both_clk_low find v(q) at=56.9n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_both_clk_low find v(q_n) at=56.9n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_both_next_edge find v(q) at=59.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_both_next_edge find v(q_n) at=59.7n >> ../build/zx_sedfr_dice_1_reset.txt

* BOTH PINS FOR 200 PS ONLY
meas tran q_before_short_clk_high find v(q) at=69.4n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_short_clk_high find v(q) at=71.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_short_clk_high find v(q_n) at=71.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_before_short_clk_low find v(q) at=78.4n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran q_after_short_clk_low find v(q) at=80.7n >> ../build/zx_sedfr_dice_1_reset.txt
meas tran qn_after_short_clk_low find v(q_n) at=80.7n >> ../build/zx_sedfr_dice_1_reset.txt
quit
.endc
.end
