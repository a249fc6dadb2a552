kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 70

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[spec]]
name = "gm_span"
figure = "ota.gm_span"
min = 2.0
max = 2.45
about = "transconductance at code 7 over code 0"
