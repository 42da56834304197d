* Cerap regulator testbench
.include $ROOT/benches/common/load.sp

* rail at vdd through 10 ohm onto 10 nF
vsup vsrc 0 dc {vdd} ac 0
rsup vsrc vrect 10
crail vrect 0 10n

* reference, 1.2 V through 10 kohm
vvref vref_src 0 dc {vref}
rvref vref_src vref 10k

* TEST low, REF_OK at the rail level, each through 1 kohm
* REF_OK drops at 2 us and rises again at 20 us in the transient, so the start from EN shows.
rtest test 0 1k
vrok rok_src 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.1u 0 20u 0 20.1u {vdd})
rrok rok_src ref_ok 1k

xctl test ref_ok en enb run runb vrect 0 ctl
xbias vrect vref en enb ib_ldo ib_por 0 bias
* IB_POR goes to a separate 1.2 V source, so the rail current is ldo plus bias
vpor ib_por 0 dc 1.2
xldo vrect vref fb vcore ib_ldo en enb 0 ldo

* 100 pF on VCORE
cload vcore 0 100p

* DC and AC load, swept 0 to 200 uA
iload vcore 0 dc 0

* switched loads for the transient, off in DC and AC
* The 6 kohm branch steps 0 to 200 uA and back at 60 and 100 us, the 120 kohm branch
* holds 10 uA from 140 us, and the 6 kohm branch steps again at 180 and 220 us.
xload_full vcore sw_full 0 switched_load r=6k
xload_hold vcore sw_hold 0 switched_load r=120k
vsw_full sw_full_drive 0 dc 0 pwl(0 0 60u 0 61u {vref} 100u {vref} 101u 0 180u 0 181u {vref} 220u {vref} 221u 0)
rsw_full sw_full_drive sw_full 1k
vsw_hold sw_hold_drive 0 dc 0 pwl(0 0 140u 0 141u {vref})
rsw_hold sw_hold_drive sw_hold 1k

* loop break at FB
lbrk vcore fb 1g
cinj fb inj 1
vinj inj 0 dc 0 ac 0

.control
set num_threads=1
option klu=0
set wr_singlescale
set wr_vecnames

* ---- regulation over DC loads, 0 to 200 uA
dc iload 0 200u 10u
meas dc vcore_dc_min_v min v(vcore)
meas dc vcore_dc_max_v max v(vcore)
set dc_min = $&vcore_dc_min_v
set dc_max = $&vcore_dc_max_v

* write the DC sweep for the datasheet
wrdata ldo_dc.txt v(vcore)

* ---- quiescent at zero load
op
let iq_ldo_ua = -i(vsup) * 1e6
print iq_ldo_ua
let ib_por_ua = -i(vpor) * 1e6
print ib_por_ua

* ---- loop gain at 0, 10 and 200 uA
alter vinj acmag=1
alter iload dc = 0
ac dec 20 10 100meg
let tl = -v(vcore) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac ugf0 when tdb=0 fall=last
meas ac phu0 find tph at=ugf0
let pm0 = 180 + phu0
* gain margin: largest loop gain where the phase is past -180 degrees
let lag0 = tph lt -180
let gm0 = -vecmax(tdb * lag0 - 1000 * (1 - lag0))
set gmv0 = $&gm0
print pm0
set pmv0 = $&pm0
set ugv0 = $&ugf0
alter iload dc = 10u
ac dec 20 10 100meg
let tl = -v(vcore) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac ugf1 when tdb=0 fall=last
meas ac phu1 find tph at=ugf1
let pm1 = 180 + phu1
* gain margin: largest loop gain where the phase is past -180 degrees
let lag1 = tph lt -180
let gm1 = -vecmax(tdb * lag1 - 1000 * (1 - lag1))
set gmv1 = $&gm1
print pm1
set pmv1 = $&pm1
set ugv1 = $&ugf1
alter iload dc = 200u
ac dec 20 10 100meg
let tl = -v(vcore) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac ugf2 when tdb=0 fall=last
meas ac phu2 find tph at=ugf2
let pm2 = 180 + phu2
* gain margin: largest loop gain where the phase is past -180 degrees
let lag2 = tph lt -180
let gm2 = -vecmax(tdb * lag2 - 1000 * (1 - lag2))
set gmv2 = $&gm2
print pm2
set pmv2 = $&pm2
set ugv2 = $&ugf2
setplot const
let pm_deg = $pmv0
if $pmv1 < pm_deg
  let pm_deg = $pmv1
