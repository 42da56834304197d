* coil model
* Parallel-tuned coil, Q of 20 at 125 kHz, driven by the field as a current
* source. Open-circuit swing is ipk times 1 kohm, so ipk = 12 mA is full field.
.subckt coil LA LB params: ipk=12m
lcoil LA LB 64u
ccoil LA LB 25.3n
rcoil LA LB 1k
ifield LB LA sin(0 {ipk} 125k 0 0)
.ends coil
