* Cerap bias: about 0.5 uA from VREF through an rppd resistor into a diode-connected
* nMOS, mirrored 1:1 to IB_LDO and IB_POR (drains that sink current).
* EN low opens the resistor path (nothing loads VREF) and pulls the mirror gate to VSS.
.subckt bias VRECT VREF EN ENB IB_LDO IB_POR VSS

* reference resistor, rppd (260 ohm/sq): four equal segments in series, about 1.3 Mohm
xr1 VREF nr1 VSS rppd w=0.5u l=620u
xr2 nr1 nr2 VSS rppd w=0.5u l=620u
xr3 nr2 nr3 VSS rppd w=0.5u l=620u
xr4 nr3 nrb VSS rppd w=0.5u l=620u
* series switch, on while EN is at the rail
xsw nbg EN nrb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* diode-connected reference device, weak inversion to keep its gate-source drop low
xref nbg nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* mirror gate pulled to VSS while disabled
xoff nbg ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* outputs, 1:1
xo_ldo IB_LDO nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xo_por IB_POR nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends bias
