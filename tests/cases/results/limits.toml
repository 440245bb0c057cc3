kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "range_high"
figure = "tuning.fmax_mhz"
min = 800
unit = "MHz"
about = "highest output frequency reached"

[[spec]]
name = "peaking"
figure = "tuning.peaking_db"
max = 1.5
unit = "dB"
about = "greatest closed-loop peaking (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "supply power"
