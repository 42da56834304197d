* Cerap limiter loop under field steps
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp
.include $ROOT/benches/common/trim_drive.sp
.options klu

* benches/top.py sets the code that the production trim chose
.param code=0
.param down_at=200u up_at=260u low_level=0.5

* field steps
* The field falls to half at 200 us and returns at 260 us. Both edges take 0.5 us, because a hard
* step in a behavioural source stalls the time step.
bgate gate 0 v = 1 - (1 - {low_level}) * min(1, max(0, (time - {down_at}) / 0.5u)) * min(1, max(0, ({up_at} + 0.5u - time) / 0.5u))
xcoil LA LB coil ipk=0
bfield LB LA i = 12m * sin(2 * pi * 125k * time) * v(gate)
crail VRECT 0 10n

* unloaded full-field copy
xcoil_ref REF_LA REF_LB coil_ref

* reference and test pin
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k

* trim: 00000 until the core logic loads the code, 10 us after release
xtrim POR_N VCORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_after_release code={code}

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail: 200 uA from the start
ccore VCORE 0 100p
xload VCORE SW 0 core_load
vsw sw_drive 0 pulse(0 {vlogic} 0 1u 1u 1 2)
rsw sw_drive SW 1k

.control
set num_threads=1
save v(VRECT) v(LA) v(LB) v(POR_N) v(REF_LA) v(REF_LB)
echo "limiter_step: full field, half field from 200 to 260 us, full again to 360 us"
tran 50n 360u 0 50n

* check the run reached its end and released before the first step
let tend = time[length(time) - 1]
if tend < 359u
  echo "error: transient stopped early"
  quit 1
end
meas tran porn_at_step find v(POR_N) at=199u
if porn_at_step < 0.6
  echo "error: reset not released before the first step"
  quit 1
end

* crest of the rail in each half-cycle after the field returns
echo "limiter_step: reading the rail's crests"
let crest_start = 260u
let crest_step = 4u
let crests = vector(25)
let index = 0
while index < 25
  let from = crest_start + index * crest_step
  let to = from + crest_step
  meas tran crest max v(VRECT) from=$&from to=$&to
  let crests[index] = crest
  let index = index + 1
end

* highest crest after the return, and the crests' spread over the last 40 us
let step_rail_peak_v = vecmax(crests)
let late_high = crests[15]
let late_low = crests[15]
let index = 16
while index < 25
  let late_high = max(late_high, crests[index])
  let late_low = min(late_low, crests[index])
  let index = index + 1
end
let step_settle_mv = (late_high - late_low) * 1000
let diff = v(LA) - v(LB)
meas tran step_diff_max max diff from=200u to=360u
meas tran step_diff_min min diff from=200u to=360u
let step_dev_max_v = max(max(step_diff_max, -step_diff_min), step_rail_peak_v)

* reference coil amplitude from 250 us to the end
let ref_diff = v(REF_LA) - v(REF_LB)
meas tran ref_high max ref_diff from=250u to=360u
meas tran ref_low min ref_diff from=250u to=360u
let coil_ref_v = (ref_high - ref_low) / 2

echo "step_rail_peak_v = $&step_rail_peak_v"
echo "step_settle_mv = $&step_settle_mv"
echo "step_dev_max_v = $&step_dev_max_v"
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
