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
