* Cerap rectifier
* Junction areas: every diffusion is 0.34 um long. A device of ng fingers gets the
* ng/2 + 1 outer diffusions on both terminals, because source and drain swap each half-cycle.
.subckt rect LA LB VRECT RUN RUNB VSS

* side A pass device and its well switch
* 1200 um keeps LA within 0.15 V of VRECT at the 23 mA full-field peak
xpass_a VRECT gate_a LA well_a sg13_hv_pmos w=1200u l=0.5u ng=120 as=207.4p ad=207.4p ps=1261u pd=1261u
* minimum practical switches; they only charge the well
xwell_a1 well_a VRECT LA well_a sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwell_a2 well_a LA VRECT well_a sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Hold the well with 0.6 pF of MIM while both switches are off near the crossover. Without it
* the well node had only MOS capacitance, and the full-field run at tt stopped with a timestep too small.
xwcap_a well_a VSS cap_cmim w=20u l=20u

* side A ground switch
* 600 um holds LA - LB below 3.6 V across its oxide at the full-field peak
xgnd_a LA LB VSS VSS sg13_hv_nmos w=600u l=0.6u ng=60 as=105.4p ad=105.4p ps=641.1u pd=641.1u

* side A common-gate comparator
* Give the input device its own well on LA. On the pass well it saw forward body bias
* while that well floated, and the comparator then held the pass device on in reverse.
xin_a sense_a sense_a LA LA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xin_a, long for matching
xref_a cmp_a sense_a VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sinks of 0.8 and 0.55 uA (3:2) put the on threshold at about +38 mV
xsink_a1 sense_a bias VSS VSS sg13_hv_nmos w=1.8u l=4u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xsink_a2 cmp_a bias VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* Add 0.18 uA to the output sink while the pass device is on. The hysteresis (on at +38 mV,
* off at +11 mV) stops the pass device chattering at 25 MHz once its drop falls below the on threshold.
xkeep_a keep_a drv_a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_a3 cmp_a bias keep_a VSS sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* holds the pass gate at VRECT while RUN is low
xhold_a cmp_a RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side A gate driver
* small first stage keeps the comparator load near 5 fF
xinv_an drv_a cmp_a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_ap drv_a cmp_a VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Swing the 3 pF pass gate in about 10 ns, not 2 ns. The faster edge stopped the
* whole-macro run at ss_cold and ff_hot with a timestep too small.
xbuf_an gate_a drv_a VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf_ap gate_a drv_a VRECT VRECT sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* side B pass device and its well switch (as side A)
xpass_b VRECT gate_b LB well_b sg13_hv_pmos w=1200u l=0.5u ng=120 as=207.4p ad=207.4p ps=1261u pd=1261u
xwell_b1 well_b VRECT LB well_b sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwell_b2 well_b LB VRECT well_b sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwcap_b well_b VSS cap_cmim w=20u l=20u

* side B ground switch (as side A)
xgnd_b LB LA VSS VSS sg13_hv_nmos w=600u l=0.6u ng=60 as=105.4p ad=105.4p ps=641.1u pd=641.1u

* side B comparator (as side A)
xin_b sense_b sense_b LB LB sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_b cmp_b sense_b VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_b1 sense_b bias VSS VSS sg13_hv_nmos w=1.8u l=4u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xsink_b2 cmp_b bias VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xkeep_b keep_b drv_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_b3 cmp_b bias keep_b VSS sg13_hv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xhold_b cmp_b RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B gate driver (as side A)
xinv_bn drv_b cmp_b VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_bp drv_b cmp_b VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_bn gate_b drv_b VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf_bp gate_b drv_b VRECT VRECT sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* comparator bias from VRECT
* The comparators take their own bias, because VREF and REF_OK can come late.
* About 0.9 uA at a 2.5 V rail through 1.85 Mohm of rppd. The switch opens it while RUN is low.
xbias_sw bias_top RUNB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_r bias_top bias VSS rppd w=0.5u l=3560u b=0
* L of 4 um for mirror accuracy at 0.5 uA/um
xbias_d bias bias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* grounds the mirror gates while RUN is low
xbias_off bias RUNB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends rect
