* weak field
* Floating 2.8 V peak sine with 5 ohm per side. The envelope rises with the
* coil's 2Q/omega of 51 us, starting at zero field.
.subckt weak_field LA LB params: vpk=2.8 tau=51u
bdrive np nn v = {vpk} * (1 - exp(-time / {tau})) * sin(2 * pi * 125k * time)
rside_a np LA 5
rside_b nn LB 5
rfloat_a LA 0 100meg
rfloat_b LB 0 100meg
.ends weak_field
