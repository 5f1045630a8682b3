kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "delay_rise"
figure = "delay.tpd_rise_ns"
max = 3
unit = "ns"
