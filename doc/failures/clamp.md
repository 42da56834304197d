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
