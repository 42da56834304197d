* bias placeholder, replaced by the block
.subckt bias VRECT VREF EN ENB IB_LDO IB_POR VSS
rstub VRECT VREF 1g
.ends bias
