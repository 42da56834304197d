* Cerap coil-side limiter
.subckt limiter LA LB VRECT GATE RUN RUNB VSS

* shunt copy
* The sense sits on the shunt gate, so its current is a fixed fraction of the shunt's at any code,
* corner and temperature, and the limiter starts exactly where the trimmed clamp starts.
xsense sense GATE VSS VSS sg13_hv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u ; 1/100 of the 12 mm shunt, same L and finger

* mirror to the limiter gate, gain 4
* Turn the mirror off in test mode at its input, not by a switch under the sense. A switch there left
* a node of about 30 fF between two devices, and a Newton iterate on it ran past 30 V and stopped
* quiet runs with a timestep too small. The sense still draws 1/100 of the shunt's current in test mode.
xdisable sense RUN VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shorts the mirror input to VRECT while RUN is low
xmirror_in sense sense VRECT VRECT sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; L of 1 um for matching
xmirror_out1 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; equal to xmirror_in
xmirror_out2 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; equal to xmirror_in
xmirror_out3 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; equal to xmirror_in
xmirror_out4 lg sense VRECT VRECT sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; equal to xmirror_in

* limiter gate
xgate_diode lg lg VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/600 of each sink, so the gain to the coil is 24
xgate_off lg RUNB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the sinks off in test mode, minimum size
* Bleed about 1 uA from the limiter gate, so the sinks stay off until the shunt carries about
* 25 uA. Without it the sinks multiplied the shunt's subthreshold current by 24 and drew it from
* the coil in a weak field.
xgate_bleed lg VSS VSS rppd w=0.5u l=1250u b=0 ; 650 kohm, 1 uA at the sinks' threshold

* coil-side sinks
* Each sink draws from its coil input while that side is positive, nearly the whole half-cycle,
* so the field's surplus leaves the tank before the rectifier and the rail's pulses carry only the load.
xsink_a LA lg VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; 2.2 mA average, 13 mA peak at ff and 0 C, L rated for the full rail
xsink_b LB lg VSS VSS sg13_hv_nmos w=1200u l=0.6u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u ; as xsink_a
.ends limiter
