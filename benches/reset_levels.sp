* Cerap reset trip levels, hysteresis, filter and release delay

* rail at vdd through 10 ohm onto 10 nF
vsup vsrc 0 dc {vdd}
rsup vsrc vrect 10
crail vrect 0 10n

* reference through 10 kohm
vvref vref_src 0 dc {vref}
rvref vref_src vref 10k

* bias current made as the bias block makes it, rppd from VREF into an nMOS diode, mirrored 1:1
xrbias vref nbg 0 rppd w=0.5u l=2480u b=0
xnref nbg nbg 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnout ib nbg 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* enabled, each enable through 1 kohm
ven en_src 0 dc {vdd}
ren en_src en 1k
venb enb_src 0 dc 0
renb enb_src enb 1k

* core rail: slow ramps up and down through both trip levels, a release, then a fast drop
vcore_src core_src 0 dc 0 pwl(0 0 20u 0.95 420u 1.2 520u 1.2 920u 0.95 940u 0.95 960u 1.2 1100u 1.2 1100.1u 0.9 1200u 0.9)
rcore core_src vcore 10
ccore vcore 0 100p

xpor vrect vcore vref ib en enb porn 0 por

* half the rail, the decision's threshold for the measures
ehalf half 0 vrect 0 0.5

* reset input of the core logic
xlogic_n logic_reset porn 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlogic_p logic_reset porn vcore vcore sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(porn) v(vcore) v(xpor.good) v(half)
tran 100n 1200u 0 100n

* trip levels from the comparator's decision, half the rail
meas tran rise_time when v(xpor.good)=v(half) rise=1
meas tran trip_rise_v find v(vcore) when v(xpor.good)=v(half) rise=1
meas tran fall_time when v(xpor.good)=v(half) fall=1
meas tran trip_fall_v find v(vcore) when v(xpor.good)=v(half) fall=1
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"

* release delay, decision to POR_N at half of the core rail
meas tran release_time when v(porn)=0.6 rise=1
let release_delay_us = (release_time - rise_time) * 1e6
echo "release_delay_us = $&release_delay_us"

* filter, fast drop to POR_N low
meas tran drop_assert when v(porn)=0.45 fall=last
let filter_us = (drop_assert - 1100.1e-6) * 1e6
echo "filter_us = $&filter_us"
.endc
.end
