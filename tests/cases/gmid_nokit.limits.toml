kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.2
temp = 0

[[corner]]
name = "nokit_27c"
process = "nokit"
vdd = 1.2
temp = 27
