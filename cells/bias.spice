* Cerap bias
.subckt bias VRECT VREF EN ENB IB_LDO IB_POR VSS

* reference resistor from VREF, rppd, about 1.3 Mohm
* rppd, not rhigh, because rhigh's tempco and spread would move every mirrored current 2.3 to 1.
xr1 VREF nr1 VSS rppd w=0.5u l=620u ; a quarter of 1.3 Mohm, about 0.5 uA from 0.63 V
xr2 nr1 nr2 VSS rppd w=0.5u l=620u ; as xr1
xr3 nr2 nr3 VSS rppd w=0.5u l=620u ; as xr1
xr4 nr3 nrb VSS rppd w=0.5u l=620u ; as xr1

* Open the resistor at its foot while disabled. The open string then floats at VREF and
* draws nothing from it.
xsw nbg EN nrb VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on resistance negligible against 1.3 Mohm

* diode and mirror outputs, 1:1
xref nbg nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; weak inversion keeps its gate-source drop low
xoff nbg ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the mirror gate at VSS while disabled
xo_ldo IB_LDO nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xref, 0.5 uA to the ldo
xo_por IB_POR nbg VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xref, 0.5 uA to the por
.ends bias
