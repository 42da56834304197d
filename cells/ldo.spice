* ldo placeholder, replaced by the block
.subckt ldo VRECT VREF FB VCORE IB EN ENB VSS
rstub VRECT VREF 1g
.ends ldo
