bias and v-to-i start-up from a supply ramp
.include ../cells/osc_bias.spice
.include ../cells/osc_vtoi.spice

* supply ramped from zero in 1 us
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup sup_r 10
lsup sup_r vdd 1n

xbias vdd 0 0 vdd nbias osc_bias
xvtoi vdd 0 0 vdd nbias vref x x iramp_a iramp_b rep_in osc_vtoi

* replica voltage and ramps follow the supply
evref vref 0 sup 0 0.55
evramp_a iramp_a 0 sup 0 0.55
evramp_b iramp_b 0 sup 0 0.55

.save v(sup) v(xbias.rtop) v(xbias.rbot) v(x) v(vref)
.save @n.xbias.xst1.nsg13_lv_pmos[ids] @n.xbias.xst2.nsg13_lv_pmos[ids]

.control
tran 2n 5u

* bias current as the voltage across its resistor, 1 us after the supply passes 1.08 V
let ibias = v(xbias.rtop) - v(xbias.rbot)
meas tran t108 when v(sup)=1.08 cross=1
let t_check = t108 + 1u
meas tran bias_at find ibias at=t_check
meas tran bias_final avg ibias from=4.5u to=5u
* A bias stuck at zero would read 100% of its own final value.
let bias_pct = 0
if bias_final > 10m
  let bias_pct = bias_at / bias_final * 100
end
let bias_mv = bias_final * 1000
echo "bias_mv = $&bias_mv"
echo "bias_pct = $&bias_pct"

* start-up branch current, peak and after start-up
let istart = @n.xbias.xst1.nsg13_lv_pmos[ids] + @n.xbias.xst2.nsg13_lv_pmos[ids]
meas tran istart_max max istart
meas tran istart_end avg istart from=4.5u to=5u
let istart_peak_ua = istart_max * 1e6
let istart_na = istart_end * 1e9
echo "istart_peak_ua = $&istart_peak_ua"
echo "istart_na = $&istart_na"

* v-to-i settling, x within 1% of vref
meas tran vx_at find v(x) at=t_check
meas tran vref_at find v(vref) at=t_check
let x_err_pct = (vx_at / vref_at - 1) * 100
let x_low = v(x) - 0.99 * v(vref)
meas tran t_x99 when x_low=0 rise=last
let t108_us = t108 * 1e6
let x_settle_us = t_x99 * 1e6
echo "x_err_pct = $&x_err_pct"
echo "t108_us = $&t108_us"
echo "x_settle_us = $&x_settle_us"
.endc
.end
