ramp capacitance at the crossing and the share of cap_cmim in it, mid code
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* the kit's cap_cmim area capacitance in fF/um2, as a node voltage
bcarea carea 0 v={cap_carea*1e15}

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* as drawn
save v(xdut.ramp_a) v(xdut.vrep) @n.xdut.xvtoi.xm8c.nsg13_lv_pmos[ids] v(carea)
tran 2p 90n 0 $&tmax
let i_ramp = @n.xdut.xvtoi.xm8c.nsg13_lv_pmos[ids]
wrdata nominal.txt v(xdut.ramp_a) v(xdut.vrep) i_ramp v(carea)

* The same run with every cap_cmim's area capacitance 20 % higher. The ramp's
* capacitance grows by 20 % of its cap_cmim part, and no other device moves.
let scaled = 1.2 * v(carea)[0]
set scaled = $&scaled
alterparam cap_carea = {$scaled}e-15
reset
save v(xdut.ramp_a) v(xdut.vrep) @n.xdut.xvtoi.xm8c.nsg13_lv_pmos[ids] v(carea)
tran 2p 90n 0 $&tmax
let i_ramp = @n.xdut.xvtoi.xm8c.nsg13_lv_pmos[ids]
wrdata scaled.txt v(xdut.ramp_a) v(xdut.vrep) i_ramp v(carea)
quit
.endc
.end
