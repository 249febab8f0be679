saturation margin of the bias and signal devices at code 31, ramp a at its peak and at its crossing
.include ../cells/osc_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include harness.inc

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})

* maximum time step, from the time-step study (doc/time_steps.rst)
.param tmax=40p
.csparam tmax={tmax}

.control
* the steepest ramp, so the highest peak
alterparam code=31
reset
* bias, ota, pass, mirrors and cascodes
* start-up devices, switches, comparators and logic are left out. The replica's input
* stage is left out too, because its gate and drain meet through Rf, so it is saturated by
* construction, and the drawn core's devices carry no schematic names.
set nmos = ( xbias.xm1 xbias.xm2 xbias.xm3 xvtoi.xm1 xvtoi.xm2 xvtoi.xm5 xvtoi.xcb_nd xvtoi.xcb_ns )
set pmos = ( xbias.xm4 xbias.xm5 xbias.xm6 xvtoi.xm3 xvtoi.xm4 xvtoi.xm7 xvtoi.xm8 xvtoi.xm9 xvtoi.xm7c xvtoi.xm8c xvtoi.xm9c xvtoi.xcb_src xvtoi.xcb )

save v(sup) v(xdut.ramp_a) v(xdut.rst_a) v(xdut.vrep)
foreach dev $nmos
  save @n.xdut.{$dev}.nsg13_lv_nmos[vsat]
end
foreach dev $pmos
  save @n.xdut.{$dev}.nsg13_lv_pmos[vsat]
end
tran 5p 120n 0 $&tmax

* ramp a peaks where its reset starts, at the end of the fifth high phase
let tenth = 0.1 * v(sup)[0]
meas tran t_peak when v(xdut.rst_a)=$&tenth rise=6
meas tran ramp_peak find v(xdut.ramp_a) at=$&t_peak
* the same ramp crosses the replica level earlier in that phase, after its reset ended;
* the crossing sets the period, and what follows it until the reset does not
meas tran t_free when v(xdut.rst_a)=$&tenth fall=6
meas tran t_cross when v(xdut.ramp_a)=v(xdut.vrep) rise=1 td=$&t_free

* PSP gives vsat = vds - vdss as a magnitude for either polarity
* A read that fails leaves m at -1 V, and an empty list leaves the margin there,
* so neither can pass the row.
let margin = -1
foreach dev $nmos $pmos
  let margin = 10
end
set worst = none
foreach dev $nmos
  let m = -1
  meas tran m find @n.xdut.{$dev}.nsg13_lv_nmos[vsat] at=$&t_peak
  if m < margin
    let margin = m
    set worst = $dev
  end
end
foreach dev $pmos
  let m = -1
  meas tran m find @n.xdut.{$dev}.nsg13_lv_pmos[vsat] at=$&t_peak
  if m < margin
    let margin = m
    set worst = $dev
  end
end
let margin_mv = 1000 * margin
echo "margin_mv = $&margin_mv"
echo "ramp_peak_v = $&ramp_peak"
echo "least margin in $worst"

* the same reads at the crossing, printed for information
let margin = -1
foreach dev $nmos $pmos
  let margin = 10
end
set worst = none
foreach dev $nmos
  let m = -1
  meas tran m find @n.xdut.{$dev}.nsg13_lv_nmos[vsat] at=$&t_cross
  if m < margin
    let margin = m
    set worst = $dev
  end
end
foreach dev $pmos
  let m = -1
  meas tran m find @n.xdut.{$dev}.nsg13_lv_pmos[vsat] at=$&t_cross
  if m < margin
    let margin = m
    set worst = $dev
  end
end
* a crossing outside that phase leaves the margin at -1 V
if t_cross > t_peak
  let margin = -1
end
let cross_margin_mv = 1000 * margin
let cross_ns = 1e9 * (t_peak - t_cross)
echo "cross_margin_mv = $&cross_margin_mv"
echo "cross_before_peak_ns = $&cross_ns"
echo "least margin at the crossing in $worst"
quit
.endc
.end
