include = "tests/cases/datasheet_section.limits.toml"

[library]
cells = ["core", "bias"]
schematic = "cells/{cell}.spice"

[[spec]]
name = "wake_cm_overshoot"
figure = "wake.cm_overshoot_pct"
max = 20
unit = "%"   # own row
about = "common-mode overshoot at wake"

[[bench]]
name = "gain"
deck = "benches/gain.sp"
