* Cerap model under a power-up envelope
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp
.include $PARAMETERS

* field timing: rise from zero, hold, field off for a dropout, back on
.param ipk=12m rise=5m off_at=6m back_at=7m edge=10u
.param code=0
.param bit0={floor(code / 1) - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}

* field: the coil of the benches, its source scaled by the envelope
venvelope envelope 0 pwl(0 0 {rise} 1 {off_at} 1 {off_at + edge} 0 {back_at} 0 {back_at + edge} 1)
xcoil LA LB coil ipk=0
bfield LB LA i = {ipk} * v(envelope) * sin(2 * pi * 125k * time)
crail VRECT 0 10n

* reference and test pin
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k

* trim: code 0 while the core logic is in reset, the trimmed code once released
btrim0 drive0 0 v = {bit0} * v(POR_N)
btrim1 drive1 0 v = {bit1} * v(POR_N)
btrim2 drive2 0 v = {bit2} * v(POR_N)
btrim3 drive3 0 v = {bit3} * v(POR_N)
btrim4 drive4 0 v = {bit4} * v(POR_N)
rtrim0 drive0 TRIM0 1k
rtrim1 drive1 TRIM1 1k
rtrim2 drive2 TRIM2 1k
rtrim3 drive3 TRIM3 1k
rtrim4 drive4 TRIM4 1k

nmacro LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap_envelope

* core rail: 200 uA load and the tag's 100 pF
rload VCORE 0 6k
ccore VCORE 0 100p
rporn POR_N 0 10meg

* regulator and reset values from the project's benches at tt, runs of 2026-12-24
* regulator: ldo bench, signoff sim ldo --corner tt, vdd=3.4: vcore_dc_max_v 1.195141 V at no
* load and vcore_dc_min_v 1.195094 V at 200 uA with VREF at 1.2 V; iq_ldo_ua 8.149; startup_us
* 9.506 from EN to 1.18 V, which is 4.38 time constants of the set point
.param ldo_gain=0.99595 ldo_out_ohm=0.235 ldo_quiescent_a=8.149e-6 ldo_settle_s=2.17e-6
* dropout: ldo bench, signoff sim ldo --corner tt --at vdd=1.35: vcore_dc_min_v 1.1387 V at
* 200 uA from a rail of 1.348 V behind the bench's 10 ohm
.param ldo_dropout_v=0.21
* reset: divider taps at 0.92 and 0.83 of VREF and a 50 us delay ramp (cells/por.spice); no
* bench prints them alone, and the release time of the full-field case is held against the top
* bench's release_us at tt
.param por_high_ratio=0.92 por_low_ratio=0.83 por_delay_s=50e-6

* clamp, gate, limiter and rectifier values from the model bench at tt, in the .param file above
.model cerap_envelope cerap
+ string_spec_a={string_spec_a} string_threshold_v={string_threshold_v} string_slope={string_slope}
+ string_theta={string_theta} shunt_spec_a={shunt_spec_a} shunt_threshold_v={shunt_threshold_v}
+ shunt_slope={shunt_slope} shunt_dibl={shunt_dibl} shunt_theta={shunt_theta}
+ unit_ohm={unit_ohm} fixed_units={fixed_units} series_ohm={series_ohm}
+ speedup_f={speedup_f} overlap_f={overlap_f} gate_f={gate_f}
+ limiter_gain={limiter_gain} limiter_knee_v={limiter_knee_v} limiter_supply_ratio={limiter_supply_ratio}
+ rect_on_ohm={rect_on_ohm} rect_threshold_v={rect_threshold_v}
+ ground_on_ohm={ground_on_ohm} ground_threshold_v={ground_threshold_v}
+ ldo_gain={ldo_gain} ldo_dropout_v={ldo_dropout_v} ldo_out_ohm={ldo_out_ohm}
+ ldo_quiescent_a={ldo_quiescent_a} ldo_settle_s={ldo_settle_s}
+ por_high_ratio={por_high_ratio} por_low_ratio={por_low_ratio} por_delay_s={por_delay_s}

.control
pre_osdi $OSDI
set num_threads=1
save v(VRECT) v(VCORE) v(POR_N) v(LA) v(LB) v(REF_OK) v(envelope)
tran 50n $STOP 0 50n
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata $RESULT v(VRECT) v(VCORE) v(POR_N) v(REF_OK) v(envelope)
.endc
.end
