* Cerap reset cases at the limits
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp
.include $ROOT/benches/common/coil.sp

* Solve with KLU for speed.
.options klu

* case settings, changed by alterparam before each run
.param ramp_time=10u rail_override=0 sag_start=1 sag_time=60u sag_end=1.2 ref_delay=10u load_on=0
.param low_time=1 rise_time=1u rise_end={sag_end} trim_high=0

* forced rail: ramp to vdd or to rail_override, hold, then an optional sag and return
vrail rail_source 0 pwl(0 0 {ramp_time} {rail_override > 0 ? rail_override : vdd} {sag_start} {rail_override > 0 ? rail_override : vdd} {sag_start + sag_time} {sag_end} {sag_start + sag_time + low_time} {sag_end} {sag_start + sag_time + low_time + rise_time} {rise_end})
rrail rail_source VRECT 10
crail VRECT 0 10n

* reference, test pin and trim code 0
xreference VRECT VREF REF_OK reference delay={ref_delay}
vlow low 0 0
rtest low TEST 1k
* Drive code 31 once released when trim_high is 1, so the clamp lets the rail reach 3.4 V.
btrim trim_drive 0 v = {trim_high} * v(VCORE) * min(1, max(0, (v(POR_N) - 0.5) / 0.2))
rtrim0 trim_drive TRIM0 1k
rtrim1 trim_drive TRIM1 1k
rtrim2 trim_drive TRIM2 1k
rtrim3 trim_drive TRIM3 1k
rtrim4 trim_drive TRIM4 1k

* coil with no field
xcoil LA LB coil ipk=0
rla LA 0 1meg
rlb LB 0 1meg

* unloaded full-field copy
xcoil_ref REF_LA REF_LB coil_ref

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail load, 10 uA or 210 uA throughout, and the reset input of the core logic
ccore VCORE 0 100p
xload VCORE SW 0 core_load
bsw sw_drive 0 v = {load_on} * v(VCORE)
rsw sw_drive SW 1k
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(POR_N) v(VCORE) v(VRECT) v(REF_LA) v(REF_LB)

* ---- rail ramp of 10 us
echo "reset_cases: rail ramp of 10 us"
tran 100n 250u 0 200n
let porn_peak = maximum(v(POR_N))
if porn_peak < 0.6
  echo "error: 10 us ramp, POR_N never rises through 0.6 V"
  quit 1
end
meas tran t_release when v(POR_N)=0.6 rise=1
meas tran vcore_at_release find v(VCORE) when v(POR_N)=0.6 rise=1
let after_release = t_release + 1u
meas tran porn_after min v(POR_N) from=$&after_release to=250u
meas tran porn_low min v(POR_N)
let ramp10_release_us = t_release * 1e6
let ramp10_vcore_release_v = vcore_at_release
let ramp10_porn_min_v = porn_after
let ramp10_porn_low_v = porn_low
echo "ramp10_release_us = $&ramp10_release_us"
echo "ramp10_vcore_release_v = $&ramp10_vcore_release_v"
echo "ramp10_porn_min_v = $&ramp10_porn_min_v"
echo "ramp10_porn_low_v = $&ramp10_porn_low_v"

* ---- rail ramp of 1 ms
echo "reset_cases: rail ramp of 1 ms"
alterparam ramp_time=1m
reset
* Keep the step at 100 ns. With 500 ns the run at tt stopped with a timestep too small at
* VRECT when EN rose at a 1.81 V rail.
tran 100n 1.15m 0 100n
let porn_peak = maximum(v(POR_N))
if porn_peak < 0.6
  echo "error: 1 ms ramp, POR_N never rises through 0.6 V"
  quit 1
end
meas tran t_release when v(POR_N)=0.6 rise=1
meas tran vcore_at_release find v(VCORE) when v(POR_N)=0.6 rise=1
let after_release = t_release + 1u
meas tran porn_after min v(POR_N) from=$&after_release to=1.15m
meas tran porn_low min v(POR_N)
let ramp1ms_release_us = t_release * 1e6
let ramp1ms_vcore_release_v = vcore_at_release
let ramp1ms_porn_min_v = porn_after
let ramp1ms_porn_low_v = porn_low
echo "ramp1ms_release_us = $&ramp1ms_release_us"
echo "ramp1ms_vcore_release_v = $&ramp1ms_vcore_release_v"
echo "ramp1ms_porn_min_v = $&ramp1ms_porn_min_v"
echo "ramp1ms_porn_low_v = $&ramp1ms_porn_low_v"

* ---- rail that stops at 1.7 V
echo "reset_cases: rail stopping at 1.7 V"
alterparam ramp_time=200u
alterparam rail_override=1.7
reset
tran 100n 500u 0 200n
meas tran porn_high max v(POR_N)
meas tran vrect_end find v(VRECT) at=499u
let stop_porn_max_v = porn_high
let stop_vrect_v = vrect_end
echo "stop_porn_max_v = $&stop_porn_max_v"
echo "stop_vrect_v = $&stop_vrect_v"

