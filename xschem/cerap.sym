v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 -120 160 120 160 {}
L 4 -120 -150 -120 160 {}
L 4 120 -150 120 160 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=LA dir=inout}
L 7 -140 -130 -120 -130 {}
T {LA} -115 -136 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=LB dir=inout}
L 7 -140 -110 -120 -110 {}
T {LB} -115 -116 0 0 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=VRECT dir=inout}
L 7 120 -130 140 -130 {}
T {VRECT} 115 -136 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=VCORE dir=inout}
L 7 120 -90 140 -90 {}
T {VCORE} 115 -96 0 1 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VREF dir=in}
L 7 -140 -70 -120 -70 {}
T {VREF} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=REF_OK dir=in}
L 7 -140 -50 -120 -50 {}
T {REF_OK} -115 -56 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=POR_N dir=out}
L 7 120 -50 140 -50 {}
T {POR_N} 115 -56 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=TRIM0 dir=in}
L 7 -140 10 -120 10 {}
T {TRIM0} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=TRIM1 dir=in}
L 7 -140 30 -120 30 {}
T {TRIM1} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=TRIM2 dir=in}
L 7 -140 50 -120 50 {}
T {TRIM2} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=TRIM3 dir=in}
L 7 -140 70 -120 70 {}
T {TRIM3} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=TRIM4 dir=in}
L 7 -140 90 -120 90 {}
T {TRIM4} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=TEST dir=in}
L 7 -140 -30 -120 -30 {}
T {TEST} -115 -36 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 7 0 160 0 180 {}
T {VSS} -10 140 0 0 0.2 0.2 {}
T {@symname} -25 110 0 0 0.3 0.3 {}
T {@name} 120 -170 0 1 0.2 0.2 {}
