kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "low_end"
figure = "dco.f_low_ghz"
max = 3.90
unit = "GHz"
about = "lowest frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "high_end"
figure = "dco.f_high_ghz"
min = 4.10
unit = "GHz"
about = "highest frequency"
at = {temp = [-40, 125]}

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 0.6
max = 3.0
unit = "MHz"
about = "closed-loop bandwidth | model"

[[spec]]
name = "dnl"
figure = "tdc.dnl_max_lsb"
max = 0.5
unit = "LSB"
about = "largest DNL with mismatch"
samples = 3
stretch = true

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps rms"
corners = ["tt"]
reason = "set at the typical corner"

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 48.5
max = 51.5
unit = "%"
about = "duty cycle after trim"
samples = 3
corners = ["tt", "ss", "ff"]
