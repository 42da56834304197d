* Cerap regulator
.subckt ldo VRECT VREF FB VCORE IB EN ENB VSS
.param pass_width=100u pass_length=0.5u comp_side=120u damping_side=21u damping_length=570u

* bias stack, 0.5 uA units from IB
xbias_in IB IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes 0.5 uA from the bias block, long for matching
xbias_copy ncascode_gate IB VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies 0.5 uA into the nMOS diodes
xcascode_diode ncascode_gate ncascode_gate unit_gate VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; puts the cascode gate one Vgs above unit_gate
xunit_diode unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 0.5 uA unit for tail, bleed and cascode bias
xtail tail unit_gate VSS VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; eight units, 4 uA, sets the cascode gm that catches a load step
xbleed VCORE unit_gate VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; five units, 2.5 uA, keeps the pass device on at zero load

* input pair and nMOS cascodes
xin_ref ref_drain VREF tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, long for offset
xin_fb fb_drain FB tail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matches xin_ref
xncascode_ref pass_gate ncascode_gate ref_drain VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; low impedance at ref_drain for the falling-side Cc
xncascode_fb mirror_gate ncascode_gate fb_drain VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xncascode_ref

* cascoded pMOS mirror
xmirror_in mirror_in mirror_gate VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for mirror accuracy
xmirror_out mirror_out mirror_gate VRECT VRECT sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xmirror_in
* Put each cascode's body on its own source. With the body at the rail, the body effect
* carried rail ripple onto mirror_out and through Cc onto VCORE.
xpcascode_in mirror_gate pcascode_gate mirror_in mirror_in sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xpcascode_out
xpcascode_out pass_gate pcascode_gate mirror_out mirror_out sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low impedance at mirror_out for the rising-side Cc

* pMOS cascode gate, about 0.2 V below the mirror gate
* The filter holds the cascode gate against VSS above about 160 kHz, so mirror_out follows
* less of the rectifier's ripple. Keep it at 1 us. The mirror has about 0.2 V of headroom, and a
* 5 us filter lagged a moving rail by more than that, so the mirror collapsed on a falling rail
* and in the ripple's troughs, and VCORE rose with the rail.
xpcascode_diode pcascode_diode pcascode_diode VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dense diode, 0.2 V more than a cascode's Vsg
xpcascode_sink pcascode_diode unit_gate VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two units, 1 uA, well above the filter's current on a falling rail
xpcascode_filter pcascode_diode pcascode_gate VSS rppd w=0.5u l=1925u b=0 ; about 1 Mohm
xpcascode_cap pcascode_gate VSS cap_cmim w=26u l=26u ; about 1 pF, 1 us with xpcascode_filter

* compensation, split between the two cascode sources
* VCORE falling pulls the pass gate down through xncascode_ref, VCORE rising pushes it up
* through xpcascode_out, so neither edge waits for the tail current. Keep the rising side
* small. Mirror_out must follow every move of the rail, and with 22 pF each side a field that
* returned after a sag lifted VCORE to 1.28 V through it.
* The kit allows at most 5625 um2 in one MIM, so the 41 pF is six equal squares in parallel.
xcomp_ref1 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_ref2 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_ref3 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_ref4 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_ref5 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_ref6 VCORE ref_drain cap_cmim w={comp_side*1.36/sqrt(6)} l={comp_side*1.36/sqrt(6)} ; a sixth of about 41 pF
xcomp_mirror VCORE mirror_out cap_cmim w={comp_side*0.35} l={comp_side*0.35} ; about 2.7 pF

* pass gate damping
* The inner loop (VCORE, Cc, cascode, pass gate) peaks above the crossover unless the gate
* node is resistive there. A small Cd keeps the charge that a load step must move off the gate.
* With 420 kohm the rail-to-VCORE gain peaked at -2 dB near 9 MHz, and each rectifier edge
* kicked VCORE by up to 50 mV. 150 kohm lowers the peak to -11 dB.
xdamping_res pass_gate damping VSS rppd w=1u l={damping_length} b=0 ; about 150 kohm
xdamping_cap damping VRECT cap_cmim w={damping_side} l={damping_side} ; about 0.7 pF

* pass device
* 100 um keeps the gate at least 0.45 V below the rail at zero load (ff, 60 C), which the
* pMOS cascode needs, and still carries 200 uA at a 2.0 V rail at ss and 0 C.
xpass VCORE pass_gate VRECT VRECT sg13_hv_pmos w={pass_width} l={pass_length} ng=10 as={pass_width*0.34u} ad={pass_width*0.34u} ps={2*pass_width+20*0.34u} pd={2*pass_width+20*0.34u} ; L rated for over 3 V

* disable switches, minimum size
xoff_gate pass_gate EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pass gate at the rail
xoff_ib IB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_unit unit_gate ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_cascode ncascode_gate ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Pull an unloaded VCORE down weakly while disabled. The off pass device leaks enough to lift it to the rail.
xoff_core VCORE ENB VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, weak
.ends ldo
