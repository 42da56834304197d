* Cerap coil inputs with no field
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp

* Solve with KLU for speed.
.options klu

* Two parts on one forced rail ramped in 200 us: one with its coil and no field, one
* with each input left on 1 Mohm to VSS, as a tester or an open coil leaves it
vrail rail_source 0 pwl(0 0 200u {vdd})
rrail_coil rail_source VRECT_coil 1
rrail_open rail_source VRECT_open 1
crail_coil VRECT_coil 0 10n
crail_open VRECT_open 0 10n
xcoil LA_coil LB_coil coil ipk=0
xcoil_ref LA_ref LB_ref coil_ref
rla LA_open 0 1meg
rlb LB_open 0 1meg

* reference, test pin low, trim code 0
xreference_coil VRECT_coil VREF_coil REF_OK_coil reference
xreference_open VRECT_open VREF_open REF_OK_open reference
vlow low 0 0
rtest_coil low TEST_coil 1k
rtest_open low TEST_open 1k
rtrim low TRIM 1k

xcerap_coil LA_coil LB_coil VRECT_coil VCORE_coil VREF_coil REF_OK_coil POR_N_coil TRIM TRIM TRIM TRIM TRIM TEST_coil 0 cerap
xcerap_open LA_open LB_open VRECT_open VCORE_open VREF_open REF_OK_open POR_N_open TRIM TRIM TRIM TRIM TRIM TEST_open 0 cerap

* core rails with their capacitors and the hold load
ccore_coil VCORE_coil 0 100p
ccore_open VCORE_open 0 100p
rcore_coil VCORE_coil 0 120k
rcore_open VCORE_open 0 120k

.control
set num_threads=1
save v(LA_coil) v(LB_coil) v(LA_open) v(LB_open) v(VRECT_coil) v(LA_ref) v(LB_ref)
* Hold the step to 50 ns. At 200 ns the full-field coil copy swung only 11.2 V.
tran 50n 400u 0 50n

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 399u
  echo "error: transient stopped early"
  quit 1
end

* coil inputs once the rail has reached its value
meas tran la_coil_low min v(LA_coil) from=250u to=400u
meas tran la_coil_high max v(LA_coil) from=250u to=400u
meas tran lb_coil_low min v(LB_coil) from=250u to=400u
meas tran lb_coil_high max v(LB_coil) from=250u to=400u
meas tran la_open_low min v(LA_open) from=250u to=400u
meas tran la_open_high max v(LA_open) from=250u to=400u
meas tran lb_open_low min v(LB_open) from=250u to=400u
meas tran lb_open_high max v(LB_open) from=250u to=400u
let coil_low = min(min(la_coil_low, lb_coil_low), min(la_open_low, lb_open_low))
let coil_high = max(max(la_coil_high, lb_coil_high), max(la_open_high, lb_open_high))
let coil_offset_mv = 1e3 * max(abs(coil_low), abs(coil_high))
let coil_min_mv = 1e3 * coil_low

* highest excursion while the rail ramps and nothing is biased yet
let ramp_max_mv = 1e3 * max(max(maximum(v(LA_coil)), maximum(v(LB_coil))), max(maximum(v(LA_open)), maximum(v(LB_open))))
meas tran rail_end find v(VRECT_coil) at=399u

* swing of the full-field coil copy, half its peak-to-peak
let coil_ref_diff = v(LA_ref) - v(LB_ref)
let coil_ref_late = time ge 250u
let coil_ref_high = vecmax(coil_ref_diff - 100 * (1 - coil_ref_late))
let coil_ref_low = vecmin(coil_ref_diff + 100 * (1 - coil_ref_late))
let coil_ref_v = (coil_ref_high - coil_ref_low) / 2

echo "coil_offset_mv = $&coil_offset_mv"
echo "coil_min_mv = $&coil_min_mv"
echo "ramp_max_mv = $&ramp_max_mv"
echo "rail_v = $&rail_end"
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
