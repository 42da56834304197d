* Cerap regulator: VCORE = VREF for 0 to 200 uA, rail 2.0 to 3.4 V.
* nMOS pair (VREF against FB), nMOS cascodes, pMOS mirror load; the mirror output drives
* the gate of the pMOS pass device. Cc runs from VCORE into the source of the output-side
* cascode (node x1), so the loop is compensated across the pass device while the pass
* gate follows VRECT above the loop bandwidth (rail ripple stays off VCORE).
* IB sinks about 0.5 uA (from bias). Tail 1.5 uA and bleed 2.5 uA come from one nMOS mirror,
* so the output pole tracks the first stage (0.5 + 0.5 + 1.5 + 2.5 = 5 uA from the rail).
* EN low: pass gate held at VRECT, IB gate at VRECT, tail and bleed gates at VSS, VCORE
* pulled weakly to VSS.
.subckt ldo VRECT VREF FB VCORE IB EN ENB VSS
.param wp=200u lp=0.5u cc_side=140u cd_side=58u

* ---- bias distribution: IB -> pMOS diode -> 0.5 uA into two stacked nMOS diodes
xpb IB IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2 nb IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* upper diode sets the cascode gate (nb), lower diode the tail and bleed gate (nt)
xnc nb nb nt VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnt nt nt VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 1.5 uA (3 units)
xtail tail nt VSS VSS sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bleed on VCORE 2.5 uA (5 units)
xbleed VCORE nt VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- first stage
xm1 x1 VREF tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 x2 FB tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xc1 gp nb x1 VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc2 d2 nb x2 VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3 d2 d2 VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 gp d2 VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- compensation, VCORE into the cascode node
xcc VCORE x1 cap_cmim w={cc_side} l={cc_side}

* ---- damping of the pass gate: Rd in series with Cd to VRECT. Without it the inner loop
* VCORE -> Cc -> cascode -> pass gate -> pass device peaks above the crossover (a complex
* pair with little damping at 200 uA); Rd makes the gate node resistive there. It also ties
* the pass gate to VRECT for ripple.
xrd gp nd VSS rppd w=1u l=200u
xcd nd VRECT cap_cmim w={cd_side} l={cd_side}

* ---- pass device (L rated for over 3 V)
xpass VCORE gp VRECT VRECT sg13_hv_pmos w={wp} l={lp} ng=10 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+20*0.34u} pd={2*wp+20*0.34u}

* ---- disable
xoff_g gp EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_ib IB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_nt nt ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_nb nb ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak VCORE pull-down while disabled: without it the off pass device's leakage lifts an
* unloaded VCORE to the rail
xoff_vc VCORE ENB VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ldo
