.include osc_bias.spice
.include osc_vtoi.spice
.include osc_core.spice
.include osc_latch.spice

.subckt osc_top vdd vss en pd trim4 trim3 trim2 trim1 trim0 clk
xbias vdd vss off off_n nbias osc_bias
xvtoi vdd vss off off_n nbias vrep x x ramp_a ramp_b rep_in osc_vtoi
xcore vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b osc_core
xlatch vdd vss en pd cmp_a cmp_b rst_a rst_b clk off off_n osc_latch
.ends
