whole IP held in power-down from its operating point with pd high, en high
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 {vdd}

* maximum time step, from the study of the power-down benches (doc/power_down_steps.rst)
.param tmax=4n
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alterparam pd_start=1
reset

* a failed operating point would turn into a transient one, so the nodes are watched moving
save v(sup) v(pd) v(clk) i(vsup) v(xdut.vrep) v(xdut.xvtoi.pgate) v(xdut.xvtoi.vcas) v(xdut.x) v(xdut.nbias) v(xdut.xbias.sense) v(xdut.ramp_a) v(xdut.ramp_b)
tran 2p 400n 0 $&tmax
wrdata pd.txt v(sup) v(pd) v(clk) i(vsup) v(xdut.vrep) v(xdut.xvtoi.pgate) v(xdut.xvtoi.vcas) v(xdut.x) v(xdut.nbias) v(xdut.xbias.sense) v(xdut.ramp_a) v(xdut.ramp_b)
quit
.endc
.end
