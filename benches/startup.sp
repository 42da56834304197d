* Cerap start-up from zero field
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/weak_field.sp
.include $ROOT/benches/common/load.sp

* Solve with KLU for speed.
.options klu

* weak field from zero, rail on the external capacitor
xfield LA LB weak_field vpk=2.8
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
save v(POR_N) v(VCORE) v(SW) v(VRECT) v(step_timer)
* Cap the step at 20 ns, as in the rect bench, so a comparator's turn-on is not entered on a full step.
* Stop 45 us after the load step. The run reaches 650 us, 100 us after a release at the 500 us limit,
* only when the release comes that late.
stop when v(step_timer) > 1.45
tran 100n 650u 0 20n
let end_time = time[length(time) - 1]
let grid_points = floor(end_time / 0.5u)
set grid = "$&grid_points"

* write the start-up for the datasheet on a 0.5 us grid
set wr_singlescale
set wr_vecnames
set startup_plot = $curplot
setplot new
let startup_time = vector($grid) * 0.5u
setscale startup_time
let vrect = interpolate({$startup_plot}.v(vrect))
let vcore = interpolate({$startup_plot}.v(vcore))
let por_n = interpolate({$startup_plot}.v(por_n))
wrdata startup.txt vrect vcore por_n
setplot $startup_plot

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

* rail at release, for the datasheet
meas tran vrect_release find v(VRECT) when v(POR_N)=0.6 rise=1
echo "vrect_release_v = $&vrect_release"
.endc
.end
