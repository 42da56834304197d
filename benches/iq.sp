* Cerap quiescent current
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/reference.sp

* forced rail, no field
vrail rail_source 0 pwl(0 0 200u {vdd})
rrail rail_source VRECT 10
crail VRECT 0 10n
rla LA 0 1meg
rlb LB 0 1meg

* reference, test pin low
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k

* trim at the code the production trim chooses at tt (25 = 11001)
vhigh high 0 {vlogic}
rtrim0 high TRIM0 1k
rtrim1 low TRIM1 1k
rtrim2 low TRIM2 1k
rtrim3 high TRIM3 1k
rtrim4 high TRIM4 1k

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail with its capacitor and the reset input of the core logic, no load
ccore VCORE 0 100p
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vrail) v(POR_N) v(VCORE)
tran 200n 600u 0 200n

* check the macro is running and released
meas tran porn_end find v(POR_N) at=599u
meas tran vcore_end find v(VCORE) at=599u
if porn_end < 0.6
  echo "error: reset still asserted at the end of the run"
  quit 1
end

* average rail current over the last 100 us, after release has settled
meas tran iq_avg avg i(vrail) from=500u to=600u
meas tran iq_early avg i(vrail) from=450u to=500u
let iq_ua = -iq_avg * 1e6
let iq_drift_na = (iq_early - iq_avg) * 1e9
echo "iq_ua = $&iq_ua"
echo "iq_drift_na = $&iq_drift_na"
echo "vcore_v = $&vcore_end"
.endc
.end
