# Cerap

Cerap is a power-entry hard macro on IHP SG13G2 for a battery-free sensor tag. A 125 kHz coil feeds a
full-wave active rectifier that charges the rail VRECT on an external 10 nF capacitor. A trimmed
diode-string-triggered shunt clamp holds VRECT below 3.6 V, a low-dropout regulator makes the 1.2 V core
rail VCORE, and a hysteretic comparator holds the tag in reset until VCORE is in regulation.

```
 coil LA ──┬──────────────┐                            ┌──── VCORE (1.2 V, 100 pF on chip)
 (125 kHz) │  rect        │ VRECT (10 nF external)     │
 coil LB ──┴─ active ─────┼───────┬──────────┬─────────┤ ldo
              diodes      │       │          │         │ pMOS pass, Cc into a cascode node
                          │  clamp_core    bias ◄── VREF
                          │  3 pMOS diodes   │ (rppd)         por ──► POR_N (VCORE domain)
                          │  R3 + 5 trims    │                 ▲
              TRIM[4:0] ──┼──► nMOS shunt    │   TEST, REF_OK ──► ctl ──► enables
                         VSS
```

The clamp is the part that sets Cerap apart. Three diode-connected sg13_hv pMOS, each in its own n-well
with its body tied to its source, feed the tapped rppd resistor R3 to VSS. The gate of a 12 mm sg13_hv
nMOS shunt sits on top of R3, so the shunt stays off until the rail passes the string's voltage. No
junction is forward-biased into the substrate, so the string has none of the vertical pnp leakage of a
junction-diode string ("On-Chip ESD Protection Design by Using Polysilicon Diodes in CMOS Process",
Section III and the Appendix). Five switches short binary-weighted segments at the foot of R3. The
turn-on voltage follows the logarithm of R3, so the steps grow from about 6 mV at code 0 to about
100 mV at code 31, and code 0 is the lowest turn-on. An 8 pF MIM capacitor from the rail to the shunt
gate lets the gate follow the rectifier's pulses in full field, which the string's fraction of a
microamp cannot do. It passes no DC, so the string and R3 alone set the turn-on, the trim and the
leakage.

## Results

Every figure below was made by `bash .ci/run` in a fresh clone on 2026-12-24, which ran
`signoff run signoff/cerap.toml` (timing in doc/ci_time.rst). No block is drawn yet, so the rows
that the specification calls "Extracted" are judged on the schematic. "Transistors" marks a row of the whole macro as transistors.

| Row | Limit | At tt | Worst (where) | Range over corners | Status |
|---|---|---|---|---|---|
| Clamp rail at 5 mA, trimmed code | at most 3.6 V | 3.340 V | 3.396 V (ff_hot) | 3.340 to 3.396 V | met, schematic |
| Clamp turn-on at 1 uA after trim, 27 C | 2.74 to 2.86 V | 2.788 V (code 25) | 2.782 V (ss_cold) | 2.782 to 2.797 V | met, schematic |
| The same with mismatch, 20 samples at tt | 2.74 to 2.86 V |  | 2.767 V (sample 18) | 2.767 to 2.793 V | met, schematic |
| Clamp leakage at 2.2 V, trimmed code | at most 250 nA | 35.5 nA | 143.5 nA (ff_hot) | 8.9 to 143.5 nA | met, schematic |
| Core rail over 0 to 200 uA, rail 2.0 and 3.4 V | 1.164 to 1.236 V | 1.195 V | 1.194 V (ff_hot, 3.4 V) | 1.194 to 1.196 V | met, schematic |
| The same with mismatch, 10 samples | 1.164 to 1.236 V |  | 1.193 V | 1.193 to 1.198 V | met, schematic |
| Regulator phase margin, 0 to 200 uA | at least 45 deg | 94.5 deg | 92.0 deg (ff_hot, 2.0 V) | 92.0 to 96.5 deg | met, schematic |
| Rail minimum, weak field, 200 uA, code 0 | at least 2.2 V | 2.652 V | 2.326 V (ff_hot) | 2.326 to 2.692 V | met, schematic |
| Release from zero field, weak field | at most 500 us | 201 us | 213 us (ss_cold) | 196 to 213 us | met, schematic |
| Core rail at release, weak field | 1.164 to 1.236 V | 1.192 V | 1.1905 V (ff_hot) | 1.1905 to 1.193 V | met, schematic |
| Lowest POR_N after release and the 200 uA step | at least 0.6 V | 1.132 V | 1.128 V (ff_hot) | 1.128 to 1.138 V | met, schematic |
| Release with the rail forced at 2.0 and 3.4 V | at most 500 us | 237 / 177 us | 251 us (ss_cold, 2.0 V) | 161 to 251 us | met, schematic |
| Core rail at release, rail forced | 1.164 to 1.236 V | 1.193 V | 1.192 V (ff_hot, 2.0 V) | 1.192 to 1.194 V | met, schematic |
| Lowest POR_N after release, rail forced | at least 0.6 V | 1.131 V | 1.128 V (ff_hot, 2.0 V) | 1.128 to 1.136 V | met, schematic |
| Core rail at release, rail forced, 8 mismatch samples at 2.0 and 3.4 V | at least 1.164 V |  | 1.188 V in the 15 runs that finished | 1.188 to 1.195 V | not measured: one run stalls (signoff/pending) |
| Quiescent current at 2.5 V, tt | at most 15 uA | 8.38 uA | 8.38 uA | | met, schematic |
| Core rail error, full field from zero, tt | at most 3 % | 0.93 % | 0.93 % | | met, transistors |
| Core rail error, full field from zero, every corner | at most 3 % | 0.93 % | 1.00 % (ff_hot) | 0.88 to 1.00 % | met, transistors |
| Model rail at 5 mA against the extracted clamp | at most 25 mV |  | | | not built (signoff/pending) |
| Stretch: turn-on within 2.80 V +- 30 mV | 2.77 to 2.83 V | 2.788 V | 2.782 V (ss_cold) | 2.782 to 2.797 V | met, schematic |
| Stretch: leakage below 100 nA | at most 100 nA | 35.5 nA | 143.5 nA (ff_hot) | 8.9 to 143.5 nA | missed, schematic (gates nothing) |

