* Cerap quiescent current of the assembled macro
.include $ROOT/benches/common/reference.sp

* forced rail, no field
vrail rail_source 0 pwl(0 0 200u {vdd})
rrail rail_source VRECT 10
crail VRECT 0 10n
rla LA la_return 1meg
rlb LB lb_return 1meg
vla la_return 0 0
vlb lb_return 0 0

* reference through its own meter, test pin low
xreference VRECT vref_source REF_OK reference
vvref vref_source VREF 0
vlow low 0 0
rtest low TEST 1k

* trim code 25, the production trim's code at tt in the whole-macro sign-off
.param code=25
.param bit0={floor(code / 1) - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
vtrim0 drive0 0 {bit0 * vlogic}
vtrim1 drive1 0 {bit1 * vlogic}
vtrim2 drive2 0 {bit2 * vlogic}
vtrim3 drive3 0 {bit3 * vlogic}
vtrim4 drive4 0 {bit4 * vlogic}
rtrim0 drive0 TRIM0 1k
rtrim1 drive1 TRIM1 1k
rtrim2 drive2 TRIM2 1k
rtrim3 drive3 TRIM3 1k
rtrim4 drive4 TRIM4 1k

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail with its capacitor and the reset input of the core logic, no load
ccore VCORE 0 100p
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vrail) i(vvref) i(vla) i(vlb) v(POR_N) v(VCORE)
tran 200n 600u 0 200n

* check the macro is running and released
meas tran porn_end find v(POR_N) at=599u
meas tran vcore_end find v(VCORE) at=599u
if porn_end < 0.6
  echo "error: reset still asserted at the end of the run"
  quit 1
end

* average current of every source over the last 100 us, after release has settled
meas tran iq_avg avg i(vrail) from=500u to=600u
meas tran ivref_avg avg i(vvref) from=500u to=600u
meas tran ila_avg avg i(vla) from=500u to=600u
meas tran ilb_avg avg i(vlb) from=500u to=600u

* count the small sources by magnitude, so a current that leaves by a coil pin never offsets the rail's
let irail_ua = -iq_avg * 1e6
let ivref_ua = abs(ivref_avg) * 1e6
let icoil_ua = (abs(ila_avg) + abs(ilb_avg)) * 1e6
let iq_ua = irail_ua + ivref_ua + icoil_ua
echo "iq_ua = $&iq_ua"
.endc
.end
