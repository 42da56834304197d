# limiter design failures

## Gain of 12 with 8 pF stopped a full-field run

The first draft mirrored the sense 1:1 into a 1 um diode (gain 12) and kept the 8 pF speed-up
capacitor. Its full-field run at ff and 0 C stopped at 161 us with a timestep too small at LA. The
draft that was kept has a mirror of gain 4 into a 2 um diode (gain 24) and 2 pF. It ran 15 perturbed
full-field runs (field current scaled by 1 + k x 1e-4) at tt, ss_cold and ff at 0 C with no stop
(doc/failures/clamp.md).

## Sinks drew the shunt's subthreshold current from a weak field

With the sinks' gate on the diode alone, the sinks multiplied the shunt's subthreshold current by 24
and drew it from the coil: 0.68 uA a side near a 2.2 V rail at ff_hot, and 9.4 uA at a 2.4 to 2.5 V
rail, which lowered the weak-field rail minimum by 17 mV (scratch runs with a coil driven at 2.7 and
3 mA). A 650 kohm rhigh bleed from the sinks' gate to VSS now takes about 1 uA of the mirror's output,
so the sinks stay off until the shunt carries about 25 uA.

## A behavioural source lost its expression in the trim drive

The shared trim drive (benches/common/trim_drive.sp) first wrote each bit as a brace expression at the
start of a behavioural source's expression. ngspice then replaced the whole expression with the bit's
value, so TRIM was driven to 1 V from time zero instead of from 10 us after release. The full-field runs
of the new law at ff and 0 C therefore ran the power-up at the trimmed code, and their rail sat at 3.75 V
before release. The bits are now parameters of the subcircuit, and a run at ff and 0 C reads 3.457 V.

## Stop at the slow, cold crossing with a 3.4 V rail

In `make crossings` (doc/crossings.rst) the reset_cases bench at ss_cold with the rail forced at 3.4 V
through 10 ohm stopped at 15.7 us with a timestep too small at VRECT, at code 0. There the rail lies about
0.6 V above the cold turn-on, the clamp carries tens of milliamps, and the sinks' gate is driven hard while
LA and LB sit at VSS. The same deck with the rail's source resistance scaled by 1 + k x 1e-4 (k = 1 to 3) ran
through 60 us without a stop, so the stop is the step control's, at one operating point, and not a state
that the circuit cannot leave. It stays listed here and in doc/crossings.rst. CI runs the reset cases at each
corner's own rail (2.0 V at ss_cold), where the clamp is off.

## Runs stopped at quiet time points

Three clean-clone CI runs of the limiter stopped runs with a timestep too small, mostly at tt and in tt
mismatch samples: rect, startup, reset_cases, nofield at a 2.0 V rail, iq and por samples, four or five
runs in each CI run of about 120, at moments when nothing in the bench switched (239.175 us into a por
run, for example, with the rail, VCORE, VREF and REF_OK steady). These changes were tried first, and
neither is the cause:

- The bleed was first an rhigh resistor. With it all four tt runs of the first CI run (commit 18767ad)
  stopped, and the iq deck ran through once the bleed was rppd or an ideal resistor. The next CI run
  (commit 1fba06b, bleed in rppd) stopped four other runs, because any change of the deck, even a wire
  load scaled by 1 + 1e-3, moves the stop.
- With the current tolerance abstol at 10 pA (commit 6b14c59) the third CI run stopped five runs. The
  option was taken out again.

With `set ngdebug` ngspice reported VRECT as NaN in every attempt of the stopped iq run of the third CI
run. A current source that carries nothing between -30 and +30 V and 10 S beyond was then put on one
node at a time, which leaves the run bit-identical until an iterate leaves that band. On sense_src, the
node between the sense and the enable switch under it, it let the run through (12.718 uA), and on the
mirror's input, the sinks' gate, the shunt gate or the string it did not. That node had only about
30 fF of junctions, so a Newton iterate on it could run past 30 V within one step, and the PSP model,
which limits no voltage, then returned NaN. The enable switch under the sense is gone: the sense's source
is on VSS, and in test mode a pMOS shorts the mirror's input to VRECT, so the mirror and the sinks are
off and the sense draws 1/100 of the shunt's current from VRECT, which the test-mode error row covers.
The stopped iq deck runs through with that limiter.

