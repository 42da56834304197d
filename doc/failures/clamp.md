# clamp_core design failures

## Trim range did not cover the process corners

The first sizing (string pMOS 1 um by 2 um, R3 fixed part of 10 units of 90 kohm, shunt 4 mm) gave
2.56 V at code 0 and 2.94 V at code 31 at tt, a range of 0.38 V, while ss and ff at code 0 lay 0.48 V
apart (sizing sweep at 27 C). The string ran in weak inversion, where the log slope is small, and the
resistor ratio was only 4. The string was made 1 um by 3.8 um, so it runs in moderate inversion at
0.8 V source-gate, and the fixed part was cut to 3.5 units of 250 kohm (ratio 9.9). The sweep of
design/size_clamp.py now gives ss at code 0 of 2.69 V and ff at code 31 of 2.90 V. The fixed part
cannot go lower, because the string would then carry over half of the 1 uA at code 31 and the law
would turn over, and the top step (about 100 mV) would grow past the 80 mV that keeps the nearest code
within 40 mV of 2.78 V.

## Rail rippled 0.5 V in full field

The first full-field run at tt with the trimmed code (code 25) rippled the rail from 3.03 to 3.52 V,
and the core rail error reached 3.02 % against the 3 % limit (top bench, first-order Gear, before the
speed-up capacitor). The string's fraction of a microamp charges the 30 pF shunt gate at under
0.1 V/us, so the shunt current stays almost constant through each rectifier pulse and the 10 nF
absorbs the pulse. An 8 pF cmim from VRECT to the gate now carries the pulses onto the gate, while the
string and R3 still set the DC turn-on, the trim and the leakage. With 10 pF in a trial run at tt the
error fell to 0.83 % and the rail peak to 3.38 V, but release in full field moved from 84 us to 213 us,
because the coupled gate also draws current while the rail first rises. 8 pF is the compromise that
the benches in CI judge (0.93 % at tt, release 180 us).

## One shunt instance of 1200 fingers jumped to 136 mA

The clamp's I-V at tt (doc/plots.py) jumped from 20 mA at 3.39 V to 136 mA at 3.40 V with the gate
at 0.665 V. The shunt alone showed the same step at 3.37 V drain, while instances of 12 and 120 fingers
scaled smoothly to 9.7 mA. The kit's model misbehaves at that finger count. The shunt is now ten instances of 120 fingers,
which raises the 5 mA rail by 15 to 30 mV (design/size_clamp.py).

## Reading the rail by a forced current failed at ss

An operating point with 1 uA forced into the rail did not converge at ss, and ngspice's transient
fallback returned 0.14 V. The clamp bench now sweeps the rail voltage and reads where the current
crosses 1 uA (or 5 mA), which is the point a current-forcing tester settles at. Each node also gets
1 Tohm to ground in that session, which moves a reading by under 0.01 mV.

## Full-field rail peak rises past 3.6 V in the cold

The top bench of the first cut with ff at 0 C (code 30) peaked at 3.731 V on the rail and 3.828 V between LA and LB (`signoff sim signoff/cerap.toml top --corner ff_hot --at temp=0`, schematic). At ff_hot (60 C) the peak was 3.581 V. The rectifier delivers each half-cycle's charge in a pulse of about 20 mA lasting under 1 us, which the 10 nF cannot absorb, so the peak follows the clamp's DC curve near 20 mA rather than the 5 mA point. A sweep of the clamp core alone at ff and code 30 (scratch deck, forced rail) gives these rails.

| Temperature | 1 uA | 5 mA | 20 mA | Leakage at 2.2 V |
|---|---|---|---|---|
| 0 C | 2.954 V | 3.549 V | 3.686 V | 56 nA |
| 27 C | 2.797 V | 3.486 V | 3.638 V | 75 nA |
| 60 C | 2.566 V | 3.394 V | 3.567 V | 144 nA |

