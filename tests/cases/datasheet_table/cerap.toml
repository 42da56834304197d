# Datasheet table case: a few rows of each kind
include = "tests/cases/datasheet_table/limits.toml"

[[spec]]
name = "porn_undershoot"
figure = "startup.porn_low_v"
min = -0.1
unit = "V"
about = "Extracted clamp core, other blocks schematic, every corner: lowest POR_N over the start-up from zero field, release included"

[[spec]]
name = "top_rail_peak_cold"
figure = "top.vrect_peak_v"
max = 3.6
unit = "V"
about = "Extracted clamp core, other blocks schematic, tt and ff at 0 C: highest rail under full field from zero"

[[spec]]
name = "clamp_loop_margin"
figure = "clamp_loop.pm_deg"
min = 45
unit = "deg"
about = "Extracted clamp core alone, every corner: smallest phase margin of the clamp's shunt loop"
