* Cerap under full field with the reference late
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp

* Solve with KLU for speed.
.options klu

* full field from zero while REF_OK stays low, so the regulator and reset stay off
xcoil LA LB coil ipk=12m
xcoil_ref LA_ref LB_ref coil_ref
crail VRECT 0 10n
xreference VRECT VREF REF_OK reference hold=1

* test pin low, trim 00000
vlow low 0 0
rtest low TEST 1k
rtrim0 low TRIM0 1k
rtrim1 low TRIM1 1k
rtrim2 low TRIM2 1k
rtrim3 low TRIM3 1k
rtrim4 low TRIM4 1k

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail as in use
ccore VCORE 0 100p
xload VCORE SW 0 core_load
vsw sw_drive 0 pulse(0 {vlogic} 0 1u 1u 1 2)
rsw sw_drive SW 1k

.control
set num_threads=1
save v(VRECT) v(LA) v(LB) v(POR_N) v(LA_ref) v(LB_ref)
tran 50n 300u 0 50n

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 299u
  echo "error: transient stopped early"
  quit 1
end

* largest voltages on the rectifier's devices and the rail
let vrect_peak_v = maximum(v(VRECT))
let vdiff_max_v = maximum(abs(v(LA) - v(LB)))
let vin_over_rail_v = maximum(max(v(LA), v(LB)) - v(VRECT))
let vdev_max_v = max(vrect_peak_v, max(vdiff_max_v, max(maximum(v(LA)), maximum(v(LB)))))
let porn_max_v = maximum(v(POR_N))

* swing of the unloaded coil copy, half its peak-to-peak
let coil_ref_diff = v(LA_ref) - v(LB_ref)
let coil_ref_late = time ge 250u
let coil_ref_high = vecmax(coil_ref_diff - 100 * (1 - coil_ref_late))
let coil_ref_low = vecmin(coil_ref_diff + 100 * (1 - coil_ref_late))
let coil_ref_v = (coil_ref_high - coil_ref_low) / 2

echo "vrect_peak_v = $&vrect_peak_v"
echo "vdiff_max_v = $&vdiff_max_v"
echo "vin_over_rail_v = $&vin_over_rail_v"
echo "vdev_max_v = $&vdev_max_v"
echo "porn_max_v = $&porn_max_v"
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
