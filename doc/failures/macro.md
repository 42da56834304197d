# Assembled macro: design failures

## Regulator's rail stack between two strap strips

The first macro LVS found the regulator's and the reset's rail as a net of its own, apart from VRECT,
and the kit's DRC found TopMetal2 spaces under 2 um at the same place. The rail branch over the clamp
is two TopMetal2 strips with a 5 um slit, and the regulator had been placed with its VRECT port under
the middle of the branch, so the port's via stack sat in the slit and touched neither strip.

Fix: layout/cerap.py places the regulator with its VRECT port under the middle of the first strip.

## Top metal wider than 30 um

The kit's DRC asks for slits in TopMetal1 and TopMetal2 wider than 30 um (Slt.c), and the first
spines were 65 to 99 um wide. The stacks onto the rectifier's rail bars then left notches under 2 um
where a stack crossed a slit.

Fix: every wide strap is drawn as strips of at most 28 um with 5 um slits (2 um on TopMetal1), and the
strips over the rectifier are cut so that one strip holds the whole Metal4 bar under it, with its stacks.

## Extraction refused while the merged netlist was missing

`signoff extract signoff/cerap_macro.toml` stops when the configuration's `extracted` file does not
exist yet, and that file is made from the extraction. The merged netlist's path is therefore a
variable of the configuration, and `make extracted` extracts with it set empty.

## Core-rail spikes on the extracted rectifier's edges

With every block extracted, the full-field bench at tt read a core-rail error of 3.63 % against the
specification's 3 %, where the schematics had given 1.2 %. VCORE rose by 53 mV for about 60 ns at each
rectifier turn-on. Runs with one block at a time swapped back to its schematic showed the rectifier as
the cause: the rail's edges into the 10 nF reached 7.0 V/us against 4.5 V/us. Magic put 43 fF of
wiring on each comparator output and 29 fF on its sense node, where the schematic had the 20 fF MIM
only, so each pass device turned on later, LA and LB overshot further, and the regulator, whose rail
rejection peaks at about -11 dB near 9 MHz, passed more of each edge. A feed-forward capacitor from
the rail to the pass gate made it worse (3.41 %), and twice the comparator current (2.44 %) would cost
about 5 uA of the quiescent row's 2.3 uA margin.

Fix: the rectifier's comparator and driver were re-placed so that these nodes carry 8 to 15 fF of
wiring, and the 20 fF MIM on each comparator output went, because the wiring now gives the step control
a capacitor of its own (doc/failures/rect.md).

## Whole-macro benches four to six times slower

The first runs on every extracted block took 142 s for the iq bench (22 s on schematics) and 290 s
for the clamp bench at tt. Magic draws each rppd resistor as its pieces in series, about 400 more
nodes over the macro, with their wiring capacitors.

Fix: layout/macro_netlist.py joins each chain of rppd pieces whose inner nodes carry nothing but
wiring capacitance into one resistor, lengthened by 0.2757 um a junction (0.5 um wide) for the two
70 ohm ends that the kit's model adds to every piece, and moves the inner nodes' capacitors to the
chain's end. The reset's divider then gave the same taps within 1e-6 of the rail. The iq bench took 93 s.

## Core rail on the field's return

The field_sag bench cuts the full field until the rail has sagged to 2.25 V and then restores it. On
the extracted macro the core rail rose to 1.2419 V at ss_cold (the project's row allows 1.236 V, and
the schematics had given 1.2304 V). At the return the rail rises from 3.30 to 3.57 V within 90 ns and
on to 3.8 V, the pass gate lags the rail by up to 60 mV and then overshoots, and VCORE follows. Three
attempts did not bring it under the limit:

| Attempt | Highest VCORE (ss_cold) |
|---|---|
| Lighter comparator nodes with no MIM on the comparator output (CI run of 372eae9) | 1.2419 V, with the field-step runs four to six times slower |
| The 20 fF MIM back on each comparator output | 1.2569 V |
| An 8 fF MIM on each comparator output, as drawn now | 1.2490 V |
| 150 pF instead of 100 pF on VCORE (20 fF MIM) | 1.2561 V |

The larger capacitor on VCORE changed nothing, so the excursion is not charge from a fast edge but the
regulator's slow response to the rail's rise, the mechanism of RV17 in doc/design_review.rst, which
the straps and the extracted blocks now make larger. The fix lies in the regulator's cascode bias and
compensation and was not made, so the row stands in signoff/pending with its best figure.

## Weak-field source node stopped a mismatch sample

In the clean-clone run of 4b7b071 the rect bench's tt sample 3 stopped at 317.7 us with a timestep too
small at the weak-field source's node np. The source floats between LA and LB, each through 5 ohm,
and its common mode hung only on two 100 Mohm paths to ground whenever both sides of the rectifier
were off. The same deck ran through with 5 pF from each input to ground, as a pad and its wiring give,
so benches/common/weak_field.sp now has them. The iq bench of the same run stopped at 218 us at the
rail with KLU, which it had just been given, and it went back to Sparse.

## Whole-macro CPU time

The first clean-clone run with every block extracted (372eae9) took 14 453 s of CPU against the 170
minutes (10 200 s) allowed, with limiter_step and field_sag four to six times slower than on the
schematics (the rectifier without its comparator MIM). With the 8 fF MIM, KLU in the reset,
reset-case and no-field decks and the tester, the second (4b7b071) took 9459 s. The start-up bench now
stops 45 us after its load step instead of running to 650 us, and the clamp bench sweeps each code of
its 32-code law from just below the last reading, not over the whole range.
