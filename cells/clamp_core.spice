* Cerap shunt clamp core
.subckt clamp_core VRECT GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS

* trigger string, each pMOS in its own n-well tied to its source
* W/L of 1/6 runs the string in moderate inversion at 0.1 to 0.6 uA, where its log slope gives
* the 0.8 V of trim range that the ss and ff spread with its resistor crossings needs
xstring1 string1 string1 VRECT VRECT sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; first drop, well at VRECT
xstring2 string2 string2 string1 string1 sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to xstring1 so the drops match
xstring3 GATE GATE string2 string2 sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to xstring1 so the drops match

* gate speed-up
* 2 pF from the rail lets the shunt gate catch the first crest of a power-up before the limiter's loop
* settles. The limiter carries the field's surplus, so a larger one only slows the power-up.
xspeedup VRECT GATE cap_cmim w=36.5u l=36.5u ; 2 pF

* shunt
* 12 mm wide so that 5 mA needs under 0.5 V more gate than 1 uA, 1200 fingers of 10 um
* L of 0.6 um rated for the full rail
* Ten instances of 120 fingers, because one instance of 1200 fingers jumps from 21 mA to
* 136 mA at 3.37 V drain in the kit's model at a fixed gate
xshunt0 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt1 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt2 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt3 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt4 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt5 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt6 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt7 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt8 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u
xshunt9 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u

* R3, 420 kohm units of 0.5 um rppd
* The fixed 2.5 units set the top code, where the log law's steps are largest: fewer units
* lift ff at code 31 further above the window and make the steps near it larger.
xr3_fixed GATE seg16 VSS rppd w=0.5u l=2019.2u b=0 ; 2.5 units, 1.05 Mohm
xr3_seg16 seg16 seg8 VSS rppd w=0.5u l=12923.1u b=0 ; 16 units, 6.72 Mohm
xr3_seg8 seg8 seg4 VSS rppd w=0.5u l=6461.5u b=0 ; 8 units, 3.36 Mohm
xr3_seg4 seg4 seg2 VSS rppd w=0.5u l=3230.8u b=0 ; 4 units, 1.68 Mohm
xr3_seg2 seg2 seg1 VSS rppd w=0.5u l=1615.4u b=0 ; 2 units, 840 kohm
xr3_seg1 seg1 VSS VSS rppd w=0.5u l=807.7u b=0 ; 1 unit, 420 kohm

* trim switches at the foot of R3
* each well under 5 % of its segment at 5 mA, ss and 0 C, with 1.164 V on its gate
* (all five on, op at 5 mA forced)
xtrim4 seg16 TRIM4 seg8 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5.5 kohm at ss and 0 C, 0.1 % of its segment
xtrim3 seg8 TRIM3 seg4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.2 % of its segment
xtrim2 seg4 TRIM2 seg2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.3 % of its segment
xtrim1 seg2 TRIM1 seg1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.7 % of its segment
xtrim0 seg1 TRIM0 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice as wide for the smallest segment, 0.5 %
.ends clamp_core
