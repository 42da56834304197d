* por placeholder, replaced by the block
.subckt por VRECT VCORE VREF IB EN ENB POR_N VSS
rstub VRECT VCORE 1g
.ends por
