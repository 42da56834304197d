* Cerap under full field
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp
.include $ROOT/benches/common/trim_drive.sp

* Solve with KLU for speed.
.options klu

.param code=0

* full field from zero: 12 V open circuit on the coil
xcoil LA LB coil ipk=12m
xcoil_ref LA_ref LB_ref coil_ref
crail VRECT 0 10n

* reference and test pin
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k

* trim: 00000 until the core logic loads the code, 10 us after release
xtrim POR_N VCORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_after_release code={code}

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail: 200 uA from the start, and the reset input of the core logic
ccore VCORE 0 100p
xload VCORE SW 0 core_load
vsw sw_drive 0 pulse(0 {vlogic} 0 1u 1u 1 2)
rsw sw_drive SW 1k
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(VRECT) v(VCORE) v(POR_N) v(LA) v(LB) v(TRIM4) v(TRIM0) v(LA_ref) v(LB_ref)
tran 50n 320u 0 50n

* check the run reached its end and the reset released
let tend = time[length(time) - 1]
if tend < 319u
  echo "error: transient stopped early"
  quit 1
end
let porn_peak = maximum(v(POR_N))
if porn_peak < 0.6
  echo "error: POR_N never rises through 0.6 V"
  quit 1
end
meas tran release_time when v(POR_N)=0.6 rise=1
let release_us = release_time * 1e6

* core rail error from 100 us after release to the end, ripple included
let settle = release_time + 100u
meas tran vcore_low min v(VCORE) from=$&settle to=320u
meas tran vcore_high max v(VCORE) from=$&settle to=320u
let err_low = abs(vcore_low - 1.2)
let err_high = abs(vcore_high - 1.2)
let vcore_err_pct = 100 * max(err_low, err_high) / 1.2

* rail peak and largest device voltages over the whole run
let vrect_peak_v = maximum(v(VRECT))
let vla_max_v = maximum(v(LA))
let vlb_max_v = maximum(v(LB))
let vdiff_max_v = maximum(abs(v(LA) - v(LB)))
let vin_over_rail_v = maximum(max(v(LA), v(LB)) - v(VRECT))
let vdev_max_v = max(max(vrect_peak_v, vdiff_max_v), max(vla_max_v, vlb_max_v))
meas tran vrect_late_max max v(VRECT) from=$&settle to=320u
meas tran vrect_late_min min v(VRECT) from=$&settle to=320u

* reset output: lowest over the run, highest while still asserted
let porn_low_v = minimum(v(POR_N))
let held_end = release_time - 0.5u
meas tran porn_held_max max v(POR_N) from=0 to=$&held_end

* swing of the unloaded coil copy, half its peak-to-peak
let coil_ref_diff = v(LA_ref) - v(LB_ref)
let coil_ref_late = time ge 250u
let coil_ref_high = vecmax(coil_ref_diff - 100 * (1 - coil_ref_late))
let coil_ref_low = vecmin(coil_ref_diff + 100 * (1 - coil_ref_late))
let coil_ref_v = (coil_ref_high - coil_ref_low) / 2

echo "release_us = $&release_us"
echo "vcore_err_pct = $&vcore_err_pct"
echo "vcore_min_v = $&vcore_low"
echo "vcore_max_v = $&vcore_high"
echo "vrect_peak_v = $&vrect_peak_v"
echo "vrect_late_max_v = $&vrect_late_max"
echo "vrect_late_min_v = $&vrect_late_min"
echo "vdiff_max_v = $&vdiff_max_v"
echo "vin_over_rail_v = $&vin_over_rail_v"
echo "vdev_max_v = $&vdev_max_v"
echo "porn_low_v = $&porn_low_v"
echo "porn_held_max_v = $&porn_held_max"
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
