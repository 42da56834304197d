# ldo design failures

The regulator is an nMOS pair (VREF against FB) with nMOS cascodes and a cascoded pMOS mirror, driving
the gate of a 100 um pMOS pass device. The compensation capacitor is split between the two cascode
sources, 41 pF on the nMOS side (ref_drain) and 2.7 pF on the pMOS side (mirror_out). VCORE falling pulls
the pass gate down through the nMOS cascode, and VCORE rising pushes it up through the pMOS cascode, so a
load step in either direction moves the gate without waiting for the tail current. A 150 kohm and 0.7 pF
network from the gate to VRECT damps the inner loop. The pMOS cascode gate comes from a diode at 1 uA
through a 1 us filter to VSS. The tail is 4 uA and the bleed on VCORE 2.5 uA, both from one nMOS mirror.
The loop is checked by benches/ldo.sp and, while sizing, by design/size_ldo.py. The regulator on a moving
rail is checked by benches/reset_cases.sp and benches/field_sag.sp.

## Figures

Schematic, `signoff sim signoff/cerap.toml ldo --corner C --samples 0`, 2026-12-25. The dips and
overshoots are the switched-resistor load stepping with 1 us gate edges, from 0 and from 10 uA to
200 uA and back.

| Corner, rail | VCORE min / max (V) | PM (deg) | GM (dB) | PSRR 250 kHz (dB) | dip / overshoot from 0 (mV) | dip / overshoot from 10 uA (mV) | ldo and bias current (uA) |
|---|---|---|---|---|---|---|---|
| tt 2.0 V | 1.173 / 1.214 | 102.1 | 18.9 | 28.3 | 22.3 / 18.4 | 17.0 / 16.0 | 8.65 |
| tt 3.4 V | 1.175 / 1.212 | 101.9 | 19.3 | 29.0 | 19.9 / 16.5 | 15.2 / 14.3 | 9.57 |
| ss_cold 2.0 V | 1.171 / 1.217 | 102.5 | 19.5 | 27.8 | 24.8 / 20.8 | 18.6 / 18.0 | 6.99 |
| ss_cold 3.4 V | 1.174 / 1.214 | 102.2 | 19.8 | 28.9 | 21.7 / 18.4 | 16.4 / 15.8 | 7.82 |
| ff_hot 2.0 V | 1.174 / 1.211 | 101.2 | 18.7 | 28.4 | 20.3 / 16.4 | 15.6 / 14.5 | 10.79 |
| ff_hot 3.4 V | 1.176 / 1.209 | 101.2 | 17.2 | 29.0 | 18.1 / 14.8 | 14.0 / 13.0 | 11.82 |

With 10 mismatch samples at tt and both rails (`--samples 10`), VCORE stays within 1.1705 and 1.2162 V.
VCORE sits about 5 mV under 1.2 V in this bench, because the bias block's 0.5 uA flows through the
bench's 10 kohm reference resistance. The whole macro draws 12.75 uA at a 2.5 V rail at tt (iq bench).

## The core rail followed a falling rail

Once the field stops, the 200 uA load drains the 10 nF at about 24 mV/us. The core rail then left
1.236 V with the rail still at 2.39 V and followed the rail up to 1.85 V (2.04 V at tt and 0 C) until
REF_OK fell at a 1.79 V rail. POR_N, in the VCORE domain, rose with it.

The cause was the pMOS cascode gate. It was filtered to VSS over 5 us and fed from a diode at 0.25 uA,
while the mirror has only about 0.2 V between the rail and mirror_out. On a rail falling at 25 mV/us the
filter lagged by about 0.12 V, and the filter's own discharge current (about 0.12 uA) starved the
diode, which added more. The mirror went into triode, its gate collapsed to 0.45 V, and the pull-up of
the pass gate was lost. The VREF side of the pair then pulled the gate down, so the pass device turned
fully on and VCORE followed the rail.

Mending the filter alone showed two more faults in the coil-driven bench (benches/field_sag.sp).

- When the field returns, the rail climbs about 1 V in 8 us. Mirror_out has to follow it, and the
  22 pF of rising-side Cc between mirror_out and VCORE took most of the mirror's current and pushed
  VCORE up. The same happened in the ripple's troughs during start-up, while the clamp still holds
  code 0.
- The rectifier's edges lift the rail at up to 2.6 V/us. The rail-to-VCORE gain peaked at -2 dB near
  9 MHz (the lightly damped inner loop noted under Open), so each edge kicked VCORE by tens of mV.

These changes were made:

| Change | Effect |
|---|---|
| Cascode gate filter 1 Mohm and 1 pF (1 us) instead of 5 pF | lag of about 25 mV at 25 mV/us |
| Cascode gate diode 2 um wide at 1 uA instead of 0.5 um at 0.25 uA | the filter's current no longer starves it |
| Cc 41 pF on ref_drain and 2.7 pF on mirror_out instead of 22 pF each | a moving rail couples less onto VCORE |
| Damping resistor 150 kohm instead of 420 kohm | rail-to-VCORE peak at -11 dB instead of -2 dB |
| Tail 4 uA instead of 3.5 uA | wins back the load-step dip that the smaller damping resistor costs |

The 250 kHz rejection falls from about 32 dB to about 28 dB, because the shorter filter passes more of
the ripple onto mirror_out. The regulator draws 0.4 uA more in the tail and 0.75 uA more in the
cascode gate diode.

The following were tried on the coil-driven case at tt (code 25, the field_sag deck run with ngspice by
hand with the earlier Schmitt capacitor and bench reference, 2026-12-25). The figure is the highest VCORE
over the run.

