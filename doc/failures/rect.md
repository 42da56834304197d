# Rectifier design failures

## Comparator held the pass device on in reverse

The first cut put the comparator's input pMOS (source on LA) in the pass device's switched well. In the weak-field scratch run at tt (rect plus 12 kohm and 10 nF on VRECT, 600 us) the rail swung from 2.03 to 2.75 V, and side A returned 34 nC to the coil for every 37 nC it delivered over five cycles. While the pass device conducts, LA and VRECT differ by less than a threshold, so neither well switch is on and the well floats. The pass gate's fall coupled the well about 0.35 V below LA, which forward-biased the input device's body and gave the comparator an offset of about -120 mV, so the pass device turned off only after its current had reversed.

The input pMOS now sits in its own well tied to LA, so its body never leaves its source. The same run then gave 82 mV of ripple, a minimum of 2.65 V and 4 pC of reverse charge against 5.3 nC forward.

## Ground switch oxide at 3.61 V in full field

With a 400 um ground nMOS and an 800 um pass pMOS, the full-field scratch run at tt (coil at 12 mA, a behavioural clamp holding the rail near 3.3 V) peaked at 21 mA, and the conducting ground nMOS saw LA - LB of 3.61 V between gate and drain. That is the whole differential input, that is the rail plus the drops of both switches. Widening the ground nMOS to 600 um and the pass pMOS to 1200 um brought it to 3.55 V at a 23 mA peak.

## Pass device chattered during conduction

With a fixed comparator offset of about +38 mV, the pass device's on-state drop (about 23 mV at 4.5 mA) fell below the threshold as soon as it turned on. The weak-field scratch run at tt showed the pass gate slamming between VSS and VRECT at about 25 MHz through every conduction interval, with 27k time points in 150 us. A switched 0.2 uA sink (xkeep, xsink3) now adds to the output sink while the pass device is on, so the comparator turns on at +38 mV and off at +11 mV. Each half-cycle then has one clean turn-on and one turn-off, the same run needs 7k points, and the weak-field minimum rose from 2.65 to 2.69 V.

## Timestep too small in whole-macro and full-field runs

After the hysteresis was added, `signoff sim signoff/cerap.toml rect` stopped with a timestep too small at ss_cold (133 us) and ff_hot (50 us), each time just as a comparator turned its pass device on. The gate buffer then swung the 3 pF pass gate in about 2 ns, and was reduced to 10 um / 4 um for an edge of about 10 ns, which cleared both corners. The full-field scratch run at tt then failed in the same way, and passed or failed with the maximum step alone, which pointed at an ill-conditioned node. The switched well has only MOS capacitance while both of its switches are off, so a 0.6 pF MIM capacitor from each well to VSS was added. Every scratch run and the rect bench at all three corners have run since.

## Device voltage of 3.65 V under full field

In the first cut the top bench at tt peaked at 3.530 V on the rail and 3.650 V between LA and LB, which is the gate-to-drain voltage of the conducting ground switch. The extra 0.12 V was the drop of the 1.2 mm pass device and the 600 um ground switch at the full-field pulse of about 23 mA. The pass device is now three instances of 1200 um per side and the ground switch two instances of 1200 um. In scratch runs of the rectifier and the clamp core on the coil (tt, code 25, 260 us) LA - LB fell from 3.598 V (2.4 mm and 1.2 mm) to 3.586 V (2.4 mm and 2.4 mm) and 3.578 V (3.6 mm and 2.4 mm). The top bench at tt then gave 3.585 V against a rail peak of 3.543 V (`signoff sim signoff/cerap.toml top --corner tt`, schematic).

The pass gate is now 9 pF, so each side's buffer draws about 3 uA more from the rail in weak field. The rail minimum of the rect bench stayed at 2.694 V at ss_cold and 2.322 V at ff_hot, against 2.692 V and 2.326 V before.

## Coil inputs left floating with no field

With the rail forced and no field, the input device of each comparator draws its bias out of LA or LB. In the nofield bench with the first-cut rectifier (scratch copy, rail forced at 2.0 and 3.4 V) LA and LB settled 0.12 to 0.30 V above VSS with the coil connected (0.34 V at ss_cold and 3.4 V). No state below VSS appeared at the three corners in this bench, but the por bench of the first cut (each input on 1 Mohm) stalled at release with LA and LB a junction drop below VSS.

