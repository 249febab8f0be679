include = "signoff/osc.limits.toml"

[library]
cells = ["osc_bias", "osc_vtoi", "osc_core", "osc_latch"]
schematic = "cells/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

# whole IP

[[bench]]
name = "osc"
deck = "benches/osc.sp"
post = "tclsh benches/osc_post.tcl"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["max_mv"]

# own rows

[[spec]]
name = "delay"
figure = "osc.td_ns"
max = 0.32
unit = "ns"
stretch = true

# planted faults

[[fault]]
patch = "tests/faults/replica_sized_apart.patch"
fails = "spec:offset"
