* Cerap test mode: core rail and reset, and the tester's settling at 1 uA
.include $ROOT/cells/cerap.spice

* tester: 1 uA forced into the rail, which starts near the reading (.ic) as after a voltage
* preset, and at the end the rail forced at the corner's supply through 10 ohm
vforce force 0 dc {vdd}
rforce force VRECT 1e12
iforce 0 VRECT dc 1u
crail VRECT 0 10n
.ic v(VRECT)=2.87

* coil inputs open, test pin at the rail, reference off
rla LA 0 1g
rlb LB 0 1g
etest TEST 0 VRECT 0 1
vvref VREF 0 0
vref_ok REF_OK 0 0

* trim code 25, the production trim's code at tt, from the 1.2 V domain through 1 kohm
vtrim_high high 0 {vlogic}
rtrim0 high TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 high TRIM3 1k
rtrim4 high TRIM4 1k

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail's own capacitor and the reset input of the core logic
ccore VCORE 0 100p
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(VRECT) v(VCORE) v(POR_N)

* 1 uA forced, with the 10 nF mounted
tran 50u 45m 0 100u
meas tran rail_final find v(VRECT) at=45m
let deviation = abs(v(VRECT) - rail_final)
meas tran settle_10nf when deviation=0.5m cross=last
let settle_10nf_ms = settle_10nf * 1e3
echo "settle_10nf_ms = $&settle_10nf_ms"

* at probe, with only the macro's own capacitance on the rail
alter crail = 1f
tran 50n 500u 0 50n
meas tran rail_final_bare find v(VRECT) at=500u
let deviation_bare = abs(v(VRECT) - rail_final_bare)
meas tran settle_bare when deviation_bare=0.5m cross=last
let settle_bare_us = settle_bare * 1e6
echo "settle_bare_us = $&settle_bare_us"
* core rail and reset with the rail forced at the corner's supply
alter rforce = 10
alter crail = 10n
tran 100n 50u 0 100n
meas tran vcore_test_v find v(VCORE) at=50u
meas tran porn_test_v find v(POR_N) at=50u

.endc
.end
