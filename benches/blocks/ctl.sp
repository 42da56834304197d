* Cerap enables, output states over every TEST and REF_OK combination

* rail
vrail rail_source 0 {vdd}
rrail rail_source VRECT 10
crail VRECT 0 10n

* inputs through 1 kohm with 20 ns edges
* TEST and REF_OK step through 00, 01, 10, 11 and back to 01, 2 us each.
vtest test_source 0 pwl(0 0 4u 0 4.02u {vdd} 8u {vdd} 8.02u 0)
rtest test_source TEST 1k
vok ok_source 0 pwl(0 0 2u 0 2.02u {vdd} 4u {vdd} 4.02u 0 6u 0 6.02u {vdd})
rok ok_source REF_OK 1k

xdut TEST REF_OK EN ENB RUN RUNB VRECT 0 ctl

* wire loads as estimated for the macro
xw_en EN 0 cparasitic c=30f
xw_enb ENB 0 cparasitic c=30f
xw_run RUN 0 cparasitic c=30f
xw_runb RUNB 0 cparasitic c=30f

* gates on EN in the bias, regulator and reset
xen_n1 0 EN 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_n2 0 EN 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_n3 0 EN 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_n4 0 EN 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_p1 VRECT EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p2 VRECT EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p3 VRECT EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p4 VRECT EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p5 VRECT EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gates on ENB
xenb_n1 0 ENB 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n2 0 ENB 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n3 0 ENB 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n4 0 ENB 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n5 0 ENB 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n6 0 ENB 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenb_n7 0 ENB 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_p1 VRECT ENB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gates on RUN in the rectifier and limiter
xrun_p1 VRECT RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun_p2 VRECT RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun_p3 VRECT RUN VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gates on RUNB in the rectifier and limiter
xrunb_p1 VRECT RUNB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunb_n1 0 RUNB 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunb_n2 0 RUNB 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(VRECT) v(TEST) v(REF_OK) v(EN) v(ENB) v(RUN) v(RUNB)
tran 5n 10u 0 5n

* read every output near the end of each state
meas tran rail find v(VRECT) at=9.9u
let high = 0.9 * rail
let low = 0.1 * rail
let wrong_states = 0
let test_bits = vector(5)
let ok_bits = vector(5)
compose test_bits values 0 0 1 1 0
compose ok_bits values 0 1 0 1 1
let state = 0
while state < 5
  let at_time = 1.9u + state * 2u
  meas tran run_now find v(RUN) at=$&at_time
  meas tran runb_now find v(RUNB) at=$&at_time
  meas tran en_now find v(EN) at=$&at_time
  meas tran enb_now find v(ENB) at=$&at_time
  let run_bit = 1 - test_bits[state]
  let test_bit = test_bits[state]
  let ok_bit = ok_bits[state]
  let en_bit = run_bit * ok_bit
  let wrong_states = wrong_states + run_bit * (run_now lt high) + (1 - run_bit) * (run_now gt low)
  let wrong_states = wrong_states + run_bit * (runb_now gt low) + (1 - run_bit) * (runb_now lt high)
  let wrong_states = wrong_states + en_bit * (en_now lt high) + (1 - en_bit) * (en_now gt low)
  let wrong_states = wrong_states + en_bit * (enb_now gt low) + (1 - en_bit) * (enb_now lt high)
  echo "ctl: TEST $&test_bit REF_OK $&ok_bit, RUN $&run_now RUNB $&runb_now EN $&en_now ENB $&enb_now V"
  let state = state + 1
end
print wrong_states
.endc
.end