That limiter ran the fourth clean-clone CI run (commit 627f8d0) with every row measured but one: two of
the eight tt mismatch samples of the weak-field rect bench stopped, at 58 and 66 us, while the limiter was
turning on in the weak field. With a sentinel on the limiter's nodes the first of them still stopped. Both
decks ran through with the largest step cut from 50 to 20 ns (2.64313 V and 2.61595 V of rail minimum,
within 0.1 mV of perturbed runs at 50 ns, in 71 and 87 s). The stops of the earlier rectifier were found
to start on a full 50 ns step into a comparator's turn-on (doc/failures/rect.md), so the weak-field rect
and startup benches now cap the step at 20 ns. Twelve further tt samples of the rect bench (seeds 11 to 22)
at 50 ns had run through before the change. Over the three CI runs and those twelve, 5 of 39 tt runs of
the rect bench stopped at 50 ns, about one in eight. The clean-clone CI run of 685dcff, with the 20 ns
step, ran every run through. This is a measure against a rare event, not a proof.

## Layout

The limiter is drawn by layout/limiter.py and signed off by `signoff run signoff/limiter.toml`. Each
failure below was reported by `signoff run signoff/limiter.toml --only drc,lvs` on 2026-12-25.

### Gate columns of the sinks had no Metal2 endcap

The Metal2 column from each sink's gate bar ended flush with the bar, 0.035 um past its Via1, and the
kit's DRC reported M2.c1 twice. The column now runs 0.02 um further, which gives 0.055 um.

### Columns of one net landed their Via2 on top of each other

A pMOS gate of the mirror and a drain strip of the sense, both on net sense, came down to the same
track 0.05 um apart, and an output drain of the mirror and the column up to sink A's gate, both on lg,
0.37 um apart. The two Via2s merged into one cut of the wrong size (V2.a), or stood 0.18 um apart
(V2.b), with a Metal2 notch between the columns (M2.b). The columns are now drawn by one routine in
layout/subckt.py that bridges two columns of a net closer than 0.42 um and lands one Via2 for them.

### One Via2 too few split the limiter gate

