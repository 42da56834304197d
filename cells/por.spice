* Cerap power-on reset
.subckt por VRECT VCORE VREF IB EN ENB POR_N VSS
* junctions of single-finger devices: as = ad = W*0.34u, ps = pd = 2*(W+0.34u)

* bias diode and mirrors
* one unit is 1u by 4u, 0.1 uA
xpbias IB IB VRECT VRECT sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 0.5 uA diode, five output units
* hold the mirrors off while disabled
xpbias_off IB EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, minimum size
xpfeed nbias IB VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 0.1 uA
xnbias nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion at 0.1 uA
xnbias_off nbias ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, minimum size

* reference divider
* 6 Mohm keeps the load on VREF near 0.2 uA. Taps at 0.92 and 0.83 of VREF.
xrtop VREF tap_high VSS rppd w=0.5u l=923u b=0 ; 0.08 of the string
xrmid tap_high tap_low VSS rppd w=0.5u l=1038u b=0 ; 0.09 of the string, sets the hysteresis
xrbot tap_low div_foot VSS rppd w=0.5u l=9577u b=0 ; 0.83 of the string
* open the divider while disabled, so nothing loads VREF
xndiv div_foot EN VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on resistance negligible against 6 Mohm

* threshold select
* Each well sits on its tap, so the pMOS keeps its overdrive at a 2.0 V rail.
xnsel_high tap_high goodb trip VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a gate only
xpsel_high tap_high good trip tap_high sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a gate only
xnsel_low tap_low good trip VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a gate only
xpsel_low tap_low goodb trip tap_low sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a gate only
* Slow the switch-over of the threshold with 0.5 pF on trip. The select closes a positive loop
* through the comparator, and with only femtofarads in it Newton iterates at the crossing ran
* away and stopped a mismatch run with a timestep too small.
xctrip trip VSS cap_cmim w=18u l=18u ; about 0.5 pF, 0.2 us with the taps' 0.5 Mohm

* comparator
xntail tail nbias VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two nMOS units, 0.2 uA
xnin_core mirror VCORE tail VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, L for offset
xnin_trip decision trip tail VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xnin_core
xpmirror mirror mirror load_head VRECT sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L for mirror accuracy
xpdecision decision mirror load_head VRECT sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xpmirror
* Cut the load from the rail and hold the decision low while disabled, so the
* decision starts low when EN rises. A floating decision sat near 1.5 V and
* gave a false good for 1 us, and holding it low with the load connected
* drew 10 uA through the pair.
xpload_on load_head ENB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop under 1 mV
xndecision_off decision ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, minimum size
* Give the decision 50 fF of MIM. Its own few femtofarads on a node of 0.2 uA let Newton
* iterates run far from the crossing, and mismatch runs stopped there with a timestep too small.
xcdecision decision VSS cap_cmim w=5.8u l=5.8u ; about 50 fF, a 0.5 us edge at 0.2 uA, far inside the 2 us filter

* decision buffers, goodb = not (decision and EN)
* Long channels limit the crossover current while the decision slews.
xngoodb_a goodb decision goodb_mid VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L limits crossover current
xngoodb_b goodb_mid EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; enable input
xpgoodb_a goodb decision VRECT VRECT sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L limits crossover current
xpgoodb_b goodb EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable input
xngood good goodb VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpgood good goodb VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter

* delay capacitor
* 50 nA charges it while VCORE is good. 1.5 uA drains it while VCORE is low, so
* a fall is filtered for about 2 us and a release waits about 50 us.
xpcharge charge_source IB VRECT VRECT sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit, 50 nA
xpcharge_on ramp goodb charge_source VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
xndrain_on ramp goodb drain_sink VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
xndrain drain_sink nbias VSS VSS sg13_hv_nmos w=30u l=4u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; 15 nMOS units, 1.5 uA
* empty it at once when disabled
xnclear ramp ENB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties 2 pF in well under 1 us
xcramp ramp VSS cap_cmim w=37u l=37u ; about 2 pF, 50 us at 50 nA

* Schmitt trigger
xpschmitt_a schmitt_p ramp VRECT VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L = 1u limits crossover current
xpschmitt_b schmitt ramp schmitt_p VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xpschmitt_a
xpschmitt_fb VSS schmitt schmitt_p VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback sets the hysteresis
xnschmitt_b schmitt ramp schmitt_n VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L = 1u limits crossover current
xnschmitt_a schmitt_n ramp VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xnschmitt_b
xnschmitt_fb VRECT schmitt schmitt_n VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback sets the hysteresis
* Slow the trigger's snap. With only gate capacitance on schmitt the edge took
* picoseconds, and with 37 fF it took a few ns. Both stopped runs with a timestep too small
* at release.
xcschmitt schmitt VSS cap_cmim w=15u l=15u ; about 0.34 pF

* release gate, reset = not (EN and delay done)
xndone done schmitt VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpdone done schmitt VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xnreset_a reset EN reset_mid VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum NAND
xnreset_b reset_mid done reset_foot VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum NAND
* Let reset fall at 0.1 uA. Its edge of 0.3 ns from the rail coupled through the output
* devices' gate-drain capacitance and pulled POR_N 0.24 V below VSS at release.
xnreset_limit reset_foot nbias VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one nMOS unit, 0.1 uA
xpreset_a reset EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum NAND
xpreset_b reset done VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum NAND

* output stage on VCORE
* The gates swing to VRECT, so the pull-down holds POR_N low for any VCORE
* and the pull-up is off whenever reset is asserted.
xnout POR_N reset VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size, gate driven to the rail
xpout POR_N reset VCORE VCORE sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the core logic's reset input
* Hold POR_N with 0.1 pF. While the rail is below a threshold nothing can turn xnout on,
* and reset rising with the rail lifted POR_N through the gate-drain capacitance.
xcout POR_N VSS cap_cmim w=8u l=8u ; about 0.1 pF, ten times the output's own capacitance
.ends por