An nMOS from each input to VSS on the comparator bias (xfloor_a, xfloor_b, one bias unit) now holds LA and LB at VSS. It sources the sense current whenever an input dips below VSS and takes about 0.9 uA from the coil in use. The nofield bench now reads 0.006 to 1.5 mV at every corner and at both rails (`signoff sim signoff/cerap.toml nofield --at vdd=2.0,3.4`). While the rail ramps through 0.3 to 0.6 V and nothing is biased yet, LA and LB still rise to 0.25 to 0.45 V, which forward-biases no junction.

## Weak-field runs stopped at second order

With the wider pass devices the rect bench stopped with a timestep too small at the field source in several runs: sample 1 at ss_cold (85 us, pass device at 2.4 mm), and with the final sizes the nominal run at tt (141 us) and sample 6 at tt (81 us). The rect bench then integrated with first-order Gear, as the full-field benches did. Every run finished (the nominal run at tt and all 8 samples at tt gave 2.602 to 2.649 V), but a run took 7 to 9 minutes of CPU instead of about 2. The cause was found later at the comparator output, and second-order Gear is back (see the next section).

## Timestep too small at the comparator turn-on

First-order Gear damps the coil's tank, so the full-field benches drove the rectifier with a weaker field than stated. An unloaded copy of the coil beside the macro in the top deck swung 6.74 V instead of 12 V at a 50 ns step. With second-order Gear the copy swings 11.97 V, but the top bench at ff and 0 C stopped at 157 us with a timestep too small, reported at LA. Trapezoidal integration, Sparse in place of KLU, ten times the well capacitance and 40 Newton iterations in place of 10 all stopped in the same way.

Every stop came at the start of a comparator turn-on. The input was 10 to 20 mV above VRECT, the comparator output had just left VRECT, and the last accepted step was the full 50 ns. In runs that passed, the same turn-on was entered with steps cut to a few nanoseconds and resolved in steps of 0.1 to 1 ns. The comparator output carried only a few femtofarads of gates and junctions. The likely reason is ngspice's charge tolerance of 10 fC, against which a few femtofarads swinging 2 V hardly enter the step control, so the simulator stepped into the regenerative edge blind and then failed to converge at any step. LA is only where the last attempt failed, because at a step near 1e-19 s the 25.3 nF of the coil dominates the matrix.

A 20 fF MIM capacitor now loads each comparator output (xcmp_cap_a, xcmp_cap_b), and the hysteresis switch sits above its sink, so that the node between them rests at VSS instead of floating. The moved switch alone still stopped at tt (145 us) and at ff and 0 C (151 us). With both changes every run of `signoff sim signoff/cerap.toml BENCH --corner C --samples 0` on 2026-12-25 ran to its end at second order: top at tt and ff_hot (each at 27 and 0 C) and at ss_cold in about 60 s of ngspice time a run against about 500 s before, and stress and rect at every corner in 50 to 60 s. With `--samples 8` the 8 mismatch samples of rect at tt ran as well (2.547 to 2.556 V). At tt the rail peak of the top bench moved from 3.563 to 3.565 V and the device voltage from 3.608 to 3.610 V against the unloaded comparator at second order. The weak-field rail minimum reads 2.554, 2.640 and 2.277 V at tt, ss_cold and ff_hot, within 4 mV of the unloaded comparator at second order.

## Rail minimum still climbing at the end of the weak-field run

At code 0 the clamp conducts at the weak-field rail, and its gate follows R3 and the speed-up capacitor (69 us), so the rail minimum of the rect bench climbs slowly for hundreds of microseconds. At ff_hot, with first-order Gear, 40 us windows starting at 300, 340, 400 and 440 us read 2.2795, 2.3025, 2.3156 and 2.3188 V (runs of benches/rect.sp to 440 and 500 us, 2026-12-24), about 2.322 V when extrapolated. The bench therefore stops at 340 us and reads the window from 300 us, which is about 40 mV below the settled rail, on the safe side of a minimum, and saves a quarter of the run against 440 us.

## NaN in the hysteresis loop at the comparator turn-on

The 20 fF load on each comparator output did not remove the stop described above. At 0 C, at tt and ff, about one full-field top run in ten still stopped with a timestep too small, reported at LA, at the start of a comparator turn-on. With `set ngdebug` ngspice reports LA as NaN in every attempt. LA is the first node of the matrix, so the report names only the first node that the convergence test reaches. The NaN comes from a single Newton iterate of the first attempt, and every retry starts from that iterate, so each shorter step fails the same way down to 6.25e-20 s. When the deterministic run at ff and 0 C was paused at its last accepted point (193.444 us) and resumed, the same step passed.

