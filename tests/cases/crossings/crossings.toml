# Two corners and the rows of the trim and saturation benches
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

