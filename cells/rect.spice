* Cerap rectifier
.subckt rect LA LB VRECT RUN RUNB VSS

* side A pass device and its well switch
* Junction areas are the drawn ones (layout/rect.py): 61 strips on the source, the two outer
* ones 0.34 um and the rest 0.38 um long, and 60 inner strips on the drain.
* Three instances of 1200 um hold LA within 25 mV of VRECT at the full-field peak. One
* instance left 60 mV, and LA - LB then reached 3.65 V at tt.
xpass_a1 VRECT gate_a LA well_a sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; a third of 3.6 mm, 120 fingers
xpass_a2 VRECT gate_a LA well_a sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; a third of 3.6 mm, 120 fingers
xpass_a3 VRECT gate_a LA well_a sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; a third of 3.6 mm, 120 fingers
xwell_a1 well_a VRECT LA well_a sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum practical, only charges the well
xwell_a2 well_a LA VRECT well_a sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum practical, only charges the well
* Hold the well with 0.6 pF of MIM while both switches are off near the crossover. Without it
* the well node had only MOS capacitance, and the full-field run at tt stopped with a timestep too small.
xwcap_a well_a VSS cap_cmim w=20u l=20u ; 0.6 pF, ten times the well's own junction

* side A ground switch
* 2.4 mm keeps LA within 15 mV of VSS at the peak, L rated for the full rail
xgnd_a1 LA LB VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; half of 2.4 mm, 120 fingers
xgnd_a2 LA LB VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; half of 2.4 mm, 120 fingers

* side A common-gate comparator
* Give the input device its own well on LA. On the pass well it saw forward body bias
* while that well floated, and the comparator then held the pass device on in reverse.
xin_a sense_a sense_a LA LA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L of 1 um for matching with xref_a
xref_a cmp_a sense_a VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xin_a
xsink_a1 sense_a bias VSS VSS sg13_hv_nmos w=1.8u l=4u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; 0.8 uA, 3 of the 3:2 ratio that sets +38 mV
xsink_a2 cmp_a bias VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 0.55 uA, 2 of the 3:2 ratio
* Hold LA at VSS with no field. Without it the input device drew its bias out of LA and
* pulled LA and LB a junction drop below VSS.
xfloor_a LA bias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one bias unit, 0.9 uA off the coil in use
* Add 0.18 uA to the output sink while the pass device is on. The hysteresis (on at +38 mV,
* off at +11 mV) stops the pass device chattering at 25 MHz once its drop falls below the on threshold.
* Put the switch above the sink, so that the node between them rests at VSS instead of
* floating on about a femtofarad.
* Close the switch from the pass gate through on_a, not from drv_a. Driven by drv_a, it closed a
* positive loop through cmp_a, drv_a and keep_a with only femtofarads in it, and at the turn-on
* Newton iterates on that loop ran past 30 V within a 10 ns step and then to NaN.
xkeep_a cmp_a on_a keep_a VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size
xsink_a3 keep_a bias VSS VSS sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.18 uA of hysteresis
xhold_a cmp_a RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pass gate at VRECT while RUN is low, minimum size
* Load the comparator output with a MIM, so that its edge rate is set by a capacitor that the step
* control sees and not by a few femtofarads of gates and junctions. Keep it at 8 fF over the drawn
* wiring of about 19 fF. Without it the field-step runs took four to six times longer, and with
* 20 fF the later turn-on lifted the core rail error past its limit at ss.
xcmp_cap_a cmp_a VSS cap_cmim w=2.3u l=2.3u ; about 8 fF

* side A gate driver
xinv_an drv_a cmp_a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, so it adds little to the comparator output
xinv_ap drv_a cmp_a VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nMOS for equal edges
* Swing the 9 pF pass gate in about 30 ns, not 2 ns. A 2 ns edge on 3 pF stopped the
* whole-macro run at ss_cold and ff_hot with a timestep too small.
xbuf_an gate_a drv_a VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; slow edge on purpose
xbuf_ap gate_a drv_a VRECT VRECT sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; slow edge on purpose

* side A pass gate sense
* on_a follows the 9 pF pass gate, so the hysteresis loop runs at the gate's 30 ns edge.
xon_an on_a gate_a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size
xon_ap on_a gate_a VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size

* side B pass device and its well switch (as side A)
xpass_b1 VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xpass_a1
xpass_b2 VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xpass_a2
xpass_b3 VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.5u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xpass_a3
xwell_b1 well_b VRECT LB well_b sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xwell_a1
xwell_b2 well_b LB VRECT well_b sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xwell_a2
xwcap_b well_b VSS cap_cmim w=20u l=20u ; as xwcap_a

* side B ground switch (as side A)
xgnd_b1 LB LA VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xgnd_a1
xgnd_b2 LB LA VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xgnd_a2

* side B comparator (as side A)
xin_b sense_b sense_b LB LB sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xin_a
xref_b cmp_b sense_b VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xref_a
xsink_b1 sense_b bias VSS VSS sg13_hv_nmos w=1.8u l=4u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; as xsink_a1
xsink_b2 cmp_b bias VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xsink_a2
xfloor_b LB bias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xfloor_a
xkeep_b cmp_b on_b keep_b VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xkeep_a
xsink_b3 keep_b bias VSS VSS sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as xsink_a3
xhold_b cmp_b RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhold_a
xcmp_cap_b cmp_b VSS cap_cmim w=2.3u l=2.3u ; as xcmp_cap_a

* side B gate driver (as side A)
xinv_bn drv_b cmp_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xinv_an
xinv_bp drv_b cmp_b VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xinv_ap
xbuf_bn gate_b drv_b VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xbuf_an
xbuf_bp gate_b drv_b VRECT VRECT sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xbuf_ap

* side B pass gate sense (as side A)
xon_bn on_b gate_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xon_an
xon_bp on_b gate_b VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xon_ap

* comparator bias from VRECT
* The comparators take their own bias, because VREF and REF_OK can come late.
xbias_sw bias_top RUNB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the bias while RUN is low, minimum size
xbias_r bias_top bias VSS rppd w=0.5u l=3560u b=0 ; 1.85 Mohm, about 0.9 uA at a 2.5 V rail
xbias_d bias bias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L of 4 um for mirror accuracy at 0.5 uA/um
xbias_off bias RUNB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds the mirror gates while RUN is low, minimum size
.ends rect