To find the failing loop, a current source was added to one node at a time. It carries no current between -30 and +30 V and 10 S beyond them, and it was switched on only after the last accepted point, so the run up to that point stays bit-identical. On cmp_a, drv_a or keep_a alone it let the step pass, and on gate_a, well_a, sense_a or bias it did not. Left on for the whole run, the same source changes the result whenever an iterate leaves the ±30 V band. It did so on cmp, drv and keep of both sides and on gate_b and well_b, and never on LA, LB, VRECT, sense or well_a. No iterate left ±1000 V before the failing step. A single PSP device gave finite currents at every bias within ±200 V, so the NaN needs a far larger iterate, which points at a nearly singular Newton matrix.

The cause was the hysteresis switch. Gated by drv_a, xkeep_a closed a positive loop through cmp_a, the inverter, drv_a and keep_a, and the only capacitance in that loop is the 20 fF on cmp_a, the buffer gates on drv_a and about a femtofarad on keep_a. Across a step of 10 to 17 ns the loop gain is far above one, and it passes through one while the devices turn on, which leaves the matrix nearly singular. The PSP models apply no voltage limiting, so the next iterate goes far enough for the model to return NaN.

The switch is now gated by on_a, the output of a minimum inverter on the pass gate (xon_an, xon_ap, and xon_bn, xon_bp on side B). The loop then runs through the 9 pF pass gate and its 30 ns edge. The extra sink still flows exactly while the pass device is on, so the thresholds of +38 and +11 mV are unchanged.

The campaign on 2026-12-25 used the top deck at 0 C with the field current scaled by 1 + k·1e-4. Every run reached 320 us at second order. The figures before the change are the four runs k = 1 to 4 with the 20 fF load alone.

| Runs | Stops | vrect_peak_v (V) | vdev_max_v (V) |
|---|---|---|---|
| tt, k = 1 to 14 | 0 of 14 | 3.6381 to 3.6385 | 3.6811 to 3.6815 |
| tt, k = 1 to 4, before | 0 of 4 | 3.6385 to 3.6386 | 3.6814 to 3.6817 |
| ff, k = 1 to 14 | 0 of 14 | 3.7611 to 3.7614 | 3.7977 to 3.7982 |
| ff, k = 1 to 4, before | 0 of 4 | 3.7612 to 3.7613 | 3.7979 to 3.7980 |
| ff, k = 0 (stopped at 193.444 us before) | 0 of 1 | 3.7610 | 3.7978 |

The weak-field rect bench at ff_hot gave a rail minimum of 2.2767 V against 2.2769 V before, and the iq bench at tt gave 12.747 uA, as before. Note that with the ±30 V sources left on the six loop nodes for the whole run, the new rectifier at ff and 0 C still stopped once, at 145.2 us on a 50 ns step, with LA 0.1 V below VRECT and well_a floating 84 mV above both. That source is not part of any bench, but the case shows that a second-order run can still meet a NaN outside this loop.

## Layout: rail bar too narrow for the crest current

The first drawing collected VRECT from the pass arrays on a 6 um Metal4 bar that ran to a port at the middle of the block. The script's estimate of the strap drop at the 17 mA crest of a side was 26.6 mV, most of it along 155 um of that bar, against about 10 mV. VRECT and VSS are now each one Metal4 bar of 14 um and 8 um across the whole block, from the left edge to the right, so that the via stacks of the macro can land over the arrays. The estimate is now 7.5 mV.

## Layout: first DRC and latch-up findings

The first run of `signoff run signoff/rect.toml --only drc` reported four rules, and layout/rules.py one more. Each was fixed in layout/rect.py.

| Rule | Cause | Fix |
|---|---|---|
| TGO.a | The thick oxide ended on the outer edge of each guard ring. | Thick oxide now extends 0.3 um past every ring. |
| V3.c1 | The Via3 arrays of the last strap stripe ran past the end of the Metal3 bus under it. | Via arrays are clipped to the bus. |
| LU.a | The middle pass row lay 22 to 23 um from the n+ ring of its well. | An n+ tap row runs between each pair of pass rows. |
| M2.b | The second ground switch instance had its source and drain strips swapped, so its source straps onto the top ring stopped 0.05 um short of its drain straps. | Both instances put the source on the even strips. |
| M3.f (rules.py) | The Metal3 crossings that carry LA under the VSS bar stood 0.5 um from the wide VSS bus. | They now start 1.0 um away. |

