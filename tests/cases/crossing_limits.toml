kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "freq_typ"
figure = "osc.freq_mhz"
min = 95
max = 105
unit = "MHz"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "duty"
figure = "osc.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "delay"
figure = "osc.td_ns"
max = 0.32  # own stretch row
unit = "ns"
stretch = true

[[spec]]
name = "offset_mismatch"
figure = "offset.max_mv"
max = 10
unit = "mV"
samples = 20

[[spec]]
name = "saturation"
figure = "headroom.margin_mv"
min = 0
unit = "mV"
corners = ["slow"]
