* The cells of bench startup
* clamp_core, extracted by the project
* clamp_core
.subckt clamp_core VRECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS
.ends clamp_core
