* Cerap limiter gain, sink current per unit of shunt current

* rail
vrail rail_source 0 {vdd}
rrail rail_source VRECT 10
crail VRECT 0 10n

* RUN and RUNB from the control block, the limiter enabled at 1 us
vrun run_source 0 pwl(0 0 1u 0 1.02u {vdd})
rrun run_source RUN 1k
vrunb runb_source 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
rrunb runb_source RUNB 1k

* shunt gate ramped slowly through 10 kohm
vgate gate_source 0 pwl(0 0 5u 0 10u 0.3 110u 0.8)
rgate gate_source GATE 10k
xw_gate GATE 0 cparasitic c=15f

* 1/100 of the clamp's shunt, drain on the rail as in the clamp
* Its current marks the moment on the ramp where the whole shunt would carry 0.5 mA.
vshunt VRECT shunt_drain 0
xshunt_part shunt_drain GATE 0 0 sg13_hv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u

* coil inputs, LA held at 1 V and LB at VSS through 10 ohm
vla la_source 0 1
rla la_source LA 10
vlb lb_source 0 0
rlb lb_source LB 10
xw_la LA 0 cparasitic c=0.15p
xw_lb LB 0 cparasitic c=0.15p

xdut LA LB VRECT GATE RUN RUNB 0 limiter

.control
set num_threads=1
save i(vla) i(vshunt) v(GATE)
tran 20n 110u 0 100n

* sink current where the shunt would carry 0.5 mA
meas tran shunt_at when i(vshunt)=5u rise=1
meas tran gate_v find v(GATE) at=shunt_at
meas tran sink_a find i(vla) at=shunt_at
let sink_ma = -sink_a * 1e3
let sink_gain = sink_ma / 0.5
echo "limiter: shunt at 0.5 mA with GATE at $&gate_v V, sink on LA $&sink_ma mA"
print sink_gain
.endc
.end
