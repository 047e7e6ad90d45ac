# Signoff configuration with no specification rows

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
