* The cells of bench ldo
* ldo
.subckt ldo VRECT VREF FB VCORE IB EN ENB VSS
.ends ldo
