* zx_xpt_1 cross-check of the characteriser, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.option noinit
.include "../../build/extracted/zx_xpt_1.spice"

vvdd vdd 0 1.2
vvss vss 0 0

* DELAY: A rises in 80 ps (20 % to 80 %), Z falls into 10 fF
xdelay a1 vdd vss z1 vdd vss zx_xpt_1
va1 a1 0 pwl(0 0 100p 0 233.33p 1.2)
cz1 z1 0 10f

* DISABLE: EN falls and EN_B rises in 80 ps, 50 kOhm pulls Z to the other rail
ven en 0 pwl(0 1.2 100p 1.2 233.33p 0)
venb enb 0 pwl(0 0 100p 0 233.33p 1.2)
xrise vdd en enb z2 vdd vss zx_xpt_1
rz2 z2 vdd 50k
cz2 z2 0 10f
xfall vss en enb z3 vdd vss zx_xpt_1
rz3 z3 0 50k
cz3 z3 0 10f

* PAIR ENERGY: each cell has its own supply, and Z starts where the cell drives it
* or leaves it, with no pull
vup up 0 pwl(0 0 100p 0 233.33p 1.2)
vdown down 0 pwl(0 1.2 100p 1.2 233.33p 0)
vvdd4 vdd4 0 1.2
xon_low vss up down z4 vdd4 vss zx_xpt_1
cz4 z4 0 10f
vvdd5 vdd5 0 1.2
xon_high vdd up down z5 vdd5 vss zx_xpt_1
cz5 z5 0 10f
vvdd6 vdd6 0 1.2
xoff_low vss down up z6 vdd6 vss zx_xpt_1
cz6 z6 0 10f
vvdd7 vdd7 0 1.2
xoff_high vdd down up z7 vdd7 vss zx_xpt_1
cz7 z7 0 10f
.ic v(z4)=1.2 v(z5)=0

* OUTPUT CAPACITANCE: driver off, small-signal at the bias of vz8 and vz9
xoff0 vss vss vdd z8 vdd vss zx_xpt_1
xoff1 vdd vss vdd z9 vdd vss zx_xpt_1
vz8 z8 0 dc 0 ac 1
vz9 z9 0 dc 0 ac 1

.control
tran 0.1p 1n 0 1p

* ngspice's own meas, its lines kept out of the log
meas tran delay_fall trig v(a1) val=0.6 rise=1 targ v(z1) val=0.6 fall=1 > meas.txt
meas tran slew_fall trig v(z1) val=0.96 fall=1 targ v(z1) val=0.24 fall=1 >> meas.txt
meas tran start_rise find v(z2) at=50p >> meas.txt
meas tran start_fall find v(z3) at=50p >> meas.txt
let rise_target = start_rise + 0.12
let fall_target = start_fall - 0.12
meas tran disable_rise trig v(en) val=0.6 fall=1 targ v(z2) val=$&rise_target rise=1 >> meas.txt
meas tran disable_fall trig v(en) val=0.6 fall=1 targ v(z3) val=$&fall_target fall=1 >> meas.txt

* supply energy over the run, less the leakage of the starting state
foreach index 4 5 6 7
  meas tran charge$index integ i(vvdd$index) from=0 to=1n >> meas.txt
  meas tran idle$index find i(vvdd$index) at=50p >> meas.txt
end
let energy_on_low = -1.2 * (charge4 - idle4 * 1n)
let energy_on_high = -1.2 * (charge5 - idle5 * 1n)
let energy_off_low = -1.2 * (charge6 - idle6 * 1n)
let energy_off_high = -1.2 * (charge7 - idle7 * 1n)

echo "delay_fall = $&delay_fall"
echo "slew_fall = $&slew_fall"
echo "start_rise = $&start_rise"
echo "start_fall = $&start_fall"
echo "disable_rise = $&disable_rise"
echo "disable_fall = $&disable_fall"
echo "energy_on_low = $&energy_on_low"
echo "energy_on_high = $&energy_on_high"
echo "energy_off_low = $&energy_off_low"
echo "energy_off_high = $&energy_off_high"

foreach bias 0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2
  alter vz8 dc = $bias
  alter vz9 dc = $bias
  ac lin 1 1e6 1e6
  let c_a0 = -imag(i(vz8)) / (2 * pi * 1e6)
  let c_a1 = -imag(i(vz9)) / (2 * pi * 1e6)
  echo "zcap_a0_$bias = $&c_a0"
  echo "zcap_a1_$bias = $&c_a1"
end
quit
.endc
.end