* ---- sag from a 2.4 V rail to 1.2 V in 60 us at 200 uA
echo "reset_cases: sag from 2.4 to 1.2 V at 200 uA"
alterparam ramp_time=50u
alterparam rail_override=2.4
alterparam sag_start=250u
alterparam load_on=1
reset
* Hold the step to 50 ns. At 200 ns the run at ff, 60 C stopped with a timestep too small
* at VRECT as reset asserted during the sag.
tran 50n 400u 0 50n
meas tran porn_before_sag find v(POR_N) at=249u
if porn_before_sag < 0.6
  echo "error: sag case, reset not released before the sag"
  quit 1
end
meas tran vcore_before_sag find v(VCORE) at=249u
meas tran porn_end find v(POR_N) at=399u
if porn_end < 0.6
  meas tran t_assert when v(POR_N)=0.6 fall=1 td=250u
  meas tran vcore_released_min min v(VCORE) from=250u to=$&t_assert
  meas tran vrect_at_assert find v(VRECT) at=$&t_assert
  let sag_assert_us = (t_assert - 250u) * 1e6
  let sag_vrect_assert_v = vrect_at_assert
else
  * never asserted: the core rail seen by released logic is its lowest over the sag
  meas tran vcore_released_min min v(VCORE) from=250u to=399u
  let sag_assert_us = 150
  let sag_vrect_assert_v = 0
end

* highest core rail over the whole sag run
meas tran vcore_sag_peak max v(VCORE)
let sag_vcore_max_v = vcore_sag_peak
echo "sag_vcore_max_v = $&sag_vcore_max_v"
let sag_vcore_before_v = vcore_before_sag
let sag_vcore_min_v = vcore_released_min
echo "sag_vcore_before_v = $&sag_vcore_before_v"
echo "sag_vcore_min_v = $&sag_vcore_min_v"
echo "sag_assert_us = $&sag_assert_us"
echo "sag_vrect_assert_v = $&sag_vrect_assert_v"

* ---- fall from 3.4 V to 1.5 V and back at 25 mV/us, 200 uA, code 31
echo "reset_cases: rail falling from 3.4 V and back at 25 mV/us"
alterparam ramp_time=10u
alterparam rail_override=3.4
alterparam sag_start=150u
alterparam sag_time=76u
alterparam sag_end=1.5
alterparam low_time=10u
alterparam rise_time=76u
alterparam rise_end=3.4
alterparam trim_high=1
reset
tran 50n 450u 0 50n

* check the release before the fall and after the return
meas tran porn_before_fall find v(POR_N) at=149u
if porn_before_fall < 0.6
  echo "error: falling rail, reset not released before the fall"
  quit 1
end
meas tran porn_end find v(POR_N) at=449u
if porn_end < 0.6
  echo "error: falling rail, reset not released again after the return"
  quit 1
end

* rail path and core rail while POR_N is above 0.6 V, and over the whole run
meas tran vrect_top find v(VRECT) at=149u
meas tran vrect_bottom min v(VRECT) from=150u to=449u
let released = v(POR_N) gt 0.6
let vcore_released_high = vecmax(v(VCORE) * released)
let vcore_released_low = vecmin(v(VCORE) + 10 * (1 - released))
let fall_vrect_top_v = vrect_top
let fall_vrect_bottom_v = vrect_bottom
let fall_vcore_max_v = vcore_released_high
let fall_vcore_min_v = vcore_released_low
let fall_vcore_peak_v = maximum(v(VCORE))
echo "fall_vrect_top_v = $&fall_vrect_top_v"
echo "fall_vrect_bottom_v = $&fall_vrect_bottom_v"
echo "fall_vcore_max_v = $&fall_vcore_max_v"
echo "fall_vcore_min_v = $&fall_vcore_min_v"
echo "fall_vcore_peak_v = $&fall_vcore_peak_v"

* reference coil amplitude from 250 us to the end
let ref_diff = v(REF_LA) - v(REF_LB)
meas tran ref_high max ref_diff from=250u to=450u
meas tran ref_low min ref_diff from=250u to=450u
let coil_ref_v = (ref_high - ref_low) / 2
echo "coil_ref_v = $&coil_ref_v"

* ---- REF_OK 20 us behind the rail, rail ramped to vdd in 200 us
echo "reset_cases: REF_OK 20 us behind the rail"
alterparam rail_override=0
alterparam ramp_time=200u
alterparam sag_start=1
alterparam sag_time=60u
alterparam sag_end=1.2
alterparam low_time=1
alterparam rise_time=1u
alterparam rise_end=1.2
alterparam trim_high=0
alterparam load_on=0
alterparam ref_delay=20u
reset
* Hold the step to 50 ns. At 200 ns the run on the extracted clamp core stopped at tt with a
* timestep too small at VRECT at release.
tran 50n 400u 0 50n
let porn_peak = maximum(v(POR_N))
if porn_peak < 0.6
  echo "error: late REF_OK, POR_N never rises through 0.6 V"
  quit 1
end
meas tran t_release when v(POR_N)=0.6 rise=1
meas tran vcore_at_release find v(VCORE) when v(POR_N)=0.6 rise=1
let after_release = t_release + 1u
meas tran porn_after min v(POR_N) from=$&after_release to=400u
let late_release_us = t_release * 1e6
let late_vcore_release_v = vcore_at_release
let late_porn_min_v = porn_after
echo "late_release_us = $&late_release_us"
echo "late_vcore_release_v = $&late_vcore_release_v"
echo "late_porn_min_v = $&late_porn_min_v"
.endc
.end
