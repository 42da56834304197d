# clamp_core layout: failures met while drawing

The clamp core is drawn by layout/clamp_core.py (`make gds`) and signed off by
`signoff run signoff/clamp_core.toml`. The core was redrawn in 277.2 by 271.8 um for the GATE port,
the 2 pF speed-up capacitor and R3 in 134 quarter-unit pieces placed symmetrically about the middle of
their row. The failures met while drawing the earlier layout of 212 by 324 um are kept below it.

## Redrawn core: extracted netlist

Magic's netlist of the redrawn core matched the schematic in LVS, and layout/macro_netlist.py reduces
it as before. The figures below come from the two steps of `make extracted`, run by hand on commit
fc97aa4 on 2026-12-25 with their output kept apart from build/:
`signoff extract signoff/clamp_core.toml --out build/work/docs13/extract --to build/work/docs13/extracted`
on build/gds/clamp_core.gds, then `layout/macro_netlist.py` on the result. The reduced netlist came
out identical to build/gds/clamp_core.macro.spice, which the whole-macro benches use.

| Netlist | Devices | Wiring capacitors | Capacitance |
|---|---|---|---|
| Magic's, as extracted | 1347: 1205 sg13_hv_nmos (1200 shunt fingers and 5 switches), 3 sg13_hv_pmos, 138 rppd, 1 cap_cmim | 1020 | 7182 fF |
| Reduced by layout/macro_netlist.py | 157: 10 shunt instances of 120 fingers, 5 switches, 3 sg13_hv_pmos, 138 rppd, 1 cap_cmim | 401 | 4098 fF |

The 138 rppd are R3's 134 pieces and the two dummies at each end of the row. layout/macro_netlist.py
dropped 138 rppd body nets that hold only capacitors and kept 4098 of the 7182 fF. The whole-macro
top bench has not been timed on the redrawn core's netlist.

## Earlier layout, 212 by 324 um

Each failure below was shown by the kit's DRC in
`signoff run signoff/clamp_core.toml --only drc,lvs` on 2026-12-24, and LVS matched throughout.

### Via2 of the first string source landed on the shunt's drain vias

The first string pMOS took its source from the top rail bus of the shunt with a Via2 array inside
that bus. The bus already holds a Via2 at each end of every drain strip, and the two arrays overlapped
into cuts of the wrong size (V2.a, V2.b, M3.c1), while the new Metal2 ran 0.2 um beside a drain strip
(M2.e). The rail bus now has a Metal3 tongue above its top edge, and the source comes down on Metal2
only as far as that tongue, clear of the drain strips.

### Metal4 spines wider than 30 um

The rail and ground spines over the shunt were first drawn as two plates of 58 um and 66 um, and the
kit asks for slits in Metal4 wider than 30 um (Slt.c.M4). Each spine is now drawn as strips under 27 um
with 2 um between them, and each strip carries its own Via3 arrays onto the buses below.

### Trim switch drain and source straps too close to the gate strap

The trim switches bring their gates out below the diffusion on Metal2 and their drains and sources up
to the Metal3 tracks, also on Metal2. The source and drain straps started at the diffusion edge, 0.18 um
below the end of the gate strap and 0.015 um beside it, which gave 21 M2.b errors. The straps now
start 0.1 um inside the diffusion, so the two ends are 0.28 um apart.

### Via3 outside the bus ends

The ground spine reaches 8 um past the shunt to cover the string pMOS, and its Via3 arrays were first
cut over the whole strip width, past the ends of the Metal3 buses (1056 V3.c1 errors). The arrays now
stop at the end of the buses.

### Whole-macro top bench too slow on Magic's netlist

Magic extracts the shunt as 1200 single-finger devices, one per gate, and the core as 1205 devices
with 528 wiring capacitors (6081 fF) and 73 rppd body nets that hold only capacitors. With that
netlist in place of the schematic core, the top bench at tt took 6 minutes for the trim alone and
did not finish within its 25 minutes (`signoff sim` with the layout key on clamp_core, 2026-12-24).
The schematic core took 5 min 26 s in the same bench with the same rectifier. The rows of the table
below ran later, with the rectifier's pass devices doubled, and the first two ran side by side.

layout/macro_netlist.py now writes a reduced netlist for the whole-macro benches. It merges the
fingers back into the schematic's ten instances of 120, with the junction areas and perimeters that
Magic found, and drops the body nets, because the rppd model already puts the body capacitance on its
third terminal. It keeps 4115 of the 6081 fF. The top bench at tt on it took 6 min 26 s, and its
figures equal those of the merged netlist with the body nets kept (11 min 5 s) to 0.1 mV and 0.001 %.
You should keep the analog sign-off of the core itself on Magic's own netlist.

| top bench at tt, 2026-12-24 | Time | vcore_err_pct | vrect_peak_v | vdev_max_v | release_us |
|---|---|---|---|---|---|
| Schematic core | 5 min 24 s | 1.846 | 3.5432 | 3.5850 | 180.7 |
| Merged fingers, body nets kept | 11 min 5 s | 1.902 | 3.5479 | 3.5894 | 172.6 |
| Merged fingers, body nets dropped | 6 min 26 s | 1.902 | 3.5480 | 3.5895 | 172.6 |
| Magic's netlist as extracted, earlier rectifier | over 25 min | | | | |

On the core bench the merged fingers read the 5 mA rail 3 to 4 mV lower than the single fingers
(3.3376 against 3.3407 V at tt, 3.3939 against 3.3973 V at ff_hot), because the kit's model treats
a multi-finger instance a little differently from the same fingers drawn one by one.
