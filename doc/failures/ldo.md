# ldo design failures

The regulator is an nMOS pair (VREF against FB) with nMOS cascodes and a cascoded pMOS mirror, driving
the gate of a 100 um pMOS pass device. The compensation capacitor is split between the two cascode
sources. VCORE falling pulls the pass gate down through the nMOS cascode, and VCORE rising pushes it up
through the pMOS cascode, so a load step in either direction moves the gate without waiting for the tail
current. A 420 kohm and 0.7 pF network from the gate to VRECT damps the inner loop. The tail is 3.5 uA
and the bleed on VCORE 2.5 uA, both from one nMOS mirror. The loop is checked by benches/ldo.sp and,
while sizing, by design/size_ldo.py.

## Figures

Schematic, `signoff sim signoff/cerap.toml ldo --corner C`, 2026-12-24. The dips and overshoots are
the switched-resistor load stepping with 1 us gate edges, from 0 and from 10 uA to 200 uA and back.

| Corner, rail | VCORE min / max (V) | PM (deg) | GM (dB) | PSRR 250 kHz (dB) | dip / overshoot from 0 (mV) | dip / overshoot from 10 uA (mV) | ldo and bias current (uA) |
|---|---|---|---|---|---|---|---|
| tt 2.0 V | 1.175 / 1.209 | 85.9 | 20.6 | 31.6 | 20.1 / 14.4 | 14.8 / 13.3 | 7.40 |
| tt 3.4 V | 1.177 / 1.208 | 86.1 | 20.7 | 31.3 | 17.9 / 13.0 | 13.2 / 11.9 | 8.15 |
| ss_cold 2.0 V | 1.173 / 1.212 | 86.3 | 21.2 | 33.2 | 22.5 / 16.1 | 16.2 / 14.7 | 5.99 |
| ss_cold 3.4 V | 1.176 / 1.210 | 86.6 | 21.2 | 33.6 | 19.8 / 14.2 | 14.2 / 12.9 | 6.66 |
| ff_hot 2.0 V | 1.176 / 1.208 | 85.2 | 20.5 | 29.4 | 18.3 / 13.6 | 13.6 / 12.1 | 9.23 |
| ff_hot 3.4 V | 1.178 / 1.207 | 85.3 | 19.3 | 28.9 | 16.4 / 12.5 | 12.3 / 10.9 | 10.06 |

With 10 mismatch samples at each corner and both rails, VCORE stays within 1.171 and 1.215 V. At the
crossings (ss at 60 C, ff at 0 C) VCORE stays within 1.1713 and 1.2124 V. VCORE sits about 5 mV under
1.2 V in this bench, because the bias block's 0.5 uA flows through the bench's 10 kohm reference
resistance. The whole macro draws 11.44 uA at a 2.5 V rail at tt (iq bench).

## Load steps left the regulation window

The first cut held VCORE within 0.2 mV over a DC sweep, and the rows read that sweep alone. Stepping
the switched-resistor load of benches/common/load.sp showed the real response
(`signoff sim ... ldo`, every corner). The kit nMOS switch turns the 6 kohm branch on in about 0.3 us
of its 1 us gate ramp. VCORE then dipped 85 mV and overshot 205 to 272 mV from zero load, and 67 mV and
140 to 221 mV from 10 uA.

There were two causes. On a falling load, only the mirror output (at most the 1.5 uA tail) could pull
the pass gate up, because the nMOS cascode simply turned off. On both edges the 5 pF damping capacitor
behind 52 kohm had to be recharged by the pass gate's full swing.

The following attempts were run at tt and 2.0 V with the new bench:

| Change | Dip / overshoot from 0 (mV) | Result |
|---|---|---|
| Cc 29 to 45 pF | 83 / 206 | no effect |
| Pass device 400 um | 85 / 167 | overshoot a little lower |
| Damping 104 kohm, 2.5 pF | 60 / 87 | better, PM 104 deg |
| No damping | 25 / 22 | unstable, PM -10 deg |
| pMOS cascode with its own Cc, damping 208 kohm, 1.25 pF | 71 / 60 | overshoot solved, dip not |
| The same with a 3 uA tail and a 100 um pass device | 46 / 31, ff_hot 103 / 132 | pMOS cascode in triode at ff_hot |

