* core load
* 10 uA held (120 kohm); 200 uA when SW is driven high (6 kohm through a wide
* kit nMOS). The bench drives SW with 1 us edges.
.subckt core_load VCORE SW VSS
rhold VCORE VSS 120k
rstep VCORE nstep 6k
xswitch nstep SW VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=24u pd=24u
.ends core_load
