v-to-i converter operating point and mirror accuracy
.include ../cells/osc_bias.spice
.include ../cells/osc_vtoi.spice

vsup sup 0 {vdd}
rsup sup sup_r 10
lsup sup_r vdd 1n
vref vref 0 {0.55*vdd}

* first copy, ramps held at their peak (trip point plus about 40 mV)
xbias vdd 0 0 vdd nbias osc_bias
xvtoi vdd 0 0 vdd nbias vref x x iramp_a iramp_b rep_in osc_vtoi
vramp_a iramp_a 0 {0.585*vdd} ac 1
vramp_b iramp_b 0 {0.585*vdd}

* second copy charging two 0.4 pF ramps in turn, 7 ns each
xbias2 vdd 0 0 vdd nbias2 osc_bias
xvtoi2 vdd 0 0 vdd nbias2 vref x2 x2 ramp_a ramp_b rep_in2 osc_vtoi
xcap_a ramp_a 0 cap_cmim w=16.3u l=16.3u
xcap_b ramp_b 0 cap_cmim w=16.3u l=16.3u
xrst_a ramp_a rst_a 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xrst_b ramp_b rst_b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
vrst_a rst_a 0 pulse({vdd} 0 0 50p 50p 6.95n 14n)
vrst_b rst_b 0 pulse(0 {vdd} 0 50p 50p 6.95n 14n)

* reference ramp from an ideal copy of the pass current, set after the operating point
iref sup_r ramp_ref 60u
xcap_ref ramp_ref 0 cap_cmim w=16.3u l=16.3u
xrst_ref ramp_ref rst_a 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
op
let i_r = @n.xvtoi.xm7.nsg13_lv_pmos[ids]
let i_r_ua = i_r * 1e6
let pgate_v = v(xvtoi.pgate)
let loop_err_pct = (v(x) / v(vref) - 1) * 100
let ibias_ua = @n.xbias.xm3.nsg13_lv_nmos[ids] * 1e6
let itail_ua = @n.xvtoi.xm5.nsg13_lv_nmos[ids] * 1e6
let iaux_ua = itail_ua + (@n.xbias.xm4.nsg13_lv_pmos[ids] + @n.xbias.xm5.nsg13_lv_pmos[ids] + @n.xbias.xm6.nsg13_lv_pmos[ids]) * 1e6
let istart_na = (@n.xbias.xst1.nsg13_lv_pmos[ids] + @n.xbias.xst2.nsg13_lv_pmos[ids]) * 1e9
let iclamp_na = @n.xvtoi.xst1.nsg13_lv_nmos[ids] * 1e9
let mirror_ab_pct = (i(vramp_a) - i(vramp_b)) / i_r * 100
echo "i_r_ua = $&i_r_ua"
echo "pgate_v = $&pgate_v"
echo "loop_err_pct = $&loop_err_pct"
echo "ibias_ua = $&ibias_ua"
echo "itail_ua = $&itail_ua"
echo "iaux_ua = $&iaux_ua"
echo "istart_na = $&istart_na"
echo "iclamp_na = $&iclamp_na"
echo "mirror_ab_pct = $&mirror_ab_pct"
set i_pass = $&i_r
set v_ref = $&v(vref)

* saturation margin, vds - vdss, of every bias and signal device
* PSP reports vds and vdss as magnitudes for both polarities, and vsat is their difference.
* ngspice takes a dot as part of a variable name, so the path needs {$dev}.
let margin = 10
set worst = none
foreach dev xvtoi.xm1 xvtoi.xm2 xvtoi.xm5 xbias.xm1 xbias.xm2 xbias.xm3
  let m = @n.{$dev}.nsg13_lv_nmos[vsat]
  echo "margin of $dev: $&m V"
  if m < margin
    let margin = m
    set worst = $dev
  end
end
foreach dev xvtoi.xm3 xvtoi.xm4 xvtoi.xm7 xvtoi.xm8 xvtoi.xm9 xbias.xm4 xbias.xm5 xbias.xm6
  let m = @n.{$dev}.nsg13_lv_pmos[vsat]
  echo "margin of $dev: $&m V"
  if m < margin
    let margin = m
    set worst = $dev
  end
end
let margin_mv = margin * 1000
echo "margin_mv = $&margin_mv"
echo "least margin in $worst"

* load that a mirror adds to its ramp
ac lin 1 100meg 100meg
let c_ramp_ff = -imag(i(vramp_a)) / (2 * pi * 100e6) * 1e15
echo "c_ramp_ff = $&c_ramp_ff"

* mirror current against the pass current, and its average over a linear ramp to vref
dc vramp_a 0 0.8 0.005
let err = (i(vramp_a) / $i_pass - 1) * 100
let v_half = $v_ref / 2
let v_peak = $v_ref * 1.064
meas dc err0_pct find err at=0
meas dc err_half_pct find err at=v_half
meas dc err_ref_pct find err at=$v_ref
meas dc err_peak_pct find err at=v_peak
let inverse = 1 / i(vramp_a)
let charge = integ(inverse)
meas dc t_ref find charge at=$v_ref
let err_avg_pct = ($v_ref / t_ref / $i_pass - 1) * 100
echo "err0_pct = $&err0_pct"
echo "err_half_pct = $&err_half_pct"
echo "err_ref_pct = $&err_ref_pct"
echo "err_peak_pct = $&err_peak_pct"
echo "err_avg_pct = $&err_avg_pct"

* ramp rate in the 12th period against the ideal copy, mirror load included
alter iref dc = $i_pass
tran 5p 170n
meas tran t_mirror when v(ramp_a)=$v_ref rise=12
meas tran t_ideal when v(ramp_ref)=$v_ref rise=12
let ramp_rate_err_pct = ((t_ideal - 154n) / (t_mirror - 154n) - 1) * 100
echo "ramp_rate_err_pct = $&ramp_rate_err_pct"
.endc
.end