The design now uses a cascoded mirror with the second half of Cc on the pMOS cascode's source (y1),
a 3.5 uA tail, a 100 um pass device and 420 kohm with 0.7 pF of damping. The larger tail raises the
cascode transconductance, which sets how fast the inner loop answers a step.

## The pMOS cascode needs its own gate bias and filter

Two problems appeared on the way to the final circuit.

- With the cascode gate from a 0.5 um by 20 um diode, the mirror output was squeezed at ff_hot and
  2.0 V. The pass gate sits only 0.45 V under the rail there at zero load, and the cascode was left
  with 16 mV across it. A 0.5 um by 2 um diode at 0.25 uA leaves 0.16 to 0.21 V across the mirror and
  at least 0.24 V across the cascode at every corner.
- Rail rejection at 250 kHz fell from 33 dB to 7 dB, because y1 followed the rail and Cc coupled it
  onto VCORE. A 1 Mohm and 5 pF filter on the cascode gate raised it to 16 dB. Putting each pMOS
  cascode's body on its own source removed the rest, which came through the body effect, and the
  rejection is back at 29 to 34 dB.

## Earlier failures

- **Inner-loop peaking.** Cc into a cascode source forms a second loop (VCORE, Cc, cascode, pass gate)
  that peaked above the crossover and was unstable at 200 uA. A resistive gate node at those
  frequencies (the damping network) fixed it. The bench takes the last 0 dB crossing and prints the gain
  margin `gm_db`, so peaking of this kind shows.
- **Unloaded VCORE rose to the rail while disabled.** The off pass device's leakage charged it. A weak
  pull-down on VCORE, on only while disabled, holds it at 20 uV at most.
- **Bench pitfalls.** The loop-break inductor and capacitor are shrunk before the transient so that FB
  follows VCORE. Each AC result is passed on through `set`, because `let` vectors belong to one plot.

## Rejection read with the loop open

The ldo bench read the rail rejection while the loop was still broken at FB for the loop-gain runs
(1 GH to VCORE, 1 F to the test source), so below the crossover it gave the open-loop figure: 7.2 dB
at 10 kHz at tt. The bench now closes the loop before the rejection run, and reads 29.5 dB at
10 kHz and 32.6 dB at 250 kHz at tt with a 2.0 V rail (`signoff sim` run, 2026-12-24). The 250 kHz
figure had been about 1 dB low, so the regulator's rows and budgets were not affected.

## Open

- The inner loop is lightly damped above a few MHz, because the 420 kohm damping resistor no longer
  dominates the pass gate's impedance above about 2 MHz. In the ldo bench's AC run with the rail as the
  source (200 uA, main loop broken at FB, as the bench then ran it), the rejection fell to 0.8 dB at
  8.4 MHz at tt and to 0 dB at ss_cold, against 18 dB at 4 MHz in the first cut. With the loop closed
  it falls to 1.4 to 1.8 dB at 8.9 MHz at tt and 0.7 to 1.5 dB at 7.9 to 8.9 MHz at ss_cold (rails of
  2.0 and 3.4 V, `signoff sim` runs of the ldo bench, 2026-12-24). A load step rings at 8 to 9 MHz
  for about three cycles. Under full field the core rail error is 1.85 % at tt, 1.93 % at ss_cold and
  1.47 % at ff_hot (top bench, 2026-12-24), against 0.96 % at tt with the first-cut regulator and the
  same other blocks. These attempts were made:

  | Change | Lowest rejection, 200 uA, tt (dB) | Dip from zero load, tt (mV) | Result |
  |---|---|---|---|
  | 0.25 pF directly from the gate to VRECT | about 17 | 34 | dip too large at ss_cold (39 mV) |
  | Damping 104 kohm with 0.7 pF | 7.3 | 27 | dip too close to the limit |
  | Damping 210 kohm with 1.3 pF, tail 4 uA | 7.5 (7.2 to 7.5 over the corners) | 22 | rows met in the ldo bench, but the startup bench (tt, ss_cold), one reset_cases run (tt, 1 ms ramp) and 3 of 16 por mismatch runs stopped with a timestep too small, so it was reverted |

- The pass oxide reaches 3.41 V at a 3.4 V rail while the gate is held at VRECT and VCORE is at 0.
- The bench's 100 pF is an ideal capacitor, and the pass device has as and ad from a 10-finger guess.
- Area: two 22 pF and one 5 pF MIM capacitors, and about 3500 squares of rppd.
