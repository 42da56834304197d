* a clamp core in the form of the extracted and merged netlist, R3 drawn as bars
* fixed part 6 units (three bars of 400 um), unit 2 bars of 100 um, segments of 1 to 16 units
.subckt clamp_core VRECT GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS
Xshunt0 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 ad=229.5p as=229.5p
+ pd=1255.9u ps=1255.9u pre_layout=0
Xshunt1 VRECT GATE VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 ad=229.5p as=229.5p pd=1255.9u ps=1255.9u pre_layout=0
X1 string1 string1 VRECT VRECT sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X2 string2 string2 string1 string1 sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X3 GATE GATE string2 string2 sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X13 GATE net_b VSS rppd l=400u w=0.5u
X14 net_b net_c VSS rppd l=400u w=0.5u
X15 net_c seg16 VSS rppd l=400u w=0.5u
X16 seg16 net_d VSS rppd l=1600u w=0.5u
X17 net_d seg8 VSS rppd l=1600u w=0.5u
X18 seg8 seg4 VSS rppd l=1600u w=0.5u
X19 seg4 seg2 VSS rppd l=800u w=0.5u
X20 seg2 seg1 VSS rppd l=400u w=0.5u
X41 seg1 net_e VSS rppd l=100u w=0.5u
X42 net_e VSS VSS rppd l=100u w=0.5u
X43 VSS VSS VSS rppd l=100u w=0.5u ; dummy bar
X50 seg1 TRIM0 VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X51 seg2 TRIM1 seg1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X52 seg4 TRIM2 seg2 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X53 seg8 TRIM3 seg4 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X54 seg16 TRIM4 seg8 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X30 VRECT GATE cap_cmim l=36.5u w=36.5u
Cw0 VRECT GATE 5.2e-13
Cw1 VSS GATE 1.45e-12
.ends clamp_core
