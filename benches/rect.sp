* Cerap rectifier under weak field
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/weak_field.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp

* Solve with KLU for speed.
.options klu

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

* Stop at 340 us. The rail minimum still climbs slowly there, because at code 0 the clamp
* conducts at the weak-field rail and its gate settles over 69 us, so the window reads low.
* Cap the step at 20 ns. With 50 ns, about one tt run in ten stepped into a comparator's turn-on
* on a full step and stopped with a timestep too small (doc/failures/limiter.md).
tran 10n 340u 0 20n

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
