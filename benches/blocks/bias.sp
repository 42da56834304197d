* Cerap bias currents into the regulator and reset inputs

* rail
vrail rail_source 0 {vdd}
rrail rail_source VRECT 10
crail VRECT 0 10n

* reference through the reference's own 10 kohm and its wire
vref ref_source 0 {vref}
rref ref_source VREF 10k
xw_vref VREF 0 cparasitic c=60f

* enables from the control block, rising at 1 us with 20 ns edges
ven en_source 0 pwl(0 0 1u 0 1.02u {vdd})
ren en_source EN 1k
venb enb_source 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
renb enb_source ENB 1k

xdut VRECT VREF EN ENB IB_LDO IB_POR 0 bias
xw_ib_ldo IB_LDO 0 cparasitic c=25f
xw_ib_por IB_POR 0 cparasitic c=25f

* regulator input, its diode and the copy on the same gate
vmeas_ldo ldo_in IB_LDO 0
xldo_in ldo_in ldo_in VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldo_copy ldo_copy ldo_in VRECT VRECT sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldo_unit ldo_copy ldo_copy 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset input, its diode and the feeds on the same gate
vmeas_por por_in IB_POR 0
xpor_in por_in por_in VRECT VRECT sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpor_feed por_feed por_in VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpor_unit por_feed por_feed 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vmeas_ldo) i(vmeas_por) v(VREF)
tran 10n 20u 0 20n

* currents once settled, 19 us after the enable
meas tran ib_ldo avg i(vmeas_ldo) from=18u to=20u
meas tran ib_por avg i(vmeas_por) from=18u to=20u
let ib_ldo_ua = ib_ldo * 1e6
let ib_por_ua = ib_por * 1e6
echo "bias: IB_LDO $&ib_ldo_ua uA, IB_POR $&ib_por_ua uA with the rail at {vdd} V"
print ib_ldo_ua ib_por_ua
.endc
.end
