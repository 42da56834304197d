# Datasheet table case: locked rows
kind = "models"
kit = "nokit"

[[spec]]
name = "clamp_von_trim"
figure = "clamp.von_trim_v"
min = 2.74
max = 2.86
unit = "V"
about = "Extracted, 27 C, each process corner: turn-on voltage at 1 uA after the production trim"

[[spec]]
name = "clamp_von_trim_stretch"
figure = "clamp.von_trim_v"
min = 2.77
max = 2.83
unit = "V"
stretch = true
about = "Stretch: turn-on at 1 uA within 2.80 V +- 30 mV after trim"

[[spec]]
name = "clamp_von_trim_mismatch"
figure = "clamp.von_trim_v"
min = 2.74
max = 2.86
unit = "V"
samples = 3
about = "Extracted, 27 C, typical process with mismatch: turn-on voltage at 1 uA after the production trim"

[[spec]]
name = "vcore_low"
figure = "ldo.vcore_min_v"
min = 1.164
unit = "V"
at = {vdd = [2.0, 3.4]}
about = "Schematic, every corner: lowest core rail over 0 to 200 uA loads with 100 pF on chip"

[[spec]]
name = "reset_vcore_low"
figure = "startup.vcore_release_v"
min = 1.164
unit = "V"
about = "Schematic, every corner: core rail at reset release, lower bound of regulation"

[[spec]]
name = "reset_vcore_high"
figure = "startup.vcore_release_v"
max = 1.236
unit = "V"
about = "Schematic, every corner: core rail at reset release, upper bound of regulation"

[[spec]]
name = "model_rail_5ma"
figure = "model.rail_5ma_err_mv"
max = 25
unit = "mV"
about = "Every corner: the Verilog-A model's rail at 5 mA shunted against the extracted clamp's"
