* core load
.subckt switched_load VCORE SW VSS params: r=6k
rload VCORE nload {r}
xswitch nload SW VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=24u pd=24u
.ends switched_load

* 10 uA held (120 kohm), 200 uA when SW is high (6 kohm)
.subckt core_load VCORE SW VSS
rhold VCORE VSS 120k
xstep VCORE SW VSS switched_load r=6k
.ends core_load
