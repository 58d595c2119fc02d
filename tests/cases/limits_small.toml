[[spec]]
name = "noise"
max = 200
unit = "uV"

[[spec]]
name = "f3db_500k_mismatch"
min = -5
max = 5
unit = "%"

[[spec]]
name = "stability_cmfb"
min = 45
unit = "deg"
