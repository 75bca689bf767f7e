include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["fq_core", "fq_array"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "fq_array"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "settle_tmode_exit"
figure = "settle.tmode_exit_us"
max = 20
unit = "us"
