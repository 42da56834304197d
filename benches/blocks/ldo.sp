* Cerap regulator block, core rail over the load range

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

* regulator with FB tied to VCORE as in the macro
xldo vrect vref fb vcore ib en enb 0 ldo
rfb vcore fb 1

* 100 pF and the load on VCORE
cload vcore 0 100p
iload vcore 0 dc 0

.control
set num_threads=1
option klu=0

* sweep the load from 0 to 200 uA
dc iload 0 200u 5u
let vcore_min_v = vecmin(v(vcore))
let vcore_max_v = vecmax(v(vcore))
let vcore_err_mv = vecmax(abs(v(vcore) - 1.2)) * 1000
print vcore_min_v vcore_max_v vcore_err_mv
.endc
.end
