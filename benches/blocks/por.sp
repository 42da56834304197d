* Cerap reset block, POR_N while the core rail rises below regulation

* rail at vdd through 10 ohm onto 10 nF
vsup vsrc 0 dc {vdd}
rsup vsrc vrect 10
crail vrect 0 10n

* reference through 10 kohm
vvref vref_src 0 dc {vref}
rvref vref_src vref 10k

* bias current made as the bias block makes it, rppd from VREF into an nMOS diode, mirrored 1:1
xrbias vref nbg 0 rppd w=0.5u l=2480u b=0
xnref nbg nbg 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnout ib nbg 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* enabled, each enable through 1 kohm
ven en_src 0 dc {vdd}
ren en_src en 1k
venb enb_src 0 dc 0
renb enb_src enb 1k

* core rail from 0 to 1.1 V over 200 us through 10 ohm, with its 100 pF
vcore_src core_src 0 dc 0 pwl(0 0 200u 1.1)
rcore core_src vcore 10
ccore vcore 0 100p

xpor vrect vcore vref ib en enb porn 0 por

* reset input of the core logic
xlogic_n logic_reset porn 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset porn vcore vcore sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
option klu=0
save v(porn) v(vcore)

* ramp the core rail, highest POR_N over the ramp
tran 100n 200u 0 100n
meas tran porn_max_v max v(porn)
meas tran vcore_end_v find v(vcore) at=200u
.endc
.end
