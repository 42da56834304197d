* bench field with a gap: full field, cut at cut_time, restored once the rail has sagged
.subckt field_gap LA LB VRECT params: ipk=12m cut_time=200u sag_level=2.25
* The gate opens again once VRECT has sagged to sag_level, and a latch holds it open.
* Both edges take 0.5 us, because a hard step in a behavioural source stalls the time step.
bsagged 0 sagged i = (time > {cut_time} && v(VRECT) < {sag_level}) ? 1e-6 * min(1, max(0, (1.5 - v(sagged)) / 0.05)) : 0
csagged sagged 0 1p
rsagged sagged 0 1g
bgate gate 0 v = max(min(1, max(0, ({cut_time} - time) / 0.5u)), min(1, max(0, (v(sagged) - 0.5) / 0.5)))
* the coil's drive current, gated
bfield LB LA i = {ipk} * sin(2 * pi * 125k * time) * v(gate)
.ends field_gap
