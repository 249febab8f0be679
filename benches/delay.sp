loop delay of the whole IP split into comparator and latch parts, mid code
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
save v(sup) v(clk) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.vrep) v(xdut.cmp_a) v(xdut.cmp_b) v(xdut.rst_a) v(xdut.rst_b)
tran 2p 120n 0 $&tmax
let half = 0.5 * v(sup)[0]

* ramp a crossing to ramp b release
meas tran t_cross_a when v(xdut.ramp_a)=v(xdut.vrep) rise=5
meas tran t_cmp_a when v(xdut.cmp_a)=$&half fall=1 td=$&t_cross_a
meas tran t_release_b when v(xdut.rst_b)=$&half fall=1 td=$&t_cross_a
let tcmp_a = 1e9 * (t_cmp_a - t_cross_a)
let tlatch_a = 1e9 * (t_release_b - t_cmp_a)

* ramp b crossing to ramp a release
meas tran t_cross_b when v(xdut.ramp_b)=v(xdut.vrep) rise=5
meas tran t_cmp_b when v(xdut.cmp_b)=$&half fall=1 td=$&t_cross_b
meas tran t_release_a when v(xdut.rst_a)=$&half fall=1 td=$&t_cross_b
let tcmp_b = 1e9 * (t_cmp_b - t_cross_b)
let tlatch_b = 1e9 * (t_release_a - t_cmp_b)

* ramp slope at the crossing
let t_before = t_cross_a - 200p
meas tran v_before find v(xdut.ramp_a) at=$&t_before
meas tran v_cross find v(xdut.vrep) at=$&t_cross_a
let slope = (v_cross - v_before) / 0.2

echo "tcmp_a_ns = $&tcmp_a"
echo "tlatch_a_ns = $&tlatch_a"
echo "tcmp_b_ns = $&tcmp_b"
echo "tlatch_b_ns = $&tlatch_b"
echo "slope_v_per_ns = $&slope"
quit
.endc
.end
