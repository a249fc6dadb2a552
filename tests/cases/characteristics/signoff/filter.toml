include = "signoff/filter.limits.toml"

[[bench]]
name = "trim"
command = "python3 benches/trim.py trim"

[[bench]]
name = "psrr"
command = "python3 benches/trim.py psrr"

[[bench]]
name = "sweep"
deck = "benches/sweep.sp"

[[bench]]
name = "cmloop"
deck = "benches/cmloop.sp"

[[spec]]
name = "idd_off"
figure = "sweep.idd_off_na"
max = 100
unit = "nA"
about = "supply current with en low"
