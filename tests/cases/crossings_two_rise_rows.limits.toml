kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "icmr_rise_loose"
figure = "delay.tpd_rise_ns"
max = 3
unit = "ns"
at = {vref = [0.5, 0.85]}

[[spec]]
name = "icmr_rise_tight"
figure = "delay.tpd_rise_ns"
max = 2.5
unit = "ns"
at = {vref = [0.5, 0.85]}

[[spec]]
name = "icmr_fall"
figure = "delay.tpd_fall_ns"
max = 3
unit = "ns"
at = {vref = [0.5, 0.85]}

[[spec]]
name = "supply_icmr_out_high"
figure = "supply.idd_out_high_ua"
max = 150
unit = "uA"
at = {vref = [0.5, 0.85]}

[[spec]]
name = "supply_icmr_out_low"
figure = "supply.idd_out_low_ua"
max = 150
unit = "uA"
at = {vref = [0.5, 0.85]}
