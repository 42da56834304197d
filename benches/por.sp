* Cerap reset with the rail forced
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp
.include $ROOT/benches/common/coil.sp

* Solve with KLU for speed.
.options klu

* forced rail
vrail rail_source 0 pwl(0 0 200u {vdd})
rrail rail_source VRECT 10
crail VRECT 0 10n

* reference, test pin and trim code 0
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k
rtrim0 low TRIM0 1k
rtrim1 low TRIM1 1k
rtrim2 low TRIM2 1k
rtrim3 low TRIM3 1k
rtrim4 low TRIM4 1k

* coil with no field
* Tie LA to LB through the coil, as on the tag. With each input held by 1 Mohm alone, the
* rectifier's cross-coupled pair latched LA to the rail while the rail ramped.
xcoil LA LB coil ipk=0
rla LA 0 1meg
rlb LB 0 1meg

* full-field coil copy on its own nodes
xcoil_ref LA_ref LB_ref coil_ref

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail load and the reset input of the core logic
ccore VCORE 0 100p
xload VCORE SW 0 core_load
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load step about 100 us after release
* The timer integrates while POR_N is high and holds otherwise, so the step
* follows the release wherever it falls. SW rises in 1 us at the core level.
btimer 0 step_timer i = (v(POR_N) > 0.6) ? 1e-6 * min(1, max(0, (1.5 - v(step_timer)) / 0.05)) : 0
ctimer step_timer 0 100p
rtimer step_timer 0 1g
bstep sw_drive 0 v = v(VCORE) * min(1, max(0, (v(step_timer) - 1.0) / 0.01))
rstep sw_drive SW 1k

.control
set num_threads=1
save v(POR_N) v(VCORE) v(SW) v(LA_ref) v(LB_ref)
* Hold the step to 50 ns. At 200 ns two mismatch runs on the extracted clamp core stopped at
* release with a timestep too small at VRECT.
tran 50n 650u 0 50n

* check the release happened
let porn_peak = maximum(v(POR_N))
if porn_peak < 0.6
  echo "error: POR_N never rises through 0.6 V (peak $&porn_peak V)"
  quit 1
end
meas tran release_time when v(POR_N)=0.6 rise=1
meas tran vcore_release find v(VCORE) when v(POR_N)=0.6 rise=1
let release_us = release_time * 1e6
let vcore_release_v = vcore_release
echo "release_us = $&release_us"
echo "vcore_release_v = $&vcore_release_v"

* check the load step happened
let sw_peak = maximum(v(SW))
if sw_peak < 0.6
  echo "error: the load step never came after the release"
  quit 1
end
meas tran step_time when v(SW)=0.6 rise=1
if step_time < release_time
  echo "error: load step before the release"
  quit 1
end

* lowest POR_N after release, VCORE dip at the step
let after_release = release_time + 1u
let before_step = step_time - 2u
let end_time = 650u
meas tran porn_min min v(POR_N) from=$&after_release to=$&end_time
meas tran vcore_before find v(VCORE) at=$&before_step
meas tran vcore_low min v(VCORE) from=$&step_time to=$&end_time
let porn_min_v = porn_min
let dip_mv = (vcore_before - vcore_low) * 1e3

echo "porn_min_v = $&porn_min_v"
echo "dip_mv = $&dip_mv"

* lowest POR_N over the run, highest POR_N before release
let before_release = release_time - 1u
meas tran porn_low min v(POR_N) from=0 to=$&end_time
meas tran porn_pre_max max v(POR_N) from=0 to=$&before_release
let porn_low_v = porn_low
let porn_pre_max_v = porn_pre_max
echo "porn_low_v = $&porn_low_v"
echo "porn_pre_max_v = $&porn_pre_max_v"

* swing of the full-field coil copy, half its peak-to-peak
let coil_ref_diff = v(LA_ref) - v(LB_ref)
let coil_ref_late = time ge 250u
let coil_ref_high = vecmax(coil_ref_diff - 100 * (1 - coil_ref_late))
let coil_ref_low = vecmin(coil_ref_diff + 100 * (1 - coil_ref_late))
let coil_ref_v = (coil_ref_high - coil_ref_low) / 2
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
