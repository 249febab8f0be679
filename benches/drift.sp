whole IP at mid code at one supply and temperature, then at 1.2 V and 27 C in the same run
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=20p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sup) v(en) v(clk)

* the point
tran 2p 230n 0 $&tmax
wrdata point.txt v(sup) v(en) v(clk)

* the reference, on the same process and mismatch draw
alterparam vdd=1.2
reset
option temp=27
save v(sup) v(en) v(clk)
tran 2p 230n 0 $&tmax
wrdata ref.txt v(sup) v(en) v(clk)
quit
.endc
.end
