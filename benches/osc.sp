whole IP at mid code from its operating point, en raised at 20 ns
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=10p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sup) v(en) v(clk) i(vsup) v(xdut.ramp_a) v(xdut.vrep) v(xdut.rst_b)
tran 2p 230n 0 $&tmax
wrdata osc.txt v(sup) v(en) v(clk)

* supply current over the ten periods of the frequency window
let half = 0.5 * v(sup)[0]
meas tran t_start when v(clk)=$&half rise=7
meas tran t_stop when v(clk)=$&half rise=15
meas tran i_avg avg i(vsup) from=$&t_start to=$&t_stop
let idd = -1e6 * i_avg
echo "idd_ua = $&idd"

* loop delay: ramp a reaching vrep to ramp b released, in period 10
meas tran t_cross when v(xdut.ramp_a)=v(xdut.vrep) rise=10
meas tran t_release when v(xdut.rst_b)=$&half fall=1 td=$&t_cross
let td = 1e9 * (t_release - t_cross)
echo "td_ns = $&td"

quit
.endc
.end
