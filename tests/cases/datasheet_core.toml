include = "tests/cases/datasheet_core.limits.toml"

[library]
cells = ["core"]
layout = "build/core.gds"
