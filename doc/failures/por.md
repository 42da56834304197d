# por design failures

## Decision held low drew 10 uA while disabled

The scratch run with the rail stopped at 1.7 V (EN low) drew 9.8 uA from VRECT. The comparator output was pulled to VSS while disabled, and with VCORE and the floating tap near 1.1 V both pair devices stayed on, so current ran from the pMOS mirror through the pair into the pull-down.

The first buffer became a NAND of the decision and EN, and the pull-down was removed. The same run then drew under 1 pA.

## Floating decision gave a false good when EN rose

The scratch threshold sweep (VCORE held at 0.89 V while EN rose at 2.5 V, tt) reported good for about 1 us. With the pull-down removed, the decision floated near 1.5 V while disabled, and the NAND passed it as soon as EN rose. The threshold select then switched to the lower tap, so a VCORE between the two thresholds could have been taken as good.

A pMOS switch now cuts the mirror load from VRECT while disabled, and an nMOS holds the decision low. With no path from the rail, the pull-down draws no current. The rerun showed no glitch, and a VCORE of 1.04 V at EN rising kept reset asserted.

## Release delay 33 us

The first scratch ramp (200 us to 2.5 V, tt) released 33 us after EN, against about 50 us. The capacitor (30 um by 30 um) was too small for the 50 nA charge current and a Schmitt threshold near 0.6 of the rail.

The capacitor grew to 37 um by 37 um and the drain current from 1.2 uA to 1.5 uA, so the falling filter stayed near 2 us. The delay is now 41 to 68 us at tt over rails of 2.0 to 3.4 V and ramps of 10 us to 1 ms.

## Step timer left the operating point singular

The first `signoff sim ... por` runs warned of a singular matrix at the bench's step timer, and gmin and source stepping failed. The timer capacitor was fed only by a behavioural current source, so it had no DC path.

A 1 Gohm resistor now ties the timer to ground. It costs 0.1 % of the 1 uA charge current, and the operating point converges with no warning.

## POR_N fell 0.24 V below VSS at release

The por bench with the new figure `porn_low_v` showed POR_N at -0.238 V at release (tt, 2.0 V rail),
the same undershoot that the full-field run showed at -0.27 V. The NAND that drives `reset` fell from
the rail in about 0.3 ns. That edge coupled through the gate-drain capacitance of both output devices
while the weak 1 um pull-down was turning off, and POR_N carries only a few fF.

An nMOS unit from `nbias` now sits at the foot of the NAND's pull-down, so `reset` falls at 0.1 uA in
about 0.4 us. Assertion still rises at once through the pMOS side. The lowest POR_N over the run is now
-0.2 to -0.7 mV in the por and reset_cases benches at every corner.

## POR_N rose before release while the rail was low

With the rail below about 0.45 V nothing can turn the output's pull-down on, and `reset` rising with the
rail lifted POR_N through the same capacitance, by 58 mV in the por bench (tt, 2.0 V) and by 0.09 V in
the full-field run. A 0.1 pF MIM capacitor on POR_N, about ten times the output's own capacitance,
holds it under 3 mV before release at every corner.

## The Schmitt trigger's snap stopped a mismatch run

One of the 16 runs of `signoff sim signoff/cerap.toml por --samples 8 --corner tt --at vdd=2.0,3.4`
stopped with a timestep too small at VRECT, at the moment of release. Two things were found.

- In the first failing sample, LA had latched at the rail and LB at VSS while the rail ramped. The bench
  held each coil input by 1 Mohm alone, with no coil between them, so the rectifier's cross-coupled pair
  could latch. The bench now ties LA to LB through the coil model with no field, as on the tag.
- Another sample then stopped at the same moment with both coil inputs at VSS. The run stopped while the
  Schmitt trigger switched, and its output node carried only gate capacitance, so the regenerative
  edge took picoseconds. A 37 fF MIM capacitor on `schmitt` slows the edge to a few ns. All 16 runs
  now finish, and the core rail at release lies between 1.191 and 1.202 V.

## The 1 ms ramp of the reset cases stalled at tt

