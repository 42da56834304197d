* Cerap rectifier under weak field
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/weak_field.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp

* Integrate with first-order Gear. At second order the nominal run at tt and mismatch
* samples at tt and ss_cold stopped with a timestep too small at the field source.
* Solve with KLU: every figure of this bench within 0.05 mV of Sparse 1.3, in less time
* (doc/ci_time.rst).
.options maxord=1 klu

* field and reference
xfield la lb weak_field vpk=2.8
xref vrect vref ref_ok reference

* macro in use: TEST low, trim code 0
xcerap la lb vrect vcore vref ref_ok por_n trim0 trim1 trim2 trim3 trim4 test 0 cerap
rtest test 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* rail capacitor
crect vrect 0 10n

* core load, 200 uA from the start
ccore vcore 0 100p
xload vcore sw 0 core_load
vsw sw_drive 0 pulse(0 {vlogic} 0 1u 1u 1 2)
rsw sw_drive sw 1k

.save v(vrect) v(vcore)

.control
set num_threads=1

* Run 340 us. At code 0 the clamp conducts at the weak-field rail, and its gate follows R3 and
* the speed-up capacitor (69 us), so the rail minimum still climbs slowly. At ff_hot, over 40 us
* windows from 300, 340, 400 and 440 us it read 2.2795, 2.3025, 2.3156 and 2.3188 V (runs of this
* deck to 440 and 500 us, 2026-12-24), about 2.322 V when extrapolated. The window from 300 us
* reads about 40 mV below the settled rail there, on the safe side of a minimum, and saves a
* quarter of the run against 440 us.
tran 10n 340u 0 50n

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 339u
  echo "transient stopped early"
  quit 1
end

* minimum and maximum over the last five cycles (300 to 340 us)
let window = time ge 300u
let count = mean(window) * length(window)
if count < 100
  echo "too few points in the window"
  quit 1
end
let vrect_min = vecmin(v(vrect) + 100 * (1 - window))
let vrect_max = vecmax(v(vrect) - 100 * (1 - window))
let vcore_min = vecmin(v(vcore) + 100 * (1 - window))
let vcore_max = vecmax(v(vcore) - 100 * (1 - window))
let ripple = 1000 * (vrect_max - vrect_min)

* reject a rail that never rose
if vrect_max < 0.5
  echo "rail did not rise"
  quit 1
end

echo "vrect_min_v = $&vrect_min"
echo "vrect_ripple_mv = $&ripple"
echo "vcore_min_v = $&vcore_min"
echo "vcore_max_v = $&vcore_max"
.endc
.end
