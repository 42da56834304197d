* Cerap transistors under a power-up envelope
.include $HEADER
.include $CELLS
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp

* Solve with KLU for speed.
.options klu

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

* unloaded copy of the coil under the same envelope
* Tie each end to ground through 1 Gohm only to give the floating tank a DC path.
xcoil_ref LA_ref LB_ref coil ipk=0
bfield_ref LB_ref LA_ref i = {ipk} * v(envelope) * sin(2 * pi * 125k * time)
rtie_a LA_ref 0 1g
rtie_b LB_ref 0 1g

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

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail: 200 uA load and the tag's 100 pF
rload VCORE 0 6k
ccore VCORE 0 100p
rporn POR_N 0 10meg

.control
set num_threads=1
save v(VRECT) v(VCORE) v(POR_N) v(REF_OK) v(envelope) v(LA_ref) v(LB_ref)
tran 50n $STOP 0 50n
rusage totaltime
let coil_ref = v(LA_ref) - v(LB_ref)
set wr_singlescale
set wr_vecnames
wrdata $RESULT v(VRECT) v(VCORE) v(POR_N) v(REF_OK) v(envelope)
wrdata $COIL coil_ref
.endc
.end
