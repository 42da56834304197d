# ldo: failures met while designing, and what is still open

First cut, schematic only (cells/ldo.spice, bench benches/ldo.sp, loop check design/size_ldo.py).

## What failed on the way, and the fix that stands

1. **Inner-loop peaking with Cc into the cascode node (unstable at 200 uA).** With Cc from VCORE into
   x1 (source of the output-side nMOS cascode) and nothing else on the pass gate, the loop
   VCORE -> Cc -> cascode -> pass gate -> pass device -> VCORE is two integrators (C_G and C_L). Its only
   damping is the pole gm_c/Cc, so it forms a complex pair with
   zeta ~ (C_L+Cc)/(2 Cc) * sqrt(gm_c C_G / (gm_p C_L)), about 0.1 at zero load and about 0.02 at 200 uA.
   The main loop's first crossover looked fine (PM 110 deg at about 130 kHz), but the loop gain came back
   above 0 dB at 1 to 7 MHz. At 200 uA it had +5 dB at -180 deg (gain margin -5 dB, unstable), at every
   corner. A check that takes only the first 0 dB crossing (`when tdb=0 fall=1`) cannot see this.
   Fixes tried in design/size_ldo.py (the harness that came before it):
   - 10 pF from the gate to VRECT only: PM 7 deg at 200 uA, so no good.
   - 1 pF gate-to-VCORE Miller cap: stable, but this is the DR3 ripple path, so rejected.
   - **Rd in series with Cd from the gate to VRECT** (kept): the gate node is resistive near the inner
     loop's crossover, so the inner loop stays a single integrator. Sweep: 20k/20p PM 47 to 52 deg;
     40k/10p PM 73 to 83 deg; **52k (rppd 1u x 200u) / 5 pF (cmim 58u x 58u)** PM 92 to 97 deg and
     GM 24 dB or more at every corner and load. 2.5 pF gives more PM but only 18.5 dB of GM.
   The bench now takes the **last** 0 dB crossing (`fall=last`) and also prints `gm_db`, the largest loop
   gain where the phase is past -180 deg, so peaking like this shows up.
2. **Zero-load PM was only 48 deg** with tail 2 uA and bleed 2 uA (20k/20p damping), because the output
   pole gm_p/C_L sat near the crossover. Tail 1.5 uA and bleed 2.5 uA (same mirror, same 5 uA total)
   fixed it.
3. **An unloaded VCORE went to the rail while disabled.** With the pass gate at VRECT and the bleed off,
   the off pass device's leakage charged a VCORE with no load up to VRECT in a DC solution
   (vcore_dis_v = 3.4 V). Fix: a weak pull-down on VCORE (hv nMOS 0.5u/2u, gate ENB), on only while the
   block is disabled. Now vcore_dis_v is 20 uV at most, and the rail draws 1.5 nA at ff_hot 3.4 V
   (0.01 nA at tt 2.5 V).
4. Bench pitfalls (fixed): (a) the loop-break L/C froze FB in the transient, so it is changed to 1 nH/1 fF
   before the tran; (b) a current-source load drove VCORE negative while disabled, so the transient load
   is now a B-source that fades below 0.2 V; (c) `let` vectors belong to one plot, so the three AC results
   go through `set ... = $&vec`; (d) a `{param}` inside .control turns into a vector, so none is used
   there.

## Figures (signoff sim, schematic, --samples 0)

| run | vcore min/max V | pm_deg | gm_db | ugf kHz | psrr 250k / 1M dB | dip mV | overshoot mV | iq uA |
|---|---|---|---|---|---|---|---|---|
| tt 2.0 | 1.1951 / 1.1952 | 94.5 | 25.6 | 104 | 32.9 / 25.6 | 36 | 68 | 5.12 |
| tt 2.5 | 1.1951 / 1.1952 | 94.6 | 25.2 | 107 | 34.0 / 26.3 | 35 | 65 | 5.31 |
| tt 3.4 | 1.1951 / 1.1952 | 94.8 | 24.7 | 111 | 34.3 / 26.9 | 33 | 60 | 5.62 |
| ss_cold 2.0 | 1.1960 / 1.1961 | 96.4 | 24.2 | 84 | 32.3 / 25.0 | 37 | 87 | 4.15 |
| ss_cold 3.4 | 1.1960 / 1.1960 | 96.5 | 25.2 | 91 | 34.1 / 26.4 | 34 | 74 | 4.60 |
| ff_hot 2.0 | 1.1940 / 1.1942 | 92.0 | 25.4 | 128 | 33.3 / 26.1 | 36 | 57 | 6.37 |
| ff_hot 3.4 | 1.1940 / 1.1942 | 92.4 | 26.5 | 138 | 34.4 / 27.3 | 33 | 52 | 6.93 |

Mismatch (10 samples, tt, ss_cold and ff_hot at 2.0 and 3.4 V): VCORE from 1.1917 to 1.1990 V. VCORE
sits about 5 mV under 1.2 V because the bias resistor's 0.5 uA flows through the bench's 10 kohm
reference resistance (VREF = 1.195 V). The pass oxide peaks at 3.41 V at a 3.4 V rail, with the gate held
at VRECT while VCORE is at 0. Start-up takes 5.8 to 7.2 us from EN rising to VCORE at 1.18 V, with no
overshoot. One deck run takes about 5 s.

## Open

- **Overshoot when the load drops (200 to 10 uA, 1 us edge): 52 to 87 mV**, worst at ss_cold and 2.0 V
  (VCORE 1.28 V). The pass gate can only be pulled up by the mirror output (at most the 1.5 uA tail) into
  Cd + C_gs. No locked row sees it today. If a row or the core needs less, the options are a larger Cc/Cd
  ratio, a larger tail, or a class-AB pull-up on the gate.
- iq_ldo_ua (the ldo's rail current plus bias, at zero load) is 5.3 uA at tt 2.5 V against the 5.0 uA
  budget. The extra comes from channel-length modulation in the pMOS mirrors, and ff_hot 3.4 V reaches
  6.9 uA because it tracks the bias current (0.63 uA).
- The DC error is set by the pair's offset alone (sigma 1.5 mV in 10 samples, so 3 sigma about 4.5 mV); the systematic
  error is under 0.2 mV.
- Area: Cc 29 pF (cmim 140u x 140u) plus Cd 5 pF (58u x 58u), a 200u/0.5u pass device, and 200 squares
  of rppd.
- The bench's 100 pF is an ideal capacitor. The pass device has as/ad from a 10-finger layout guess.
