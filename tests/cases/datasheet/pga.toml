include = "tests/cases/datasheet/pga.limits.toml"
name = "pga"

[library]
cells = ["pga_ota", "pga_feedback"]

[[cell]]
name = "pga_ota"
layout = "build/layout/pga_ota.gds"

[[cell]]
name = "pga_feedback"
layout = "build/layout/pga_feedback.gds"
