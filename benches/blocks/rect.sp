* Rectifier block, rail minimum under weak field
* The rail is made by the rectifier, so the corner's supply has no source here (see the row's reason).

* field, floating, 2.8 V peak through 5 ohm a side
bdrive np nn v = 2.8 * sin(2 * pi * 125k * time)
rside_a np la 5
rside_b nn lb 5
rfloat_a la 0 100meg
rfloat_b lb 0 100meg

* rectifier, running
xdut la lb vrect run runb 0 rect
rrun run vrect 10k
rrunb runb 0 10k

* rail capacitor and the 200 uA load of the stages after it
crect vrect 0 10n
iload vrect 0 dc 200u

* start near the settled rail
.ic v(vrect)=2.7

* solve with KLU for speed
.options klu

.save v(vrect)

.control
set num_threads=1

* Run two cycles with the step capped at 20 ns. The rail recharges to the crest every
* half-cycle, so from the second cycle on each minimum is within 1 mV of the next (2.6632, 2.6635
* and 2.6635 V over cycles 2 to 4 at tt, extracted), and a run of the extracted block costs about
* 3 s of CPU a microsecond.
tran 10n 16u 0 20n

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 15.9u
  echo "transient stopped early"
  quit 1
end

* minimum over the second cycle, both half-cycles
let window = time ge 8u
let rail_min = vecmin(v(vrect) + 100 * (1 - window))
let rail_max = vecmax(v(vrect) - 100 * (1 - window))
let ripple = 1000 * (rail_max - rail_min)
echo "rail_min_v = $&rail_min"
echo "ripple_mv = $&ripple"
.endc
.end
