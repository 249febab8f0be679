replica voltage against the static trip point of each comparator
.include ../cells/osc_core.spice

vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* rep_in joined to vrep as in osc_top, reset switches open, mid code
xcore vdd 0 vrep vrep ramp_a ramp_b 0 0 vdd_logic 0 0 0 0 cmp_a cmp_b osc_core
xloada ya cmp_a vdd_logic vdd_logic 0 sg13g2_nand2_1
xloadb yb cmp_b vdd_logic vdd_logic 0 sg13g2_nand2_1

* both ramp inputs from one source
vramp ramp_a 0 0.6
vlink ramp_b ramp_a 0

.control
op
let vrep_op = v(vrep)
let sweep_low = vrep_op - 0.1
let sweep_high = vrep_op + 0.1
let half = v(vdd)/2
set vrep_level = $&vrep_op
set low = $&sweep_low
set high = $&sweep_high
set half_level = $&half

* trip point: the input where the comparator output crosses vdd/2
* a 1 mV sweep finds each crossing, then 10 uV steps within 2 mV of it
dc vramp $low $high 1m
meas dc coarse_a when v(cmp_a)=$half_level fall=1
meas dc coarse_b when v(cmp_b)=$half_level fall=1
let fine_low_a = coarse_a - 2m
let fine_high_a = coarse_a + 2m
let fine_low_b = coarse_b - 2m
let fine_high_b = coarse_b + 2m
set low_a = $&fine_low_a
set high_a = $&fine_high_a
set low_b = $&fine_low_b
set high_b = $&fine_high_b

* each sweep makes a new plot, so the trip points are kept as strings
dc vramp $low_a $high_a 10u
meas dc trip_a when v(cmp_a)=$half_level fall=1
set trip_a_level = $&trip_a
dc vramp $low_b $high_b 10u
meas dc trip_b when v(cmp_b)=$half_level fall=1
set trip_b_level = $&trip_b
let offset_a = ($vrep_level - $trip_a_level)*1e3
let offset_b = ($vrep_level - $trip_b_level)*1e3
let offset_max = max(abs(offset_a), abs(offset_b))
echo "vrep_v = $vrep_level"
echo "offset_a_mv = $&offset_a"
echo "offset_b_mv = $&offset_b"
echo "max_mv = $&offset_max"
.endc
.end
