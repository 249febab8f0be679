v-to-i loop gain by voltage and current injection
.include ../cells/osc_bias.spice
.include ../cells/osc_vtoi.spice

vsup sup 0 {vdd}
rsup sup sup_r 10
lsup sup_r vdd 1n

xbias vdd 0 0 vdd nbias osc_bias
xvtoi vdd 0 0 vdd nbias vref fb x iramp_a iramp_b rep_in osc_vtoi

* replica voltage, and ramps held near the trip point
vref vref 0 {0.55*vdd}
vramp_a iramp_a 0 {0.55*vdd}
vramp_b iramp_b 0 {0.55*vdd}

* loop opened at the fb-x join, x drives fb through vinj
vinj fb x dc 0 ac 1
iinj 0 x dc 0 ac 0

.control
ac dec 50 100 10g
set voltage_run = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100 10g

* return ratio from the two runs (Tian), i_f is the current from x into fb
let tv = -{$voltage_run}.v(x) / {$voltage_run}.v(fb)
let i_f = -i(vinj)
let ti = (1 - i_f) / i_f
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = cph(t) * 180 / pi
meas ac dc_gain_db find gain at=100
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
