* Field coil
.subckt coil LA LB params: ipk=12m
lcoil LA LB 64u ; resonant with ccoil at 125 kHz
ccoil LA LB 25.3n
rcoil LA LB 1k ; Q of 20
ifield LB LA sin(0 {ipk} 125k 0 0) ; 12 mA gives the full field, 12 V peak across rcoil
.ends coil

* unloaded full-field copy
* Tie each end to ground through 1 Gohm only to give the floating tank a DC path.
.subckt coil_ref LA LB
xtank LA LB coil ipk=12m
rtie_a LA 0 1g
rtie_b LB 0 1g
.ends coil_ref