The turn-on falls 5.8 to 7.0 mV/K at this code. From 1 uA to 5 mA the rail rises 0.69 V at 27 C, and about half of that is the string. Its current follows the gate over R3 and grows 2.2 times, and in moderate inversion each diode then drops 0.13 V more. The same current dependence gives the string the log slope that the trim law needs (the first section), so it cannot be made smaller without losing trim range.

These attempts were made in scratch runs of the rectifier and the clamp core on the coil (ff, 0 C, code 30, 200 to 300 us):

| Change | Rail peak | LA - LB | Cost |
|---|---|---|---|
| none (first cut) | 3.728 V | 3.822 V | |
| speed-up 16 pF | 3.670 V | 3.775 V | |
| speed-up 30 pF | 3.560 V | 3.673 V | rail not yet settled at 200 us, 3.0 V reached at 122 us instead of 42 us |
| speed-up 20 pF, 14 shunt instances | 3.639 V | 3.746 V | |
| speed-up 20 pF, rectifier widened | 3.660 V | 3.717 V | weak field at ss_cold, code 0 stalls at 2.09 V |
| rectifier widened (3.6 mm and 2.4 mm), top bench | 3.741 V | 3.775 V | area, 6 pF more pass gate per side |
| 15 shunt instances (clamp alone) | 20 mA point 3.641 V | | leakage at 60 C 168 nA, and the trim picks a higher code |

A larger speed-up capacitor lowers the peak but fails the weak field. With 20 pF the weak-field scratch run at ss_cold and code 0 (rectifier, clamp core, 120 kohm load) shunted 11.7 mA on average over the first 200 us and the rail stopped at 2.09 V, against 2.76 V with 8 pF. The rail ripple pumps the gate through the capacitor, and at code 0 R3 (8.6 Mohm) cannot pull it back within a cycle. The speed-up therefore stays at 8 pF, the shunt at ten instances, and only the rectifier was widened (doc/failures/rect.md). With it the top bench gives a rail peak of 3.543 V and 3.585 V between LA and LB at tt, and 3.593 V and 3.631 V at ff_hot. At ff and 0 C the peak stays at 3.741 V, so the full-field rows at ff_hot and at the cold end stay open.

## Speed-up capacitor slews the power-up

The 8 pF from the rail to the shunt gate and R3 (8.6 Mohm at code 0) have a time constant of about 330 us with the 30 pF of the shunt gate. Every power-up is shorter than that, so the gate follows a rising rail by about 0.2 of its rise, whatever the rate. The clamp_ramp bench ramps the bare clamp core at 10 mV/us to 1.8 V, below the lowest turn-on, at code 0.

| Corner | Peak current on the ramp | Charge shunted on the ramp | Current with 1.8 V held |
|---|---|---|---|
| tt | 0.82 mA | 14.2 nC | 81 nA |
| ss_cold | 0.42 mA | 5.7 nC | 25 nA |
| ff_hot | 1.58 mA | 36.7 nC | 911 nA |

The 10 nF itself takes 18 nC to reach 1.8 V, so at ff_hot the clamp wastes twice the rail's own charge. Release under full field took 180.7 us at tt (top bench), against 84 us before the capacitor was added.

No arrangement inside the clamp's topology separates the pulses from the power-up. A shorter time constant needs a DC path at the gate, which moves the turn-on, the trim law and the leakage, and a capacitor to a tap of R3 reaches the gate only through megohms. The cost is therefore kept, and the clamp_ramp figures record it at every corner.

With the limiter carrying the field's surplus, the capacitor is 2 pF, and the new law's R3 at code 0 is
14.1 Mohm. The same ramp now gives these figures on the extracted core (`signoff sim signoff/cerap.toml
clamp_ramp --corner CORNER --samples 0` on commit fc97aa4, 2026-12-25):

| Corner | Peak current on the ramp | Charge shunted on the ramp | Current with 1.8 V held |
|---|---|---|---|
| tt | 1.96 uA (0.82 mA before) | 0.056 nC (14.2 nC) | 17.6 nA (81 nA) |
| ss_cold | 0.26 uA (0.42 mA) | 0.018 nC (5.7 nC) | 4.7 nA (25 nA) |
| ff_hot | 18.9 uA (1.58 mA) | 0.51 nC (36.7 nC) | 428 nA (911 nA) |

