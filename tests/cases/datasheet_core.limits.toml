kind = "analog"
kit = "sky130"

[[spec]]
name = "irr"
figure = "irr.irr_min_db"
min = 25
unit = "dB"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
cell = "core"
about = "image rejection of the extracted core"
