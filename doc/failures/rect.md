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

With the wider pass devices the rect bench stopped with a timestep too small at the field source in several runs: sample 1 at ss_cold (85 us, pass device at 2.4 mm), and with the final sizes the nominal run at tt (141 us) and sample 6 at tt (81 us). The rect bench now integrates with first-order Gear, as the full-field benches do. Every run then finishes (the nominal run at tt and all 8 samples at tt gave 2.602 to 2.649 V), but a run takes 7 to 9 minutes of CPU instead of about 2.
