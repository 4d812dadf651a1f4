* zx_sedfr_dice_1 cross-check of the characteriser, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.option noinit seed=1
.include "../../build/extracted/zx_sedfr_dice_1.spice"

vvdd vdd 0 1.2
vvss vss 0 0

* FLIP-FLOP
* SE = 0, EN = 1, SI = 0 and both reset pins high, so D is loaded. Q starts at
* 0 with D low in the master. The control section shapes CLK and D.
xdut clk d vdd vss vss vdd vdd q q_n vdd vss zx_sedfr_dice_1
vclk clk 0 pwl(0 0 10n 0)
vd d 0 pwl(0 0 10n 0)
cq q 0 1f
cq_n q_n 0 1f
.ic v(xdut.s1)=0 v(xdut.s3)=0 v(xdut.s0)=1.2 v(xdut.s2)=1.2
.ic v(xdut.m1)=0 v(xdut.m3)=0 v(xdut.m0)=1.2 v(xdut.m2)=1.2

.control
* ngspice's meas lines go to meas.txt, out of the log
echo "meas" > meas.txt

* SETUP SWEEP
* D crosses 50 % at 250 ps and CLK the setup time later, each in 83.3 ps (50 ps
* from 20 % to 80 %), and the run ends 1.5 ns after the clock. Run 0 has 1.6 ns
* of setup and gives the settling times, the others step from 350 ps by 5 ps.
* meas is asked for a last crossing only where Q ends above 90 % or Q_N below
* 10 % of the supply, because a meas that finds nothing stops the check.
let steps = 50
let k = 0
while k <= steps
  if k eq 0
    let setup = 1.6e-9
  else
    let setup = 350e-12 + 5e-12 * (k - 1)
  end
  let clock_start = 250e-12 + setup - 41.667e-12
  let clock_end = 250e-12 + setup + 41.667e-12
  let stop = 250e-12 + setup + 1.5e-9
  alter @vd[pwl] = [ 0 0 208.333e-12 0 291.667e-12 1.2 10e-9 1.2 ]
  alter @vclk[pwl] = [ 0 0 $&clock_start 0 $&clock_end 1.2 10e-9 1.2 ]
  tran 5p $&stop 0 5p
  meas tran clock when v(clk)=0.6 rise=1 >> meas.txt
  let q_end = v(q)[length(time) - 1]
  let q_n_end = v(q_n)[length(time) - 1]
  echo "setup_$&k = $&setup"
  echo "clock_$&k = $&clock"
  echo "q_end_$&k = $&q_end"
  echo "q_n_end_$&k = $&q_n_end"
  if q_end > 1.08
    meas tran q_settle when v(q)=1.08 rise=last >> meas.txt
    echo "q_settle_$&k = $&q_settle"
  end
  if q_n_end < 0.12
    meas tran q_n_settle when v(q_n)=0.12 fall=last >> meas.txt
    echo "q_n_settle_$&k = $&q_n_settle"
  end
  destroy all
  let k = k + 1
end

* CLOCK TO Q
* Both outputs into 10 fF, CLK rising in 133.3 ps (80 ps from 20 % to 80 %).
* The first run captures 1 with the clock at 2 ns. The second does the same,
* then D falls, CLK falls, and the clock at 4 ns captures 0. Each data edge is
* 1.6 ns or more ahead of its clock, where Q's delay no longer depends on it.
* Each run prints the samples of CLK and Q on either side of 0.6 V at its
* last clock edge.
alter cq = 10f
alter cq_n = 10f
foreach capture 1 0
  if $capture eq 1
    set edge = rise
    alter @vclk[pwl] = [ 0 0 1.933333e-9 0 2.066667e-9 1.2 10e-9 1.2 ]
    alter @vd[pwl] = [ 0 0 208.333e-12 0 291.667e-12 1.2 10e-9 1.2 ]
    let edge_start = 1.5e-9
    let stop = 2.8e-9
  else
    set edge = fall
    alter @vclk[pwl] = [ 0 0 1.933333e-9 0 2.066667e-9 1.2 2.6e-9 1.2 2.683333e-9 0 3.933333e-9 0 4.066667e-9 1.2 10e-9 1.2 ]
    alter @vd[pwl] = [ 0 0 208.333e-12 0 291.667e-12 1.2 2.3e-9 1.2 2.383333e-9 0 10e-9 0 ]
    let edge_start = 3.5e-9
    let stop = 4.8e-9
  end
  tran 1p $&stop 0 1p
  let n = length(time)

  * first samples past 0.6 V after the edge starts, CLK rising, Q as captured
  let k = 0
  while k < n
    if (time[k] > edge_start) & (v(clk)[k] >= 0.6)
      break
    end
    let k = k + 1
  end
  let t0 = time[k - 1]
  let v0 = v(clk)[k - 1]
  let t1 = time[k]
  let v1 = v(clk)[k]
  echo "clk_time0_$edge = $&t0"
  echo "clk_value0_$edge = $&v0"
  echo "clk_time1_$edge = $&t1"
  echo "clk_value1_$edge = $&v1"
  let sign = 2 * $capture - 1
  let k = 0
  while k < n
    if (time[k] > edge_start) & (sign * (v(q)[k] - 0.6) >= 0)
      break
    end
    let k = k + 1
  end
  let t0 = time[k - 1]
  let v0 = v(q)[k - 1]
  let t1 = time[k]
  let v1 = v(q)[k]
  echo "q_time0_$edge = $&t0"
  echo "q_value0_$edge = $&v0"
  echo "q_time1_$edge = $&t1"
  echo "q_value1_$edge = $&v1"
  destroy all
end
quit
.endc
.end
