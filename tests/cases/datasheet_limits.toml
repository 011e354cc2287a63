[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_1p08V_85C"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "fast_1p32V_0C"
process = "ff"
vdd = 1.32
temp = 0

[[corner]]
name = "fast_1p32V_85C"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "amplitude"
about = "Output amplitude against the 200 mV target"
figure = "amplitude.error_db"
min = -1.5
max = 1.5
unit = "dB"
at = {vin = [0.002, 0.2]}

[[spec]]
name = "attack_settle"
about = "Time to within 1 dB of target after a 20 dB step"
figure = "attack.settle_us"
max = 5
unit = "us"

[[spec]]
name = "supply_current"
about = "Supply current while receiving at 20 mV"
figure = "pattern.idd_ma"
max = 1.2
unit = "mA"
at = {vin = 0.02}
corners = ["typ_1p20V_27C"]

[[spec]]
name = "noise"
about = "Input-referred noise at 20 MHz"
figure = "noise.input_nv"
max = 10
unit = "nV/rtHz"

[[spec]]
name = "loop_margin"
about = "Phase margin of every loop"
figure = "stability.margin_deg"
min = 45
unit = "deg"
