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
* Every input has its own source. They start at SE = 0, EN = 1, SI = 0 and
* both reset pins high, so D is loaded, and Q starts at 0 with D low in the
* master. The control section shapes CLK and D, and the other inputs only in
* the capacitance runs.
xdut clk d en se si reset_b1 reset_b2 q q_n vdd vss zx_sedfr_dice_1
vclk clk 0 pwl(0 0 10n 0)
vd d 0 pwl(0 0 10n 0)
ven en 0 pwl(0 1.2 10n 1.2)
vse se 0 pwl(0 0 10n 0)
vsi si 0 pwl(0 0 10n 0)
vreset_b1 reset_b1 0 pwl(0 1.2 10n 1.2)
vreset_b2 reset_b2 0 pwl(0 1.2 10n 1.2)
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

* CAPACITANCE
* Each run clears the cell with both reset pins low, which is also the state
* that the .ic lines give, and releases them at 0.5 ns. CLK rises at 2 ns and
* loads Q. The measured edges start at 4 ns and 6 ns, straight ramps of
* 133.3 ps (80 ps from 20 % to 80 %), and Q and Q_N keep their 10 fF.
*   run 1  SE falls, then rises, with CLK 1, D 0, EN 1, SI 1 and Q 1
*   run 2  SE rises, then falls, with CLK 1, D 1, EN 0, SI 0 and Q 0
*   run 3  CLK falls, then rises, with D 0, EN 1, SE 1, SI 1 and Q 1
*   run 4  D rises at 4 ns with CLK high, then CLK falls with D 1, EN 1, SE 0,
*          SI 0 and Q 0, and the master takes the 1
* The charge through the pin's source is integrated from 50 ps before each
* edge to 1.4 ns after its start. The currents at the window ends give the
* static current, and the extremes of Q and Q_N show that no output moves.
* Steps of 2 ps give the charges of 1 ps steps within 0.01 % in about half
* the time.
foreach run 1 2 3 4
  alter @vreset_b1[pwl] = [ 0 0 0.5e-9 0 0.633333e-9 1.2 10e-9 1.2 ]
  alter @vreset_b2[pwl] = [ 0 0 0.5e-9 0 0.633333e-9 1.2 10e-9 1.2 ]
  alter @vclk[pwl] = [ 0 0 1.933333e-9 0 2.066667e-9 1.2 10e-9 1.2 ]
  let first = 4e-9
  if $run eq 1
    set pin = se
    set state = a
    set edges = ( fall rise )
    alter @vd[pwl] = [ 0 0 10e-9 0 ]
    alter @ven[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vsi[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vse[pwl] = [ 0 1.2 4e-9 1.2 4.133333e-9 0 6e-9 0 6.133333e-9 1.2 10e-9 1.2 ]
  end
  if $run eq 2
    set pin = se
    set state = b
    set edges = ( rise fall )
    alter @vd[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @ven[pwl] = [ 0 0 10e-9 0 ]
    alter @vsi[pwl] = [ 0 0 10e-9 0 ]
    alter @vse[pwl] = [ 0 0 4e-9 0 4.133333e-9 1.2 6e-9 1.2 6.133333e-9 0 10e-9 0 ]
  end
  if $run eq 3
    set pin = clk
    set state = c
    set edges = ( fall rise )
    alter @vd[pwl] = [ 0 0 10e-9 0 ]
    alter @ven[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vsi[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vse[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vclk[pwl] = [ 0 0 1.933333e-9 0 2.066667e-9 1.2 4e-9 1.2 4.133333e-9 0 6e-9 0 6.133333e-9 1.2 10e-9 1.2 ]
  end
  if $run eq 4
    set pin = clk
    set state = d
    set edges = ( fall )
    let first = 6e-9
    alter @vd[pwl] = [ 0 0 4e-9 0 4.133333e-9 1.2 10e-9 1.2 ]
    alter @ven[pwl] = [ 0 1.2 10e-9 1.2 ]
    alter @vsi[pwl] = [ 0 0 10e-9 0 ]
    alter @vse[pwl] = [ 0 0 10e-9 0 ]
    alter @vclk[pwl] = [ 0 0 1.933333e-9 0 2.066667e-9 1.2 6e-9 1.2 6.133333e-9 0 10e-9 0 ]
  end
  tran 2p 7.5e-9 0 2p

  let start = first
  foreach edge $edges
    set name = "{$pin}_{$edge}_{$state}"
    let from = start - 50e-12
    let to = start + 1.4e-9
    meas tran charge integ i(v{$pin}) from=$&from to=$&to >> meas.txt
    meas tran current0 find i(v{$pin}) at=$&from >> meas.txt
    meas tran current1 find i(v{$pin}) at=$&to >> meas.txt
    meas tran q_min min v(q) from=$&from to=$&to >> meas.txt
    meas tran q_max max v(q) from=$&from to=$&to >> meas.txt
    meas tran q_n_min min v(q_n) from=$&from to=$&to >> meas.txt
    meas tran q_n_max max v(q_n) from=$&from to=$&to >> meas.txt
    echo "{$name}_charge = $&charge"
    echo "{$name}_from = $&from"
    echo "{$name}_to = $&to"
    echo "{$name}_current0 = $&current0"
    echo "{$name}_current1 = $&current1"
    echo "{$name}_q_min = $&q_min"
    echo "{$name}_q_max = $&q_max"
    echo "{$name}_q_n_min = $&q_n_min"
    echo "{$name}_q_n_max = $&q_n_max"
    let start = start + 2e-9
  end
  destroy all
end
quit
.endc
.end
