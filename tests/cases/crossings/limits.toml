# Corners and rows for the crossings table tests; the table reads only the corners and the stretch flags
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "f3db_500k"
figure = "trim.f3db_err_pct"
min = -5
max = 5
unit = "%"

[[spec]]
name = "f3db_1m"
figure = "trim.f3db_err_pct"
min = -5
max = 5
unit = "%"

[[spec]]
name = "trim_span_500k"
figure = "trim.code_margin"
min = 2
unit = "codes"

[[spec]]
name = "trim_span_1m"
figure = "trim.code_margin"
min = 2
unit = "codes"

[[spec]]
name = "peaking_500k"
figure = "trim.peaking_db"
max = 1.0
unit = "dB"

[[spec]]
name = "peaking_1m"
figure = "trim.peaking_db"
max = 1.0
unit = "dB"

[[spec]]
name = "peaking_stretch"
figure = "trim.peaking_db"
max = 0.1
unit = "dB"
stretch = true

[[spec]]
name = "quad_saturation"
figure = "saturation.margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "device_saturation"
figure = "saturation.device_margin_mv"
min = 0
unit = "mV"
