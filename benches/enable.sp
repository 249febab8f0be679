en toggled across every phase of a cycle and in 10 ps steps around ramp b's crossing
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* steady clock: nominal period and the time from en to ramp b's first crossing
save v(sup) v(en) v(clk) v(xdut.cmp_b)
tran 2p 60n 0 $&tmax
wrdata calibration.txt v(sup) v(en) v(clk)
let supply = v(sup)[0]
let half = 0.5 * supply
meas tran t_cross when v(xdut.cmp_b)=$&half fall=1
meas tran t_first when v(clk)=$&half rise=1
meas tran t_second when v(clk)=$&half rise=2
let period = t_second - t_first
let delay = t_cross - 20.05n

* en schedule, each trial starting from the disabled state
* fine trials fall from 100 ps before to 100 ps after cmp_b falls; coarse trials fall at twelve
* phases over two periods and rise again at a later phase of the run-out before falling for good
let fine = 21
let coarse = 12
let edge = 100p
let schedule = vector(8 * fine + 16 * coarse + 2)
let point = 0
let start = 10n
let trial = 0
while trial < fine
  let fall = start + delay - 100p + trial * 10p
  let schedule[point] = start
  let schedule[point + 1] = 0
  let schedule[point + 2] = start + edge
  let schedule[point + 3] = supply
  let schedule[point + 4] = fall
  let schedule[point + 5] = supply
  let schedule[point + 6] = fall + edge
  let schedule[point + 7] = 0
  let point = point + 8
  let start = fall + 2 * period
  let trial = trial + 1
end
let trial = 0
while trial < coarse
  let fall = start + delay + trial * period / 6
  let again = fall + (0.15 + 0.07 * trial) * period
  let last = again + 2 * period
  let schedule[point] = start
  let schedule[point + 1] = 0
  let schedule[point + 2] = start + edge
  let schedule[point + 3] = supply
  let schedule[point + 4] = fall
  let schedule[point + 5] = supply
  let schedule[point + 6] = fall + edge
  let schedule[point + 7] = 0
  let schedule[point + 8] = again
  let schedule[point + 9] = 0
  let schedule[point + 10] = again + edge
  let schedule[point + 11] = supply
  let schedule[point + 12] = last
  let schedule[point + 13] = supply
  let schedule[point + 14] = last + edge
  let schedule[point + 15] = 0
  let point = point + 16
  let start = last + 2 * period
  let trial = trial + 1
end
let schedule[point] = start
let schedule[point + 1] = 0
let stop = start
alter @ven[pwl] = schedule

save v(sup) v(en) v(clk)
tran 2p $&stop 0 $&tmax
wrdata enable.txt v(sup) v(en) v(clk)
quit
.endc
.end