## Rail bench too slow on the extracted block

The block extracts as 1319 devices (1200 of them the single fingers of the pass devices and ground switches). The first bench ran 120 us and at tt had used over 4 minutes of CPU when it was stopped, against a minute a run. With KLU a run costs about 2 s of CPU per microsecond. The rail recharges to the crest every half-cycle, so a scratch run of 32 us at tt, extracted, read cycle minima of 2.6595, 2.6632, 2.6635 and 2.6635 V. The bench now runs 20 us from a rail started at 2.7 V and reads the minimum from 8 us on, in about 44 s of CPU a corner.

## Comparator nodes slowed by their wiring

With every block extracted, the whole-macro full-field bench at tt read a core rail error of 3.1 to 3.6 % against the limit of 3 %. The extracted comparators turned their pass devices on later than the schematic ones, LA and LB overshot further, and the current edges into the 10 nF rail reached 7 V/us instead of 4.5 V/us. The cause was the wiring on the comparator and driver nodes. The small devices sat in one row with the sinks beside the floor sink on the far side of the coil ring, and every net ran in both channels to a set of links beyond the last device. Each comparator net therefore spanned about 60 um twice, on 0.5 um tracks at a 1 um pitch beside each other, and the risers climbed over the 10 um buffer pMOS to channels placed for the rails first.

The row now runs from the outer edge as follows: the buffer nMOS, the pMOS in their VRECT well, the inverter and hysteresis nMOS with the three matched sinks (all L = 4 um, one orientation), and the input pair in its ring. The links sit in the gaps on either side of the pMOS well, next to the devices they join. Signal tracks are 0.3 um wide. Most of the remaining capacitance was in the Metal2 risers, which climbed about 14 um over the 10 um buffer pMOS to the upper channel. The upper tracks of sense_a, drv_a, on_a and keep_a therefore run inside the row, in the band above the short devices, and cmp_a takes the channel track nearest the row. The lower channel runs under the VRECT port bar on Metal4, so the gate tracks there are kept short.

Removing only the two MIM capacitors from the extracted netlist had brought the bench from 3.13 to 2.69 %, so the 20 fF MIM on each comparator output was taken out (schematic and layout). The wiring now gives that node about 15 fF, which the step control can see.

The wiring capacitance is the sum of the C lines on each net in build/extracted/rect.spice (`signoff extract signoff/rect.toml`). Side B reads the same.

| Net | Before (fF) | After (fF) |
|---|---|---|
| cmp_a | 43.5, and 20 of MIM | 15.4 |
| sense_a | 28.9 | 12.4 |
| drv_a | 39.4 | 10.0 |
| on_a | 22.4 | 7.9 |
| keep_a | 7.0 | 2.7 |

Most of what is left on cmp_a couples to VRECT (7.0 fF) and VSS (5.1 fF) through its risers and the pMOS well.

With the new drawing, `make extracted` and `signoff sim signoff/cerap.toml top --corner tt --samples 0 --at temp=27` (build/work/rectfast14/top4) read a core rail error of 2.05 %, a core maximum of 1.2246 V and a rail peak of 3.302 V. The other blocks were extracted as they stood in the tree at the same time.

Without the MIM the weak-field rect bench took more steps at each comparator edge, and a corner cost 58 to 65 s of CPU at 20 us (ss_cold the slowest). The bench now runs two cycles (16 us) and reads the minimum over the second, which gives the same figures (2.6949, 2.6990 and 2.6841 V at tt, ss_cold and ff_hot) in 46 s of CPU at ss_cold.

## Comparator load capacitor restored

The 20 fF MIM on each comparator output (xcmp_cap_a, xcmp_cap_b) is back in the schematic and the layout, because without a capacitor that the step control sees on that node the whole-macro transients with a changing field ran four to six times slower (limiter_step took more than 6 minutes a run, against 131 s with the MIMs). The capacitor sits above the upper channel as before, and every other node keeps its light placement.

## Comparator load capacitor at 8 fF

With the light placement and the 20 fF MIM back, the full-field bench at ss read a core rail error of
3.10 % (27 C) against the specification's 3 %, because the heavier comparator output turned each pass
device on later again. At 8 fF (2.3 by 2.3 um) over the drawn 19 fF of wiring it read 2.79 % at
ss_cold, and the limiter_step runs took about 170 s each instead of over 6 minutes, so the MIM is now
8 fF.