| Variant | Highest VCORE (V) | Result |
|---|---|---|
| Regulator before this change | 1.280 | fails at start-up |
| 5 us filter, 1 uA diode | 1.255 | the forced 25 mV/us fall passes, the field's return does not |
| 3.3 us filter, a pMOS that lets the cascode gate catch up with a rising rail, a diode from the rail to mirror_out, Cc 38 and 5.5 pF | 1.247 | start-up edges too high |
| No filter | 1.283 | ripple reaches VCORE through mirror_out |
| 0.25 pF from the pass gate to VRECT | 1.246 | no gain |
| 1 us filter, damping 200 kohm, Cc 38 and 5.5 pF | 1.230 | met at tt, 1.236 V at ss_cold |
| Cc 22 pF each side with that filter and damping | 1.280 | the field's return lifts VCORE |

The catch devices were dropped once the filter was 1 us, because they no longer changed the result.

After the change, `signoff sim signoff/cerap.toml BENCH --corner C --samples 0` gave these figures
(2026-12-25). The falling-rail case of reset_cases drives its rail source from 3.4 V down to 1.5 V and
back at 25 mV/us with 200 uA and code 31. Field_sag runs at code 25 and restores the field once the rail
has sagged to 2.25 V.

| Figure (V) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| reset_cases, highest VCORE over the 2.4 V sag run | 1.194 | 1.195 | 1.193 | at most 1.236 |
| reset_cases falling rail, highest VCORE while released | 1.197 | 1.198 | 1.195 | at most 1.236 |
| reset_cases falling rail, lowest VCORE while released | 1.183 | 1.182 | 1.182 | at least 1.164 |
| reset_cases falling rail, highest VCORE at any time | 1.197 | 1.198 | 1.195 | at most 1.236 |
| field_sag, highest VCORE at any time | 1.224 | 1.229 | 1.218 | at most 1.236 |
| field_sag, lowest POR_N after release | 1.189 | 1.190 | 1.188 | at least 0.6 |

With the regulator from before the change, the same tt decks gave 1.261 V over the 2.4 V sag run,
2.141 V while released on the falling rail and 1.274 V in field_sag (at start-up). Those were the decks
of the tt runs above with the earlier ldo cell put back, run with `ngspice -b run.sp` in copies of the
run folders (2026-12-25).

The margin is smallest in field_sag at ss_cold, at the field's return. If you change the cascode gate
filter, the compensation split or the damping, run field_sag at every corner as well as the ldo bench.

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
- Rail rejection at 250 kHz fell from 33 dB to 7 dB, because mirror_out followed the rail and Cc
  coupled it onto VCORE. A 1 Mohm and 5 pF filter on the cascode gate raised it to 16 dB. Putting each
  pMOS cascode's body on its own source removed the rest, which came through the body effect, and the
  rejection was back at 29 to 34 dB. The filter is now 1 us, for the reason given under The core rail
  followed a falling rail.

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

- The inner loop is still lightly damped near 9 MHz, and a load step rings there. With the 420 kohm
  damping resistor the closed-loop rail-to-VCORE gain at 200 uA peaked at -1.8 dB near 9 MHz at tt.
  With 150 kohm it peaks at -11.4 dB (AC deck of the regulator, bias and enables with a 2.5 V rail, run
  by hand with ngspice, 2026-12-25). Earlier attempts with the old compensation split:

  | Change | Lowest rejection, 200 uA, tt (dB) | Dip from zero load, tt (mV) | Result |
  |---|---|---|---|
  | 0.25 pF directly from the gate to VRECT | about 17 | 34 | dip too large at ss_cold (39 mV) |
  | Damping 104 kohm with 0.7 pF | 7.3 | 27 | dip too close to the limit |
  | Damping 210 kohm with 1.3 pF, tail 4 uA | 7.5 (7.2 to 7.5 over the corners) | 22 | rows met in the ldo bench, but the startup bench (tt, ss_cold), one reset_cases run (tt, 1 ms ramp) and 3 of 16 por mismatch runs stopped with a timestep too small, so it was reverted |

- The pass oxide reaches 3.41 V at a 3.4 V rail while the gate is held at VRECT and VCORE is at 0.
- The bench's 100 pF is an ideal capacitor, and the pass device has as and ad from a 10-finger guess.
- Area: MIM capacitors of about 41, 2.7, 1 and 0.7 pF, and about 4400 squares of rppd.

## Layout

The regulator is drawn by layout/ldo.py and signed off on its own by `signoff run signoff/ldo.toml`.

### One MIM of 163 um was refused

The kit's DRC allows at most 5625 um2 in one MIM (MIM.g), and the 41 pF capacitor on ref_drain was one
square of 163.2 um. Parallel MIMs cannot match one square in LVS, because netgen adds both the area and
the perimeter of parallel capacitors. The schematic now holds the capacitor as six equal squares of
66.63 um in parallel (xcomp_ref1 to xcomp_ref6), with the same total area. Their extra edge adds
a few tens of fF to the 41 pF.

### Floating resistor dummies stopped the operating point

The first extracted netlist gave the load bench a singular matrix and a core rail of up to 2.1 V at
ff_hot. The two dummy pieces between the filter and the damping resistor were shorted to each other
but tied to nothing. The link was also drawn at the height of the filter's upper heads, which lie
1.25 um above the damping resistor's. The inner dummies are now joined at their lower heads, which
share a height, and tied to VSS on Metal2.
