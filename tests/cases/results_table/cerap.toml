# Results table case: the project's part
include = "tests/cases/results_table/limits.toml"

[[spec]]
name = "top_device_voltage"
figure = "top.vdev_max_v"
max = 3.6
unit = "V"
about = "Extracted clamp core, other blocks schematic, every corner: largest of the rail, LA, LB and LA - LB under full field from zero"

[[spec]]
name = "clamp_loop_margin"
figure = "clamp_loop.pm_deg"
min = 45
unit = "deg"
about = "Extracted clamp core alone, every corner: smallest phase margin of the clamp's shunt loop"

[[spec]]
name = "model_rail_5ma"
figure = "model.rail_5ma_err_mv"
max = 25
unit = "mV"
about = "Every corner: the model's rail at 5 mA shunted against the extracted clamp's"