end
if $pmv2 < pm_deg
  let pm_deg = $pmv2
end
let gm_db = $gmv0
if $gmv1 < gm_db
  let gm_db = $gmv1
end
if $gmv2 < gm_db
  let gm_db = $gmv2
end
print gm_db
let ugf_hz = $ugv0
if $ugv1 < ugf_hz
  let ugf_hz = $ugv1
end
if $ugv2 < ugf_hz
  let ugf_hz = $ugv2
end
print pm_deg
print ugf_hz

* ---- rail rejection at 200 uA, with the loop closed at FB
* Shrink the AC loop break (1 GH to VCORE, 1 F to the test source) so the rejection and the
* transient below see the loop closed. With the loop open the rejection read 7 dB at 10 kHz.
alter lbrk = 1n
alter cinj = 1f
alter vinj acmag=0
alter vsup acmag=1
alter iload dc = 200u
ac dec 20 10k 10meg
let rej = db(v(vrect) / v(vcore))
meas ac psrr_250k_db find rej at=250k
meas ac psrr_1meg_db find rej at=1meg

* write the rejection for the datasheet
wrdata ldo_rejection.txt rej

alter vsup acmag=0
alter iload dc = 0

* ---- start-up and load steps, with the loop closed at FB
tran 20n 260u
meas tran vcore_off_v find v(vcore) at=19u
meas tran ib_off_a find i(vpor) at=19u
let ib_off_na = -ib_off_a * 1e9
print ib_off_na
meas tran t_en when v(en)=1 rise=1
meas tran t_ok when v(vcore)=1.18 rise=1 td=20u
let startup_us = (t_ok - t_en) * 1e6
print startup_us
meas tran ib_on_a find i(vpor) at=55u
* bias wake-up: IB_POR past 0.35 uA after EN rises
meas tran t_ib when i(vpor)=-0.35u fall=1 td=20u
let bias_start_us = (t_ib - t_en) * 1e6
print bias_start_us
let ib_on_ua = -ib_on_a * 1e6
print ib_on_ua
meas tran vcore_peak_v max v(vcore) from=20u to=59u

* steps from zero load
meas tran vcore_zero_v find v(vcore) at=59u
meas tran vcore_zero_low_v min v(vcore) from=60u to=100u
meas tran vcore_zero_high_v max v(vcore) from=100u to=140u
let dip_zero_mv = (vcore_zero_v - vcore_zero_low_v) * 1000
let overshoot_zero_mv = (vcore_zero_high_v - vcore_zero_v) * 1000
print dip_zero_mv
print overshoot_zero_mv

* steps from 10 uA
meas tran vcore_pre_v find v(vcore) at=179u
meas tran vcore_low_v min v(vcore) from=180u to=220u
meas tran vcore_rel_v max v(vcore) from=220u to=260u
let dip_mv = (vcore_pre_v - vcore_low_v) * 1000
let overshoot_mv = (vcore_rel_v - vcore_pre_v) * 1000
print dip_mv
print overshoot_mv

* regulation: worst of the DC sweep and the steps
meas tran vcore_step_min_v min v(vcore) from=55u to=260u
meas tran vcore_step_max_v max v(vcore) from=55u to=260u
let vcore_min_v = vcore_step_min_v
if $dc_min < vcore_min_v
  let vcore_min_v = $dc_min
end
let vcore_max_v = vcore_step_max_v
if $dc_max > vcore_max_v
  let vcore_max_v = $dc_max
end
print vcore_min_v
print vcore_max_v

* largest voltage across the pass device's gate oxide (gate to source and gate to drain)
let vox = max(abs(v(vrect) - v(xldo.pass_gate)), abs(v(xldo.pass_gate) - v(vcore)))
meas tran pass_vox_max_v max vox

* write the 10 to 200 uA steps for the datasheet
* Resample onto a 50 ns grid in a new plot to keep the file small. The measures above read
* the transient's own points.
set step_plot = $curplot
setplot new
let step_time = 170u + vector(1801) * 50n
setscale step_time
let vcore = interpolate({$step_plot}.v(vcore))
let sw_full = interpolate({$step_plot}.v(sw_full))
wrdata ldo_step.txt vcore sw_full
setplot $step_plot

* ---- disabled by REF_OK low, current from VREF and from the rail at no load
alter vrok dc = 0
op
let vref_load_off_na = -i(vvref) * 1e9
print vref_load_off_na
let iq_off_na = -i(vsup) * 1e9
print iq_off_na
let vcore_dis_v = v(vcore)
print vcore_dis_v
.endc
.end
