* Cerap input thresholds of TEST and REF_OK

* rail at vdd
vsup vrect 0 dc {vdd}

* inputs through 1 kohm, TEST low and REF_OK high unless swept
vtest test_src 0 dc 0
rtest test_src test 1k
vref_ok ref_ok_src 0 dc {vdd}
rref_ok ref_ok_src ref_ok 1k

xctl test ref_ok en enb run runb vrect 0 ctl

* wiring and the gates each output drives in the macro
xw_en en 0 cparasitic c=89f
xw_enb enb 0 cparasitic c=86f
xw_run run 0 cparasitic c=95f
xw_runb runb 0 cparasitic c=96f

* half the rail, where an output is read as switched
ehalf half 0 vrect 0 0.5

.control
set num_threads=1
save v(run) v(enb) v(half)

* TEST up from 0 V: RUN falls
dc vtest 0 2 1m
meas dc test_threshold_v when v(run)=v(half) fall=1

* REF_OK up from 0 V with TEST low: ENB falls
alter vref_ok dc=0
dc vref_ok 0 2 1m
meas dc ref_ok_threshold_v when v(enb)=v(half) fall=1
.endc
.end
