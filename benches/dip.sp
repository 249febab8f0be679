whole IP at mid code through a supply dip, from its operating point with en raised at 20 ns
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

* the supply falls in 0.1 us, stays at dip_level for dip_length and ramps back in 1 us
* the case of doc/dips.rst that locked the first design up at every corner
.param dip_level=0.3 dip_length=1u dip_start=0.3u en_on_ip=0
.param dip_end={dip_start + 0.1u + dip_length + 1u}
.csparam stop_time={dip_end + 2.08u}

vsup sup 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start + 0.1u} {dip_level}
+ {dip_start + 0.1u + dip_length} {dip_level} {dip_end} {vdd})
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(sup) v(en) v(clk)
tran 5p $&stop_time 0 $&tmax
wrdata dip.txt v(sup) v(en) v(clk)
quit
.endc
.end
