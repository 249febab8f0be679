period jitter at mid code, an estimate from .noise at the trip point and the ramp slope
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* a second core whose comparator a is held at its trip point for dc only
vnoise vdd_noise 0 {vdd}
xcore_noise vdd_noise 0 rep_noise vrep_noise cmp_in ramp_off 0 vdd_noise
+ vdd_noise 0 0 0 0 cmp_out cmp_off osc_core
xload_noise load_out cmp_out vdd_logic vdd_logic 0 sg13g2_nand2_1
* A resistor closes the loop at dc only. An inductor here stalled the transient with the
* drawn core at its first step.
rhold cmp_in cmp_out 1e9
chold cmp_in drive 1m
vdrive drive 0 dc 0 ac 1

* a second bias and v-to-i pair whose ramp a current flows into a sense resistor
xbias_noise vdd_noise 0 0 vdd_noise nbias_noise osc_bias
xvtoi_noise vdd_noise 0 0 vdd_noise nbias_noise vrep_noise x_noise x_noise iramp_noise iramp_off rep_noise osc_vtoi
rsense iramp_noise hold 100
vhold hold 0 {0.3*vdd}
voff iramp_off 0 {0.3*vdd}

btemp temperature 0 v=temper

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
save v(sup) v(xdut.ramp_a) v(xdut.vrep) v(xdut.rst_a)
tran 2p 120n 0 $&tmax
let half = 0.5 * v(sup)[0]

* slope of ramp a at its crossing, and its charging time
meas tran t_cross when v(xdut.ramp_a)=v(xdut.vrep) rise=5
meas tran t_release when v(xdut.rst_a)=$&half fall=5
let t_before = t_cross - 200p
meas tran v_before find v(xdut.ramp_a) at=$&t_before
meas tran v_cross find v(xdut.vrep) at=$&t_cross
let slope = (v_cross - v_before) / 200p
let t_ramp = t_cross - t_release
set slope = $&slope
set t_ramp = $&t_ramp

* The running IP only gives the slope and ramp time. Its supply goes to zero before the
* operating point of the noise copies, because the stopped IP's own dc solution is fragile and
* its loss voids the run; no noise path reaches the copies from it.
alter vsup dc=0

* comparator: noise at its first stage output, referred to the input by the stage gain
save all
op
let current = (v(iramp_noise) - v(hold)) / 100
let kelvin = v(temperature) + 273.15
set current = $&current
set kelvin = $&kelvin
ac dec 10 1k 1k
let stage_gain = mag(v(xcore_noise.tap_a)) / mag(v(drive))
set stage_gain = $&stage_gain
noise v(xcore_noise.tap_a) vdrive dec 20 1k 30g
setplot noise2
let comparator_v2 = onoise_total^2 / $stage_gain^2
set comparator_v2 = $&comparator_v2

* ramp current: charge collected over one ramp, the window weighting (sin(pi f t)/(pi f))^2
noise v(iramp_noise) vdrive dec 20 1k 30g
setplot noise3
let density = (onoise_spectrum / 100)^2
let window = (sin(pi * frequency * $t_ramp) / (pi * frequency))^2
let points = length(frequency)
let upper = points - 1
let product = density * window
let step = frequency[1, upper] - frequency[0, upper - 1]
let charge_v2 = mean(0.5 * (product[1, upper] + product[0, upper - 1]) * step) * upper

* reset sampling noise kT/C, with C = I / slope at the crossing
let capacitance = $current / $slope
let ramp_v2 = charge_v2 / capacitance^2
let reset_v2 = 1.380649e-23 * $kelvin / capacitance

let half_ps = 1e12 * sqrt($comparator_v2 + ramp_v2 + reset_v2) / $slope
let period_ps = sqrt(2) * half_ps
let comparator_ps = 1e12 * sqrt($comparator_v2) / $slope
let ramp_ps = 1e12 * sqrt(ramp_v2) / $slope
let reset_ps = 1e12 * sqrt(reset_v2) / $slope
let capacitance_ff = 1e15 * capacitance
echo "estimate from .noise, not a transient noise run"
echo "capacitance_ff = $&capacitance_ff"
echo "comparator_ps = $&comparator_ps"
echo "ramp_current_ps = $&ramp_ps"
echo "reset_ps = $&reset_ps"
echo "period_ps = $&period_ps"
quit
.endc
.end
