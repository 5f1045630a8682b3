kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "comparator"
layout = ""
schematic = "tests/cases/comparator_delayed.spice"
ports = "vp vm out ibias vdd vss"

[[bench]]
name = "delay"
deck = "benches/delay.sp"

[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.2
temp = 0
params = {vref = 0.65, od = 0.02, cload = 50e-15, ibias = 10e-6, short_delay = 1e-9, long_delay = 2e-9, slow_rise = 1, threshold = 5e-3}

[[corner]]
name = "ss_85c"
process = "ss"
vdd = 1.2
temp = 85
params = {vref = 0.65, od = 0.02, cload = 50e-15, ibias = 10e-6, short_delay = 1e-9, long_delay = 2e-9, slow_rise = 1, threshold = 5e-3}

[[corner]]
name = "ff_0c"
process = "ff"
vdd = 1.2
temp = 0
params = {vref = 0.65, od = 0.02, cload = 50e-15, ibias = 10e-6, short_delay = 1e-9, long_delay = 2e-9, slow_rise = 1, threshold = 5e-3}

[[spec]]
name = "delay_rise"
figure = "delay.tpd_rise_ns"
max = 3
unit = "ns"
about = "the stand-in switches 2 ns after vp crosses vref + 5 mV"

[[spec]]
name = "delay_rise_small_od"
figure = "delay.tpd_rise_ns"
max = 3
unit = "ns"
at = {od = 0.004}
about = "the overdrive stays under the stand-in's threshold of 5 mV, so it switches only in the next phase of the input"
