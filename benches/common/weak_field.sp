* Weak field
.subckt weak_field LA LB params: vpk=2.8 tau=51u

* floating source
* The envelope rises with the coil's 2Q/omega of 51 us, so the rail starts from zero field as on the tag.
bdrive np nn v = {vpk} * (1 - exp(-time / {tau})) * sin(2 * pi * 125k * time)

* source resistance and a DC path for each input
rside_a np LA 5
rside_b nn LB 5
rfloat_a LA 0 100meg
rfloat_b LB 0 100meg
* Give each input 5 pF to ground, as a pad and its wiring have. Without it the floating source's
* common mode hung on the two 100 Mohm paths whenever both sides of the rectifier were off, and a
* mismatch sample of the rect bench stopped at np with a timestep too small.
cpad_a LA 0 5p
cpad_b LB 0 5p
.ends weak_field