The first version of that routine left out a Via2 within 0.5 um of another on the same net, while it
bridged columns only up to 0.42 um. The gate column of xgate_diode, 0.47 um from another lg column,
lost its Via2, and LVS found lg in two parts (xgate_diode's gate alone). The routine now skips a Via2
only where it bridges, so both limits are 0.42 um.

## Gain testbench

The first testbench set GATE with a diode-connected copy of the sense fed 5 uA. The sense itself sits
about a source-gate drop under VRECT, while the copy sat at 0.5 to 0.65 V, and at 5 uA in weak
inversion the drain voltage moves the current a lot. The sink current per unit of shunt current came
out 17.7, 24.6 and 36.7 at ss_cold, tt and ff_hot, which says more about the copy than the limiter.
The testbench now ramps GATE through 10 kohm and reads the sinks where a 1/100 copy of the shunt, with
its drain on VRECT as in the clamp, carries 5 uA. The figure is then 9.86, 11.7 and 13.45 on the
schematic.

## Rail over 3.6 V when the full field returns after a gap

The field_return bench cuts the full field at 200 us, restores it once the rail has sagged to 2.25 V
with 200 uA on VCORE, and reads the rail and the coil inputs from the return to the end, at the code
that the production trim chose. It shows the rail over 3.6 V at tt and ff at 0 C, and LA - LB over
3.6 V at ss_cold too (figures in the README's results). In the start-up from zero field TRIM stays at
code 0 until release, so the shunt and the limiter come on at a low rail, and no earlier bench read the
rail after a return.

Cause: during the gap the rail falls below the clamp's turn-on, the shunt gate falls to about 0.15 V
and the limiter gate lg falls to VSS through its bleed, while TRIM stays at the high code. When the
field returns, the rectifier's pulses raise the rail by about 0.5 V each half-cycle (2.14, 2.70, 3.19,
3.62 V on the schematic at ff and 0 C). The shunt gate lags its DC curve, because its 12 mm device is
charged from the string and the 2 pF, so lg stays near VSS until the third pulse and the sinks take
nothing from the coil. The surplus of the first pulses goes into the 10 nF and the shunt alone, and at ff
and 0 C the shunt alone puts the rail at 3.5345 V with 5 mA already (row clamp_rail_5ma_cold).

Attempts, each in a scratch copy of cells/limiter.spice or cells/clamp_core.spice on the schematic
macro. "Return" is the field_return rail at ff and 0 C (3.6551 V as drawn); "main" is the top bench's
vcore_err_pct at ss_cold (1.7688 % as drawn, 3 % allowed); "settle" is limiter_step's
step_settle_mv at ss_cold (2.133 mV as drawn, 10 mV allowed). The extracted main of the drawn macro is
2.78 % at ss_cold.

| Attempt | Return | Cost |
|---|---|---|
| Four times the limiter's gain (96), by a mirror of gain 16 or a smaller diode, the bleed kept or raised two or four times | 3.597 to 3.631 V | none measured; the gate still lags |
| Speed-up capacitor from 2 to 6 pF | not read | the start-up at code 0 stalled: the rising rail coupled the shunt on and held the rail's slew |
| 1 pF more from VRECT to the shunt gate | 3.603 V | main 1.823 % |
| 6, 10 or 20 pF from VRECT to lg | unchanged | the sinks' gate and the diode absorb it; the 10 pF copy stopped one run with a timestep too small |
| A capacitor from the mirror's input to VSS | not read | the input floated above the sagging rail |
| A pMOS driven by a high-pass of the rail into lg, or an nMOS into the mirror's input | unchanged | the rise did not reach their thresholds |
| Sense gate on its own node, 1 Mohm rppd from GATE and 1 pF MIM from VRECT | 3.483 V | main 2.03 %, settle 1.7 mV; with the devices added by hand to the extracted limiter, return 3.5145 V and main 3.17 %, over 3 % |
| As above with 3 Mohm | 3.471 V | main 1.890 %, settle 3.1 mV; extracted by hand, return 3.4934 V and main 3.0036 %, over 3 % |
| Other pairs, 0.5 to 2 pF with 0.5 to 10 Mohm | 3.456 to 3.573 V | main 1.80 to 1.92 %, or settle 11.96 mV (2 pF, 500 kohm) and a limit cycle of 48.6 mV (10 Mohm) |
| Sense gate through 1 Mohm from GATE, pulled to VRECT by a 40 um pMOS whose gate sits on a 20 us low-pass of the rail | 3.5636 V (3.4498 V at tt and 0 C) | the start-up at code 0 slowed: release at ss_cold at 212.9 us instead of 100.78 us, and the limiter_step run stopped early |
| The same with a 10 us low-pass | 3.6018 V (3.6284 V at tt and 0 C) | release at ss_cold at 172.84 us |
| The 10 um pMOS on the 20 us low-pass, through three (or two) diode-connected nMOS so that it acts only above about 3 V, onto the sense gate | 3.6236 V (3.5720 V at tt and 0 C); two diodes 3.6292 V (3.5908 V) | release (101.0 us), main (1.650 %) and settle (2.29 mV) held; the kick held the rail near 3.2 V for about 12 us and drained the tank, and the rail crested again when it ended |
| The 10 or 4 um pMOS on the 20 us low-pass through two diodes straight into lg | 3.6082 V and 3.6399 V (3.6582 V and 3.6927 V at tt and 0 C) | lg reached only 0.18 V by the end of the second pulse, where the detector had just reached its threshold |
| The same detector through two or three diodes onto a separate nMOS (2 or 20 um, 20 or 50 kohm in its source, 1 Mohm or 300 kohm from its gate to VSS) from the mirror's input, 20 or 40 us low-pass | 3.5884 to 3.6168 V (3.5824 to 3.7130 V at tt and 0 C) | release, main and settle held; the kick and the lagging shunt gate handed over in a relaxation that crested near 3.59 V |
| As the last, 20 um and 20 kohm, with 5 or 10 pF on the separate nMOS's gate and 2 Mohm to VSS, so that the kick lets go over 10 or 20 us | 3.5976 V and 3.6194 V (3.6130 V and 3.6523 V at tt and 0 C) | the gate charged late through the diodes, so the kick came after the third pulse; with 10 pF it then drained the tank to LA at 0.2 V and the rail to 2.8 V |

Every path that takes the surplus from the first half-cycles either acts where nothing should change or
hands back too early: a faster linear path from the rail into the sinks passes the rail's ripple to them
and raises main past 3 % once extracted, a detector of the rail's rise without a level also fires in the
start-up at code 0 and delays the release, and with a level it leaves the rail to the lagging shunt gate
when it lets go, so the rail crests again near 3.59 V on the schematic (the extracted limiter added 0.04 V
at ff and 0 C as drawn). None of the attempts holds both the return and the rows that hold now, so the
drawn limiter is unchanged, and the return rows that it misses stand in signoff/pending with their
figures.
