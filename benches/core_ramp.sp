core ramp, reset switch, trim array and comparator at the real ramp slope
.include ../cells/osc_core.spice

vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

xcore vdd 0 vrep vrep ramp_a ramp_b rst_a 0 trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b osc_core
xloada ya cmp_a vdd_logic vdd_logic 0 sg13g2_nand2_1
xloadb yb cmp_b vdd_logic vdd_logic 0 sg13g2_nand2_1

* ramp current vrep/R through the kit resistor of osc_vtoi
ecopy rtop 0 vrep 0 1
vsense rtop rbottom 0
xr rbottom 0 0 rppd w=2u l=48.5u
framp_a 0 ramp_a vsense 1
framp_b 0 ramp_b vsense 1

* drain load of the osc_vtoi cascode output, held off
xcascode_a ramp_a vdd vdd vdd sg13_lv_pmos w=35u l=0.3u ng=7
xcascode_b ramp_b vdd vdd vdd sg13_lv_pmos w=35u l=0.3u ng=7

* ramp a reset through a kit inverter, four cycles of 12 ns
vreset reset_in 0 pwl(0 0 3n 0 3.1n {vdd} 12n {vdd} 12.1n 0 15n 0 15.1n {vdd} 24n {vdd} 24.1n 0
+ 27n 0 27.1n {vdd} 36n {vdd} 36.1n 0 39n 0 39.1n {vdd} 48n {vdd} 48.1n 0)
xreset rst_a reset_in vdd_logic 0 sg13g2_inv_2

* Ramp b is the reference for V0. Its own switch stays open and an ideal switch releases it
* exactly when rst_a falls through vdd/2, so ramp_a - ramp_b is the start error of ramp a.
* The ideal switch closes again before ramp b reaches vrep, because both comparators tripped
* at once would fire the lock-up recovery of osc_core.
vhold hold 0 pwl(0 0 5n 0 5.05n {vdd} 12n {vdd} 12.05n 0 18.6n 0 18.65n {vdd} 24n {vdd} 24.05n 0
+ 30n 0 30.05n {vdd} 36n {vdd} 36.05n 0 42n 0 42.05n {vdd} 48n {vdd} 48.05n 0)
bcontrol control 0 v=max(v(rst_a), v(hold))
sideal ramp_b 0 control 0 ideal_release
.model ideal_release sw vt={vdd/2} vh=0 ron=1 roff=1e12

* codes 31, 0, 16, 15, changed while the ramps are held
.param high={vdd}
vbit4 bit4 0 pwl(0 {high} 12.5n {high} 12.6n 0 24.5n 0 24.6n {high} 36.5n {high} 36.6n 0)
vbit3 bit3 0 pwl(0 {high} 12.5n {high} 12.6n 0 36.5n 0 36.6n {high})
vbit2 bit2 0 pwl(0 {high} 12.5n {high} 12.6n 0 36.5n 0 36.6n {high})
vbit1 bit1 0 pwl(0 {high} 12.5n {high} 12.6n 0 36.5n 0 36.6n {high})
vbit0 bit0 0 pwl(0 {high} 12.5n {high} 12.6n 0 36.5n 0 36.6n {high})
xbuffer4 trim4 bit4 vdd_logic 0 sg13g2_buf_1
xbuffer3 trim3 bit3 vdd_logic 0 sg13g2_buf_1
xbuffer2 trim2 bit2 vdd_logic 0 sg13g2_buf_1
xbuffer1 trim1 bit1 vdd_logic 0 sg13g2_buf_1
xbuffer0 trim0 bit0 vdd_logic 0 sg13g2_buf_1

.control
op
let vrep_op = v(vrep)
let ramp_current = i(vsense)*1e6
let idle_current = -i(vsup)
let half_ramp = 0.5*vrep_op
set vrep_level = $&vrep_op
set ramp_ua = $&ramp_current
set idle = $&idle_current
set half_ramp_level = $&half_ramp

tran 2p 50n
meas tran supply find v(vdd) at=1n
let half = supply/2
set half_level = $&half

* release, crossing of vrep, comparator fall and V0, per cycle
meas tran release_1 when v(rst_a)=$half_level fall=1
meas tran release_2 when v(rst_a)=$half_level fall=2
meas tran release_3 when v(rst_a)=$half_level fall=3
meas tran release_4 when v(rst_a)=$half_level fall=4
meas tran cross_1 when v(ramp_a)=$vrep_level rise=1
meas tran cross_2 when v(ramp_a)=$vrep_level rise=2
meas tran cross_3 when v(ramp_a)=$vrep_level rise=3
meas tran cross_4 when v(ramp_a)=$vrep_level rise=4
meas tran fall_1 when v(cmp_a)=$half_level fall=1
meas tran fall_2 when v(cmp_a)=$half_level fall=2
meas tran fall_3 when v(cmp_a)=$half_level fall=3
meas tran half_ref_1 when v(ramp_b)=$half_ramp_level rise=1
meas tran half_ref_2 when v(ramp_b)=$half_ramp_level rise=2
meas tran half_ref_3 when v(ramp_b)=$half_ramp_level rise=3
meas tran ramp_1 find v(ramp_a) at=half_ref_1
meas tran ramp_2 find v(ramp_a) at=half_ref_2
meas tran ramp_3 find v(ramp_a) at=half_ref_3

* comparator supply charge in the mid-code cycle, spread over a 10 ns period
meas tran charge integ i(vsup) from=release_3 to=release_4
let comparator_current = (-charge - $idle*(release_4 - release_3))/10n*1e6

* ramp times of ramp a: R*C(code), less the small start error
let time_31 = cross_1 - release_1
let time_0 = cross_2 - release_2
let time_16 = cross_3 - release_3
let time_15 = cross_4 - release_4
let unit = (time_0 - time_31)/31*1e12
let step = (time_15 - time_16)*1e12
let fixed = time_31*1e9
let mid = time_16*1e9

let v0 = (ramp_3 - $half_ramp_level)*1e3
let v0_pct = 100*(ramp_3 - $half_ramp_level)/$vrep_level
let v0_31 = (ramp_1 - $half_ramp_level)*1e3
let v0_0 = (ramp_2 - $half_ramp_level)*1e3
let delay = (fall_3 - cross_3)*1e9
let delay_31 = (fall_1 - cross_1)*1e9
let delay_0 = (fall_2 - cross_2)*1e9

echo "vrep_v = $vrep_level"
echo "iramp_ua = $ramp_ua"
echo "v0_mv = $&v0"
echo "v0_pct = $&v0_pct"
echo "v0_code31_mv = $&v0_31"
echo "v0_code0_mv = $&v0_0"
echo "unit_ps = $&unit"
echo "step_16_15_ps = $&step"
echo "fixed_ns = $&fixed"
echo "mid_ns = $&mid"
echo "tcmp_ns = $&delay"
echo "tcmp_code31_ns = $&delay_31"
echo "tcmp_code0_ns = $&delay_0"
echo "icmp_ua = $&comparator_current"
.endc
.end
