# Results table case: the specification's part
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "clamp_rail_5ma"
figure = "clamp.rail_5ma_v"
max = 3.6
unit = "V"
about = "Extracted, every corner: the rail with 5 mA shunted"

[[spec]]
name = "clamp_von_trim"
figure = "clamp.von_trim_v"
min = 2.74
max = 2.86
unit = "V"
about = "Extracted, 27 C, each process corner: turn-on voltage at 1 uA after the production trim"

[[spec]]
name = "clamp_leak_stretch"
figure = "clamp.leak_na"
max = 100
unit = "nA"
stretch = true
about = "Stretch: clamp leakage below 100 nA at a 2.2 V rail"

[[spec]]
name = "reset_vcore_low_rail"
figure = "por.vcore_release_v"
min = 1.164
unit = "V"
about = "Schematic, every corner: core rail at reset release, rail forced at 2.0 and 3.4 V"

[[spec]]
name = "reset_vcore_high_rail"
figure = "por.vcore_release_v"
max = 1.236
unit = "V"
about = "Schematic, every corner: core rail at reset release, rail forced at 2.0 and 3.4 V"

[[spec]]
name = "vcore_low"
figure = "ldo.vcore_min_v"
min = 1.164
unit = "V"
about = "Schematic, every corner: lowest core rail over 0 to 200 uA loads"
