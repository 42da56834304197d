* rect placeholder, replaced by the block
.subckt rect LA LB VRECT RUN RUNB VSS
rstub LA LB 1g
.ends rect
