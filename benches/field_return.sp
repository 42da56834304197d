* Cerap rail when the full field returns after a gap
.include $ROOT/cells/cerap.spice
.include $ROOT/benches/common/coil.sp
.include $ROOT/benches/common/reference.sp
.include $ROOT/benches/common/load.sp
.include $ROOT/benches/common/trim_drive.sp
.include $ROOT/benches/common/field_gap.sp
.options klu

* benches/top.py sets the code that the production trim chose
.param code=0
.param cut_time=200u sag_level=2.25

* coil with the full field, cut at cut_time and restored once the rail has sagged to sag_level
xcoil LA LB coil ipk=0
xfield LA LB VRECT field_gap cut_time={cut_time} sag_level={sag_level}
crail VRECT 0 10n

* unloaded full-field copy
xcoil_ref REF_LA REF_LB coil_ref

* reference and test pin
xreference VRECT VREF REF_OK reference
vlow low 0 0
rtest low TEST 1k

* trim: 00000 until the core logic loads the code, 10 us after release
xtrim POR_N VCORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_after_release code={code}

xcerap LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap

* core rail: 200 uA from the start, and the reset input of the core logic
ccore VCORE 0 100p
xload VCORE SW 0 core_load
vsw sw_drive 0 pulse(0 {vlogic} 0 1u 1u 1 2)
rsw sw_drive SW 1k
xlogic_n logic_reset POR_N 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset POR_N VCORE VCORE sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(VRECT) v(LA) v(LB) v(POR_N) v(xfield.gate) v(REF_LA) v(REF_LB)
echo "field_return: full field, cut at 200 us, restored once the rail sags to 2.25 V"
tran 50n 300u 0 50n

* check the run reached its end, released before the cut and restored the field
let tend = time[length(time) - 1]
if tend < 299u
  echo "error: transient stopped early"
  quit 1
end
meas tran porn_at_cut find v(POR_N) at=199u
if porn_at_cut < 0.6
  echo "error: reset not released before the cut"
  quit 1
end
let gate_end = v(xfield.gate)[length(time) - 1]
if gate_end < 0.99
  echo "error: the rail never sagged to 2.25 V, so the field was not restored"
  quit 1
end
meas tran restore_time when v(xfield.gate)=0.5 rise=1
if restore_time > 280u
  echo "error: the field returned less than 20 us before the end"
  quit 1
end

* rail and coil inputs from the return to the end
echo "field_return: reading the rail and the coil inputs after the return"
meas tran return_rail_max max v(VRECT) from=$&restore_time to=300u
meas tran return_la_max max v(LA) from=$&restore_time to=300u
meas tran return_lb_max max v(LB) from=$&restore_time to=300u
let diff = v(LA) - v(LB)
meas tran return_diff_max max diff from=$&restore_time to=300u
meas tran return_diff_min min diff from=$&restore_time to=300u

* reference coil amplitude from 250 us to the end
let ref_diff = v(REF_LA) - v(REF_LB)
meas tran ref_high max ref_diff from=250u to=300u
meas tran ref_low min ref_diff from=250u to=300u

let restore_us = restore_time * 1e6
let return_rail_peak_v = return_rail_max
let return_dev_max_v = max(max(return_la_max, return_lb_max), max(return_diff_max, -return_diff_min))
let coil_ref_v = (ref_high - ref_low) / 2
echo "field_return: field restored at $&restore_us us"
echo "return_rail_peak_v = $&return_rail_peak_v"
echo "return_dev_max_v = $&return_dev_max_v"
echo "coil_ref_v = $&coil_ref_v"
.endc
.end
