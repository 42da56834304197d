* stub
.subckt clamp_core VRECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS
r1 VRECT VSS 1meg
.ends