The held current at ff_hot is the clamp's own conduction at code 0 and 60 C, where the turn-on lies near
2.05 V, and not the capacitor.

## Shunt loop margin

The shunt, the string and R3 close a loop on the 10 nF rail. The clamp_loop bench cuts that loop at the shunt gates of a copy of the clamp core and measures it with a voltage and a current injection (Middlebrook's general formula), with the rail fed through 1 MH so that it is forced at DC and free in AC. At 10 uA, 1 mA and 5 mA and at codes 0 and 31 the smallest margin is 82.6 deg at ss_cold, 82.7 deg at tt and 83.7 deg at ff_hot, always at 10 uA, where the crossover lies near 2 kHz. At 5 mA the crossover moves to 0.36 to 0.60 MHz with 108 to 113 deg.


## Full-field crest above 3.6 V: the surplus now leaves on the coil side

On the second-order benches the full-field crest still passed 3.6 V at ff_hot and at 0 C (3.761 V on
the rail and 3.798 V between LA and LB at ff and 0 C, code 30). In steady full field the rail rippled
from 3.278 to 3.746 V every half-cycle. The rectifier delivered about 15 nC in a pulse of about 1 us, and
the shunt gate followed only 0.38 of the rail's swing through the 8 pF, so the shunt carried each pulse
only after the rail had risen. None of the attempts inside the clamp (above) could remove the cause,
because the whole surplus of the field passed through the rail.

A limiter (cells/limiter.spice) now takes the surplus from the coil before the rectifier. A 1/100 copy
of the shunt on the shunt gate feeds a pMOS mirror of gain 4 and a diode, which drives a 1200 um nMOS from
each coil input to VSS at 600 times the diode's current. Each sink draws current for nearly the whole
half-cycle in which its input is positive, so the tank's amplitude falls until the rectifier's pulses
carry only the load and the shunt's share. The loop settles with the sinks carrying about 16 times the
shunt's current (2.15 mA each on average against 0.29 mA in the shunt, ff, 0 C). RUN opens the sense and
grounds the sinks' gate in test mode, so the trim still reads the clamp core alone.

With the limiter the speed-up capacitor is no longer needed for the pulses, and it was cut from 8 to
2 pF, which also shortens the power-up. Without any capacitor the rail overshot to 3.523 V once during
the power-up at ff and 0 C, before the limiter's loop caught the first crests, against 3.460 V with
2 pF and 3.453 V with 4 pF. With 4 pF the full-field release took 97 us, and with 2 pF 70 us.

These runs used the rendered full-field decks of the CI run of 461cb9c, with the limiter added and the
extracted core's capacitor resized (scratch runs on 2026-12-25, code as that run's trim chose it).

| Corner | Rail peak before | With limiter | LA - LB before | With limiter | Release before | With limiter |
|---|---|---|---|---|---|---|
| tt (code 25) | 3.565 V | 3.260 V | 3.610 V | 3.272 V | 172 us | 81 us |
| tt, 0 C | 3.639 V | 3.364 V | 3.682 V | 3.376 V | | 84 us |
| ss_cold (code 12) | 3.527 V | 3.316 V | 3.581 V | 3.329 V | 177 us | 106 us |
| ff_hot (code 30) | 3.615 V | 3.230 V | 3.656 V | 3.246 V | 169 us | 76 us |
| ff, 0 C (code 30) | 3.761 V | 3.460 V | 3.798 V | 3.474 V | 146 us | 69 us |

The weak field gained too, because the smaller capacitor pumps the gate less at code 0: the rail
minimum at ff_hot rose from 2.277 to 2.315 V and the weak-field start-up at ff_hot released after 112 us
instead of 189 us.

