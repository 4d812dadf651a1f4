* zx_tia_1 sense inverter threshold, DC sweep of A with the feedback gate closed

xdut a en y vdd vss zx_tia_1

* SUPPLIES AND ENABLE
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}

* SWEEP
* Where v(xdut.sense) equals v(a) the feedback gate carries no current, so that
* crossing is the inverter's own threshold even with the gate closed.
va a 0 0
.dc va 0 {vdd} 0.25m

.control
set wr_singlescale
run
wrdata transfer.txt v(a) v(xdut.sense)
.endc

.end
