* Cerap regulator
.subckt ldo VRECT VREF FB VCORE IB EN ENB VSS
.param wp=100u lp=0.5u cc_side=120u cd_side=21u rd_length=1600u

* bias stack, 0.5 uA units from IB
xpb IB IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode for the 0.5 uA from bias, long for matching
xpb2 nb IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies 0.5 uA into the nMOS diodes
xnc nb nb nt VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked diode, puts the cascode gate one Vgs above nt
xnt nt nt VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 0.5 uA unit for tail, bleed and cascode bias
xtail tail nt VSS VSS sg13_hv_nmos w=14u l=2u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; seven units, 3.5 uA, sets the cascode gm that catches a load step
xbleed VCORE nt VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; five units, 2.5 uA, keeps the pass device on at zero load

* input pair and cascodes
xm1 x1 VREF tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, long for offset
xm2 x2 FB tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matches xm1
xc1 gp nb x1 VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; low-impedance node x1 for the falling-side Cc
xc2 d2 nb x2 VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xc1

* cascoded pMOS mirror
xm3 y2 d2 VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for mirror accuracy
xm4 y1 d2 VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xm3
* Each cascode has its body on its own source. With the body at the rail, the body effect
* carried rail ripple onto y1 and through Cc onto VCORE (16 dB of rejection at 250 kHz).
xc3 d2 pc y2 y2 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xc4
xc4 gp pc y1 y1 sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low-impedance node y1 for the rising-side Cc

* cascode gate, about 0.2 V below the mirror gate
* The filter holds pc against VSS above about 30 kHz, so y1 does not follow the rail ripple.
xpc pc_diode pc_diode VRECT VRECT sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dense diode, 0.2 V more than a cascode's Vsg
xnpc pc_diode nt VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit, 0.25 uA
xrpc pc_diode pc VSS rppd w=0.5u l=1925u ; about 1 Mohm
xcpc pc VSS cap_cmim w=58u l=58u ; about 5 pF, 5 us with xrpc

* compensation, split between the two cascode sources
* VCORE falling pulls the pass gate down through xc1, VCORE rising pushes it up through
* xc4, so neither edge waits for the tail current.
xcc VCORE x1 cap_cmim w={cc_side} l={cc_side} ; about 22 pF
xccp VCORE y1 cap_cmim w={cc_side} l={cc_side} ; about 22 pF

* pass gate damping
* The inner loop (VCORE, Cc, cascode, pass gate) peaks above the crossover unless the gate
* node is resistive there. A small Cd keeps the charge that a load step must move off the gate.
xrd gp nd VSS rppd w=1u l={rd_length} ; about 420 kohm
xcd nd VRECT cap_cmim w={cd_side} l={cd_side} ; about 0.7 pF

* pass device
* 100 um keeps the gate at least 0.45 V below the rail at zero load (ff, 60 C), which the
* pMOS cascode needs, and still carries 200 uA at a 2.0 V rail at ss and 0 C.
xpass VCORE gp VRECT VRECT sg13_hv_pmos w={wp} l={lp} ng=10 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+20*0.34u} pd={2*wp+20*0.34u} ; L rated for over 3 V

* disable
xoff_g gp EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pass gate at the rail
xoff_ib IB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
xoff_nt nt ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, minimum size
xoff_nb nb ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, minimum size
* Pull an unloaded VCORE down weakly while disabled. The off pass device leaks enough to lift it to the rail.
xoff_vc VCORE ENB VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, weak
.ends ldo