The project's own rows, in the same run:

| Row | Limit | At tt | Worst (where) | Range over corners | Status |
|---|---|---|---|---|---|
| Smallest turn-on step over the 32 codes | at least 1 mV | 5.7 mV | 5.5 mV (ff_hot) | 5.5 to 6.1 mV | met, schematic |
| Test-mode reading against the bare clamp core | at most 2 mV | 0.07 mV | 0.32 mV (ff_hot) | 0.04 to 0.32 mV | met, schematic |
| Rail peak in full field, trimmed code after release | at most 3.6 V | 3.530 V | 3.581 V (ff_hot) | 3.482 to 3.581 V | met, transistors |
| Largest of rail, LA, LB, LA - LB in full field | at most 3.6 V | 3.650 V | 3.690 V (ff_hot) | 3.621 to 3.690 V | missed (signoff/pending) |
| The same with REF_OK held low | at most 3.6 V | 3.217 V | 3.422 V (ss_cold) | 2.923 to 3.422 V | met, transistors |

Other figures of the clamp bench at 27 C: the trim chose code 25 at tt, 12 at ss_cold and 30 at
ff_hot, and the untrimmed turn-on at code 0 spans 2.25 V (ff) to 2.69 V (ss), 2.47 V at tt. The plots
doc/trim_law.png and doc/clamp_iv.png show the law and the I-V of the schematic clamp core.

## Use

You need the tools of the IHP SG13G2 `chip` machine: ngspice 45 with the kit under `$PDK_ROOT`
(`/opt/pdk`), GNU make, Python 3 with venv, and `signoff`. `signoff` is the project's sign-off: only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment and simulates the whole macro at tt from zero field to regulation (bench `top`), printing its figures |
| `make check` | What CI runs: the project's tests (`pytest`), `signoff run` on every configuration in signoff/, and the pending list |
| `make sim BENCH=clamp CORNER=ss_cold` | One bench at one corner |
| `make tables` | gm/ID tables of the sg13_hv devices into build/gmid |
| `make test` | The project's tests alone |

The test command of the project is `make check`; `.ci/run` installs what it needs and calls it.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| LA, LB | analog in | coil | Rectifier inputs, differential, up to 12 V peak open circuit |
| VRECT | supply out | rail | Rectified rail, 10 nF external capacitor to VSS |
| VCORE | supply out | 1.2 V | Core rail, 0 to 200 uA, 100 pF on chip placed by the tag |
| VREF | analog in | 1.2 V | Reference from the tag's bandgap, 0 V or undriven in test mode |
| REF_OK | digital in | VRECT | High while VREF is within 1 % of its value |
| POR_N | digital out | VCORE | Reset, low while asserted and whenever VCORE is absent |
| TRIM[4:0] | digital in | 1.2 V | Clamp trim code, 0 while the tag's logic is in reset |
| TEST | digital in | VRECT | Tied to VRECT by the tester: regulator, reset, bias and rectifier comparators off |
| VSS | ground | | Substrate and ground |

TRIM, TEST and REF_OK must be driven, because none has a pull resistor whose current would flow in
the trim measurement.

## Production trim

At 27 C, in test mode with the coil inputs open and VREF at 0 V, the tester forces 1 uA into VRECT and
reads the rail. `trim/cerap_trim.py` asks for readings as `read CODE` on its output and takes
`CODE VOLTS` lines on its input. It repeats each reading until two agree within 1 mV, keeps each bit
from the MSB down while the rail stays at or below 2.78 V, compares the result with the next code up
and keeps the nearer (the lower on a tie), then reads that code again. A part whose final reading lies
outside 2.74 to 2.86 V fails with its own result (`FAIL code N volts V`, exit 1). A missing, repeated,
non-numeric or out-of-range reading, a reading that does not settle, or a rail that falls as the code
rises is rejected (`REJECT reason`, exit 2), and no code is returned. The clamp and top benches run the
same program with ngspice as the tester.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and the top level cerap.spice with estimated wire loads |
| benches/ | ngspice decks, the command benches clamp.py and top.py, and the bench fixtures in benches/common |
| design/ | gm/ID table generator and sizing scripts |
| trim/ | The production trim program |
| tests/ | Known-answer tests of the trim program |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design failures and the CI time record |
