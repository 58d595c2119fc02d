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

[[spec]]
name = "noise_stretch"
max = 180
unit = "uV"
stretch = true

[[spec]]
name = "model_f3db"
min = -3
max = 3
unit = "%"