A first draft with a 1:1 mirror and a 1 um diode (gain 12, 8 pF kept) stopped at 161 us with a timestep
too small at LA (ff, 0 C). The draft that was kept ran 15 perturbed full-field runs (field current
scaled by 1 + k x 1e-4, k = 1 to 6 at tt and at ff and 0 C, 1 to 3 at ss_cold) with no stop, all within
0.2 mV of each other.

## Trim steps near 100 mV at the fast corner

With a fixed part of 3.5 units of 250 kohm and a 1/3.8 um string, the steps grew from 6 mV at code 0 to
about 100 mV at code 31, and ff trimmed at code 30, where a step was 94 mV. One mismatch sample
trimmed to 2.7658 V, outside 2.80 V ± 30 mV. The turn-on follows ln R3, so the step at a code is about
k ln((F + 32 - code) / (F + 31 - code)), with k the string's log slope (0.2 to 0.4 V) and F the fixed
part in units. Small steps at the top need a large F, and covering the 0.44 V between ss and ff at one
code needs a large ratio (F + 31) / F. These three attempts were swept with design/size_clamp.py
(schematic core, 27 C, Ru fitted so that ss at code 0 reads 2.72 V unless given):

| Law | ss code 0 | ff code 31 | ff step at its trim code | 5 mA rail, ff and 0 C | Leakage, ff and 60 C | Miss |
|---|---|---|---|---|---|---|
| F 6, 250 kohm, string 1/3.8 | 2.673 V | 2.697 V | | 3.407 V | 172 nA | ff cannot reach 2.74 V |
| F 4, 313 kohm, string 2/10 | 2.720 V | 2.911 V | 66 mV | 3.480 V | 125 nA | ss_bcs code 0 at 2.764 V, ff_wcs code 31 at 2.832 V |
| F 7, 543 kohm, string 1/10 | 2.720 V | 2.744 V | 47 mV | 3.452 V | 101 nA | ff code 31 short of 2.88 V by 136 mV |

About 190 laws were swept (F from 2 to 8, W from 0.35 to 10 um, L from 0.5 to 20 um). Once ss at code
0 is placed, ff at code 0 sits 0.435 to 0.44 V lower for every string size, so W and L only move Ru.
A law whose ff steps stay under 50 mV between 2.70 and 2.90 V (F about 7) leaves ff at code 31 far
below the window, and every law that covers ff has steps of 64 to 98 mV there. A tap between the string
and the gate would make the law linear, but it multiplies the gate's 0.45 V rise from 1 uA to 5 mA by
1 + Ra/Rb, which at the ratio of about 0.9 that a fast part needs puts the 5 mA rail near 3.6 V at
ff_hot and 3.8 V at ff and 0 C, and its switches would sit 0.5 to 2.5 V above VSS, where a 1.2 V TRIM
cannot turn them on without a level shift in the VRECT domain.

The law kept has 420 kohm units, a fixed part of 2.5 units and a 1/6 um string, and the trim target is
2.80 V. It is the one of the sweep that covers the resistor crossings as well: at 27 C code 0 reads
2.688 V at ss and 2.731 V at ss_bcs, and code 31 reads 3.042 V at ff and 2.953 V at ff_wcs. The trim
reads 2.784 V at tt (code 24), 2.798 V at ss (code 13), 2.798 V at ff (code 29), 2.803 V at ss_bcs and
2.817 V at ff_wcs, all inside 2.80 V ± 30 mV, with steps of 30 to 34 mV at tt, 11 to 12 mV at ss and 73
to 98 mV at ff next to the trimmed code. At ff the window is met because code 29 falls near 2.80 V, not
because a step is small, so a shift of the fast corner's curve by more than about 25 mV can put ff
outside 2.80 V ± 30 mV while it stays inside 2.74 to 2.86 V. The sigma of the turn-on at tt over 8
mismatch samples is 2.0 mV. The 5 mA rail at the trimmed code is at most 3.533 V (ff, 0 C) and 3.561 V
(ff_wcs, 0 C), and leakage at ff and 60 C is about 114 nA, against 143.6 nA before.
