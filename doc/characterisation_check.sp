* zx_xpt_1 cross-check of the characteriser, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.include "../../build/extracted/zx_xpt_1.spice"

* DELAY: A rises in 80 ps (20 % to 80 %), Z falls into 10 fF
xdelay a1 vdd vss z1 vdd vss zx_xpt_1
vvdd vdd 0 1.2
vvss vss 0 0
va1 a1 0 pwl(0 0 100p 0 233.33p 1.2)
cz1 z1 0 10f

* OUTPUT CAPACITANCE: driver off, small-signal at the bias of vz2 and vz3
xoff0 vss vss vdd z2 vdd vss zx_xpt_1
xoff1 vdd vss vdd z3 vdd vss zx_xpt_1
vz2 z2 0 dc 0 ac 1
vz3 z3 0 dc 0 ac 1

.control
tran 0.1p 1.5n 0 1p
meas tran delay_fall trig v(a1) val=0.6 rise=1 targ v(z1) val=0.6 fall=1
meas tran slew_fall trig v(z1) val=0.96 fall=1 targ v(z1) val=0.24 fall=1
foreach bias 0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2
  alter vz2 dc = $bias
  alter vz3 dc = $bias
  ac lin 1 1e6 1e6
  let c_a0 = -imag(i(vz2)) / (2 * pi * 1e6)
  let c_a1 = -imag(i(vz3)) / (2 * pi * 1e6)
  echo bias $bias c_a0 $&c_a0 c_a1 $&c_a1
end
quit
.endc
.end
