kind = "models"
kit = "sky130"

[models]
no_liberty = "a small case for the results table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 6
unit = "dB"
about = "gain at 4 MHz"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 45
unit = "nV/rtHz"
about = "input noise at 4 MHz"

[[spec]]
name = "irr"
figure = "irr.irr_min_db"
min = 25
unit = "dB"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
about = "image rejection, worst sample"

[[spec]]
name = "supply_current"
figure = "idd.idd_ma"
max = 0.8
unit = "mA"
corners = ["tt"]
reason = "stated at 1.8 V and 27 C only"
about = "supply current"

[[spec]]
name = "model_agreement"
figure = "model.irr_delta_db"
max = 1.5
unit = "dB"
about = "model against transistors"

[[spec]]
name = "wake_stretch"
figure = "wake.wake_us"
max = 1
unit = "us"
stretch = true
about = "wake time stretch goal"
