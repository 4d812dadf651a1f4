* zx_sedfr_dice_1 strike cross-check, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.option noinit seed=1 klu method=gear
.include "../../build/extracted/zx_sedfr_dice_1.spice"
.include "sg13g2_stdcell.spice"

vvdd vdd 0 1.2
vvss vss 0 0

* FLIP-FLOP
* Holding 0 with the clock low: SE = EN = 0, and D and SI at 1 so that any
* wrong selection would write it
xdut clk d en se si reset_b1 reset_b2 q q_n vdd vss zx_sedfr_dice_1
vclk clk 0 0
vd d 0 1.2
vsi si 0 1.2
ven en 0 0
vse se 0 0
.ic v(xdut.s1)=0 v(xdut.s3)=0 v(xdut.s0)=1.2 v(xdut.s2)=1.2
.ic v(xdut.m1)=0 v(xdut.m3)=0 v(xdut.m0)=1.2 v(xdut.m2)=1.2

* RESET NETS
* Each on its own sg13g2_buf_1 with 19 more reset pins of 2.464 fF and 50 fF
* of wire
xbuf1 reset_b1 in1 vdd vss sg13g2_buf_1
vin1 in1 0 1.2
cnet1 reset_b1 0 96.82f
xbuf2 reset_b2 in2 vdd vss sg13g2_buf_1
vin2 in2 0 1.2
cnet2 reset_b2 0 96.82f

* STRIKE
* 100 fC with 5 ps and 50 ps time constants: 100 fC / 45 ps = 2.2222 mA,
* drawn from s2 (at 1) to ground at 0.2 ns
istrike xdut.s2 0 exp(0 2.22222m 0.2n 5p 0.2n 50p)

* CHARGE
* The same pulse takes 100 fC from 1 pF, 100 mV
icharge charge 0 exp(0 2.22222m 0.2n 5p 0.2n 50p)
ccharge charge 0 1p
rcharge charge 0 1e12
.ic v(charge)=1.2

.control
* ngspice's meas lines go to meas.txt, out of the log
echo "meas" > meas.txt
tran 1p 2.2n 0 1p
meas tran s2_lowest min v(xdut.s2) from=0.2n to=2.2n >> meas.txt
meas tran charge_end find v(charge) at=2.2n >> meas.txt
meas tran q_up when v(q)=0.6 rise=1 >> meas.txt
meas tran q_down when v(q)=0.6 fall=1 >> meas.txt
let q_wrong = q_down - q_up
let last = length(time) - 1
let q_end = v(q)[last]
let q_n_end = v(q_n)[last]
let s0_end = v(xdut.s0)[last]
let s1_end = v(xdut.s1)[last]
let s2_end = v(xdut.s2)[last]
let s3_end = v(xdut.s3)[last]
let m0_end = v(xdut.m0)[last]
let m1_end = v(xdut.m1)[last]
let m2_end = v(xdut.m2)[last]
let m3_end = v(xdut.m3)[last]
echo "s2_lowest = $&s2_lowest"
echo "charge_end = $&charge_end"
echo "q_wrong = $&q_wrong"
echo "q_end = $&q_end"
echo "q_n_end = $&q_n_end"
echo "s0_end = $&s0_end"
echo "s1_end = $&s1_end"
echo "s2_end = $&s2_end"
echo "s3_end = $&s3_end"
echo "m0_end = $&m0_end"
echo "m1_end = $&m1_end"
echo "m2_end = $&m2_end"
echo "m3_end = $&m3_end"
quit
.endc
.end
