whole IP from a supply ramped from zero in 1 us, en high
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 pwl(0 0 1u {vdd})
ven en_drv 0 {vdd}

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(sup) v(clk) v(xdut.xbias.rtop) v(xdut.xbias.rbot)
* at slow the supply reaches 1.08 V at 1 us, and 23 periods follow 3 us
tran 5p 3.3u 0 $&tmax
let bias = v(xdut.xbias.rtop) - v(xdut.xbias.rbot)
wrdata startup.txt v(sup) v(clk) bias
quit
.endc
.end
