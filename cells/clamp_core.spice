* Cerap shunt clamp core
.subckt clamp_core VRECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS

* trigger string, each pMOS in its own n-well tied to its source
* W/L of 1/3.8 puts 0.8 V source-gate at 0.04 to 0.5 uA, in moderate inversion,
* where the log slope is large enough for 0.6 V of trim range
xstring1 string1 string1 VRECT VRECT sg13_hv_pmos w=1u l=3.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first drop, well at VRECT
xstring2 string2 string2 string1 string1 sg13_hv_pmos w=1u l=3.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to xstring1 so the drops match
xstring3 gate gate string2 string2 sg13_hv_pmos w=1u l=3.8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to xstring1 so the drops match

* gate speed-up
* 8 pF from the rail lets the 30 pF shunt gate follow the rectifier's pulses, which the
* string's fraction of a microamp cannot; without it the full-field rail rippled 0.5 V
xspeedup VRECT gate cap_cmim w=73u l=73u ; 8 pF, a larger one stalls the weak-field rail at code 0

* shunt
* 12 mm wide so that 5 mA needs under 0.5 V more gate than 1 uA, 1200 fingers of 10 um
* L of 0.6 um rated for the full rail
* Ten instances of 120 fingers, because one instance of 1200 fingers jumps from 21 mA to
* 136 mA at 3.37 V drain in the kit's model at a fixed gate
xshunt0 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt1 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt2 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt3 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt4 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt5 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt6 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt7 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt8 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt9 VRECT gate VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u

* R3, 250 kohm units of 0.5 um rppd
* fixed 3.5 units keep the string under half of 1 uA at code 31
xr3_fixed gate seg16 VSS rppd w=0.5u l=1682.7u b=0 ; 3.5 units, 0.87 Mohm
xr3_seg16 seg16 seg8 VSS rppd w=0.5u l=7692.3u b=0 ; 16 units, 4 Mohm
xr3_seg8 seg8 seg4 VSS rppd w=0.5u l=3846.2u b=0 ; 8 units, 2 Mohm
xr3_seg4 seg4 seg2 VSS rppd w=0.5u l=1923.1u b=0 ; 4 units, 1 Mohm
xr3_seg2 seg2 seg1 VSS rppd w=0.5u l=961.5u b=0 ; 2 units, 500 kohm
xr3_seg1 seg1 VSS VSS rppd w=0.5u l=480.8u b=0 ; 1 unit, 250 kohm

* trim switches at the foot of R3
* each well under 5 % of its segment at 5 mA, ss and 0 C, with 1.164 V on its gate
* (all five on, op at 5 mA forced)
xtrim4 seg16 TRIM4 seg8 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5.5 kohm at ss and 0 C, 0.1 % of its segment
xtrim3 seg8 TRIM3 seg4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.3 % of its segment
xtrim2 seg4 TRIM2 seg2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 % of its segment
xtrim1 seg2 TRIM1 seg1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 % of its segment
xtrim0 seg1 TRIM0 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice as wide for the smallest segment, 0.9 %
.ends clamp_core