The reset_cases bench stopped with a timestep too small at VRECT at 726 us of the 1 ms ramp at tt, as
EN rose at a 1.81 V rail and the regulator's pass gate slewed down. First-order Gear moved the stall
into other cases at every corner, so it was not kept. A largest step of 100 ns in place of 500 ns lets
the case finish, and all 15 rows of the bench are met at tt, ss_cold and ff_hot.

## Runs on the extracted clamp core stopped at release

Once the whole-macro benches simulated the extracted clamp core, two of the 16 por mismatch runs
(tt, 2.0 V, samples 3 and one more) and the late-REF_OK case of reset_cases at tt stopped at release
with a timestep too small at VRECT (CI run of commit 03e27c0 on 2026-12-24). The same decks passed on
the schematic core. The largest time step of those transients is now 50 ns instead of 200 ns, and
`signoff sim` of reset_cases at tt, ss_cold and ff_hot and of por at tt with 8 samples at 2.0 and
3.4 V then measured every run.

## Release and REF_OK's fall stopped the reset cases again

After the regulator change for falling rails, reset_cases at tt stopped with a timestep too small at
VRECT in three places over a few variants of the regulator: at release in the 2.4 V sag case (103 us),
as REF_OK fell in the same case (280 us), and as REF_OK fell in the falling-rail case (214 us). At the
first, `schmitt` was the only node moving, by 60 mV over the last few steps of a few ns, so the 37 fF
of the earlier fix was not enough. At the other two, the bench reference had just discharged its timer
at 1 mS, which dropped REF_OK, and with it EN, in about 1 ns.

The Schmitt capacitor is now 0.34 pF (15 um by 15 um), nine times the old one, to slow the snap. The bench
reference (benches/common/reference.sp) discharges its timer at 10 uA, so REF_OK falls about 0.5 us
after VREF leaves its window, with an edge of about 0.1 us. The sag case then ran to its end when run
alone, and `signoff sim signoff/cerap.toml reset_cases --corner C --samples 0` ran every case at tt,
ss_cold and ff_hot with all 20 rows met (2026-12-25).

## Threshold select stopped a mismatch run

In the clean-clone CI run of commit b6e3b9b (2026-12-25), the por bench at tt with the rail forced to
2.0 V stopped in mismatch sample 5 with a timestep too small at VRECT, at 195.35 us, while VCORE rose
through the trip level. Over the last accepted steps the decision rose from 0.55 to 0.86 V and goodb
fell from 1.94 to 1.79 V, and nothing else moved. goodb and good switch trip from tap_high to tap_low,
so the threshold select closes a positive loop through the comparator, and that loop held only the
femtofarads of small gates and junctions. This is the loop that stopped the rectifier's runs
(doc/failures/rect.md): Newton iterates on it run away as its gain passes one within a step.

A 0.5 pF MIM capacitor now holds trip (xctrip), so the threshold moves over about 0.2 us through the
taps' 0.5 Mohm instead of within a step. That alone was not enough. `signoff sim signoff/cerap.toml
por --corner tt --samples 24` still stopped 2 of its 48 mismatch runs (samples 12 and 18 at 3.4 V),
one again at the crossing and one as EN rose, because the decision itself is a node of 0.2 uA with a few
femtofarads, so one Newton step can move it far from the crossing. A 50 fF MIM capacitor on the
decision (xcdecision) sets its edge to about 0.5 us, well inside the 2 us filter of a fall and the 50 us
delay of a release. With both capacitors the same 48 runs ran to their end (2026-12-25), with the
lowest VCORE at release 1.1891 V, and the deck that had stopped in CI released at 238.7 us, against
238.5 us with the trip capacitor alone.

## Layout

The reset is drawn by layout/por.py and signed off on its own by `signoff run signoff/por.toml`.

### Pads of the smallest capacitors overlapped

The first drawing stopped in the script's own check of its wiring (VSS and decision met on Metal4).
Each capacitor brings its bottom plate out below its left corner and its top plate below its right
corner, and on the 5.8 um decision capacitor the two 3 um pads overlapped. A plate under 12 um now
brings its bottom pad out to the left of the plate, and the capacitors are spaced for it.
