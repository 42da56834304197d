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

## Shunt loop margin

The shunt, the string and R3 close a loop on the 10 nF rail. The clamp_loop bench cuts that loop at the shunt gates of a copy of the clamp core and measures it with a voltage and a current injection (Middlebrook's general formula), with the rail fed through 1 MH so that it is forced at DC and free in AC. At 10 uA, 1 mA and 5 mA and at codes 0 and 31 the smallest margin is 82.6 deg at ss_cold, 82.7 deg at tt and 83.7 deg at ff_hot, always at 10 uA, where the crossover lies near 2 kHz. At 5 mA the crossover moves to 0.36 to 0.60 MHz with 108 to 113 deg.

