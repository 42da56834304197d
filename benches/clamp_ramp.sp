* Cerap clamp core on a slow rail ramp

* Ramp the rail at 10 mV/us to 1.8 V, below the lowest turn-on (ff at 60 C, code 0), then hold it
vrail rail 0 pwl(0 0 180u 1.8 360u 1.8)
xclamp rail gate 0 0 0 0 0 0 clamp_core

.control
set num_threads=1
save i(vrail)
tran 100n 360u 0 100n

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 359u
  echo "error: transient stopped early"
  quit 1
end

* clamp current while the rail rises, against the same rail held still
let iclamp = -i(vrail)
meas tran ramp_peak max iclamp from=0 to=180u
meas tran ramp_charge integ iclamp from=0 to=180u
meas tran held avg iclamp from=320u to=360u
let ramp_peak_ua = ramp_peak * 1e6
let ramp_charge_nc = ramp_charge * 1e9
let held_na = held * 1e9
echo "ramp_peak_ua = $&ramp_peak_ua"
echo "ramp_charge_nc = $&ramp_charge_nc"
echo "held_na = $&held_na"
.endc
.end
