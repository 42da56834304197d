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

The rest of the macro is plain. The rectifier's pass devices (3.6 mm a side) conduct only while
their common-gate comparators see the coil input above VRECT, and an nMOS floor device holds each coil
input at VSS when there is no field. The regulator's nMOS pair drives a cascoded pMOS mirror, and its
compensation is split between the two cascode sources, so a load step in either direction moves the
pass gate without waiting for the tail current. The reset needs REF_OK and the comparator before its
50 us delay, and its output edge is current limited so that POR_N stays within a millivolt of VSS.

Cerap has no clocked logic. TRIM[4:0] and TEST are static pins driven by the tag or the tester, so the
project has no logic testbench, no OpenROAD flow and no logic fault.

## Layout

Only the clamp core is drawn. layout/clamp_core.py draws it with gdstk (212 by 324 um, doc/clamp_core_layout.png).
Each string pMOS sits in its own n-well with an n+ ring to its source, and the three are placed in one p+
guard ring. R3 is 69 equal rppd units of 125 kohm (0.5 by 240.4 um), all in one orientation, with two
dummies at each end, so the fixed part and the five segments keep their 7, 2, 4, 8, 16 and 32 unit
ratios. The shunt is ten rows of 120 fingers, each row with a substrate tie row under it, and its rail
and ground run on split Metal4 spines. The 8 pF cap_cmim lies above the shunt.

signoff/clamp_core.toml signs the core off alone: the kit's DRC, an LVS match, and the `core` bench, which
trims Magic's extracted netlist at 27 C and reads the rail at 5 mA. layout/rules.py measures LU.b and
the wide-metal spacing rules on the same GDS (`make rules`). Magic extracts the shunt as 1200 single
fingers, which would make a full-field run take over 25 minutes, so the whole-macro benches simulate
build/gds/clamp_core.macro.spice instead. layout/macro_netlist.py writes it from Magic's netlist with
the fingers merged into the schematic's ten instances and the rppd body nets dropped, keeping 4115 of the
6081 fF. On the core bench the merged netlist reads the 5 mA rail 3 to 4 mV below Magic's own.

## Relations and model

model/relations.py holds the two relations of the clamp: the turn-on at 1 uA from the code (three
equal source-gate drops of the string at the current that leaves the shunt its share of 1 uA across
R3) and the leakage at a 2.2 V rail from the subthreshold currents of the string and the shunt
(doc/relations.rst). The `relations` bench fits them at each corner to single-device ngspice sweeps
of the string pMOS, one shunt part, one trim switch and one rppd unit, and checks them on the
extracted core over the 32 codes. In the CI run below the turn-on relation is within 1.9 to 3.9 mV
and the leakage relation within 0.9 to 5.8 %.

model/cerap.va is a Verilog-A model of the macro for system simulation, compiled by OpenVAF
(doc/model.rst). Its clamp is the same law, fitted by the `model` bench at each corner to the
extracted core from 1 uA to 10 mA at codes 0 and 31. At the code that the production trim then
chooses, with 5 mA shunted, the model's rail lies within 5.6 mV of the transistors' (3.3321 against
3.3376 V at tt, 3.3459 against 3.3448 V at ss_cold, 3.3883 against 3.3939 V at ff_hot, in the CI run
below). The model runs the first 320 us of full field in 0.2 s, where the transistors take 454 s
(single runs at tt that doc/model.rst names), and `make envelope` runs it through a 10 ms power-up with a 1 ms dropout (doc/envelope.png, not in CI).

doc/datasheet.md is the user guide for integrating Cerap, with its electrical characteristics and
curves from the CI run below.

## Results

The table and the figures below come from one run unless another run is named: `bash .ci/run` in a
fresh clone of commit 2080abe, started on 2026-12-24 with an empty HOME, which ran the project's 129 tests,
`signoff run signoff/cerap.toml` and `signoff run signoff/clamp_core.toml` in 32 min 4 s (231 min of
CPU) on 8 cores, over the aim of 30 minutes (doc/ci_time.rst). The macro's sign-off ended in SIGNOFF
OPEN, with 51 of 54 rows met, the three others listed in signoff/pending, and both planted circuit
faults caught. doc/results_table.py wrote the table from that run's build/signoff/cerap/spec/table.md.
signoff labels each row of the macro "on the schematic", because the blocks other than the clamp core
have no layout. The Netlist column says what each row simulated: every bench that holds the clamp core
simulates its extraction (the merged netlist described above), and only the ldo bench has no clamp
core. The rows that the specification calls "Extracted" are therefore judged on the drawn core, and
the rows it calls "Schematic" ran with the drawn core in place of the schematic one. The full-field
rows run the whole macro as transistors. The weak-field rows read the rail over 300 to 340 us, about
40 mV below the settled rail at ff_hot (benches/rect.sp), so they sit lower than in earlier runs.

| Row | Limit | Worst | Where | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| every corner: the rail with 5 mA shunted, at the code that the production trim chose at 27 C | at most 3.6 | 3.3955 V | ff_hot | 3.3392 to 3.3955 | extracted clamp core, other blocks schematic | met |
| 27 C, each process corner: turn-on voltage at 1 uA after the production trim | at least 2.74, at most 2.86 | 2.7813 V | ss_cold | 2.7813 to 2.7961 | extracted clamp core, other blocks schematic | met |
| 27 C, typical process with mismatch: turn-on voltage at 1 uA after the production trim | at least 2.74, at most 2.86 | 2.7658 V | tt sample 12 | 2.7658 to 2.7938 | extracted clamp core, other blocks schematic | met |
| turn-on at 1 uA within 2.80 V +- 30 mV after trim | at least 2.77, at most 2.83 | 2.7813 V | ss_cold | 2.7813 to 2.7961 | extracted clamp core, other blocks schematic | met (stretch, gates nothing) |
| every corner: clamp leakage at a 2.2 V rail, at the trimmed code | at most 250 | 143.59 nA | ff_hot | 8.908 to 143.59 | extracted clamp core, other blocks schematic | met |
| clamp leakage below 100 nA at a 2.2 V rail | at most 100 | 143.59 nA | ff_hot | 8.908 to 143.59 | extracted clamp core, other blocks schematic | missed (stretch, gates nothing) |
| every corner: lowest core rail over 0 to 200 uA loads with 100 pF on chip | at least 1.164 | 1.1733 V | ss_cold vdd=2.0 | 1.1733 to 1.1777 | schematic | met |
| every corner: highest core rail over 0 to 200 uA loads with 100 pF on chip | at most 1.236 | 1.2118 V | ss_cold vdd=2.0 | 1.2066 to 1.2118 | schematic | met |
| typical process with mismatch: lowest core rail over 0 to 200 uA loads | at least 1.164 | 1.1725 V | tt vdd=2.0 sample 3 | 1.1725 to 1.1801 | schematic | met |
| typical process with mismatch: highest core rail over 0 to 200 uA loads | at most 1.236 | 1.2121 V | tt vdd=2.0 sample 7 | 1.2056 to 1.2121 | schematic | met |
| every corner: smallest loop phase margin of the regulator over 0 to 200 uA loads with 100 pF | at least 45 | 85.201 deg | ff_hot vdd=2.0 | 85.201 to 86.568 | schematic | met |
| every corner: rail minimum, ripple included, with 2.8 V peak differential at the rectifier inputs and 200 uA load | at least 2.2 | 2.2795 V | ff_hot | 2.2795 to 2.6435 | extracted clamp core, other blocks schematic | met |
| every corner: time from zero field (2.8 V peak drive, 10 uA load) to reset release | at most 500 | 216.38 us | ss_cold | 192.44 to 216.38 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at reset release, lower bound of regulation | at least 1.164 | 1.1876 V | ff_hot | 1.1876 to 1.195 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at reset release, upper bound of regulation | at most 1.236 | 1.195 V | ss_cold | 1.1876 to 1.195 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N after release, through the 200 uA load step (released means above half of 1.2 V) | at least 0.6 | 1.1751 V | ff_hot | 1.1751 to 1.1806 | extracted clamp core, other blocks schematic | met |
| every corner: time from the rail's ramp to reset release, rail forced at 2.0 and 3.4 V | at most 500 | 259.6 us | ss_cold vdd=2.0 | 166.03 to 259.6 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at least 1.164 | 1.1915 V | ff_hot vdd=2.0 | 1.1915 to 1.1998 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | at most 1.236 | 1.1998 V | tt vdd=3.4 | 1.1915 to 1.1998 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N after release through the 200 uA load step, rail forced at 2.0 and 3.4 V | at least 0.6 | 1.1786 V | ff_hot vdd=2.0 | 1.1786 to 1.1812 | extracted clamp core, other blocks schematic | met |
| typical process with mismatch: core rail at reset release | at least 1.164 | 1.1905 V | tt vdd=2.0 sample 5 | 1.1905 to 1.2025 | extracted clamp core, other blocks schematic | met |
| typical: rail current at a 2.5 V rail with no field and no load, clamp included, taken from a transient | at most 15 | 11.438 uA | tt vdd=2.5 | 11.438 to 11.438 | extracted clamp core, other blocks schematic | met |
| typical: core rail error under full field (12 V open-circuit coil) from zero field with 200 uA load | at most 3 | 1.9002 % | tt | 1.9002 to 1.9002 | extracted clamp core, other blocks schematic | met |
| every corner: core rail error under full field (12 V open-circuit coil) from zero field with 200 uA load | at most 3 | 1.9918 % | ss_cold | 1.5081 to 1.9918 | extracted clamp core, other blocks schematic | met |
| Every corner: the Verilog-A model's rail at 5 mA shunted against the extracted clamp's, parameters from this corner's block simulations | at most 25 | 5.591 mV | tt | 1.097 to 5.591 | model against the extracted clamp core alone | met |
| typical process with mismatch: rail minimum in weak field with 200 uA load, because the comparators' offsets set the reverse current | at least 2.2 | 2.5319 V | tt sample 5 | 2.5319 to 2.56 | extracted clamp core, other blocks schematic | met |
| tt and ff at 0 C: highest rail under full field from zero, trimmed code loaded after release | at most 3.6 | 3.7456 V | ff_hot temp=0 | 3.6216 to 3.7456 | extracted clamp core, other blocks schematic | missed |
| tt and ff at 0 C: largest of the rail, LA, LB and LA - LB under full field from zero | at most 3.6 | 3.779 V | ff_hot temp=0 | 3.6609 to 3.779 | extracted clamp core, other blocks schematic | missed |
| 27 C, every corner: smallest step of the turn-on over the 32 codes, so the logarithmic law never turns over | at least 1 | 5.475 mV | ff_hot | 5.475 to 6.087 | extracted clamp core, other blocks schematic | met |
| 27 C, every corner: the test-mode reading of the whole macro against the bare clamp core at the trimmed code | at most 2 | 0.759 mV | ff_hot | 0.049 to 0.759 | extracted clamp core, other blocks schematic | met |
| every corner: highest rail under full field from zero, trimmed code loaded after release | at most 3.6 | 3.5974 V | ff_hot | 3.5042 to 3.5974 | extracted clamp core, other blocks schematic | met |
| every corner: largest of the rail, LA, LB and LA - LB under full field from zero | at most 3.6 | 3.6351 V | ff_hot | 3.5526 to 3.6351 | extracted clamp core, other blocks schematic | missed |
| every corner: largest of the rail, LA, LB and LA - LB under full field with REF_OK held low | at most 3.6 | 3.3613 V | ss_cold | 2.8569 to 3.3613 | extracted clamp core, other blocks schematic | met |
| every corner: time from EN rising to 0.35 uA out of the bias block, rail at 2.0 and 3.4 V | at most 5 | 0.04687 us | ss_cold vdd=3.4 | 0.01269 to 0.04687 | schematic | met |
| every corner: lowest POR_N over the start-up from zero field, release included | at least -0.1 | -0.00064978 V | ss_cold | -0.00064978 to -0.00045923 | extracted clamp core, other blocks schematic | met |
| every corner: highest POR_N from zero field until 1 us before release | at most 0.3 | 0.0034061 V | ss_cold | 0.0023213 to 0.0034061 | extracted clamp core, other blocks schematic | met |
| every corner: time from a 10 us rail ramp to vdd to reset release | at most 500 | 94.861 us | ss_cold | 64.737 to 94.861 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release after a 10 us rail ramp, lower bound of regulation | at least 1.164 | 1.1937 V | ff_hot | 1.1937 to 1.1949 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release after a 10 us rail ramp, upper bound of regulation | at most 1.236 | 1.1949 V | tt | 1.1937 to 1.1949 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N after release, 10 us rail ramp | at least 0.6 | 1.1919 V | ff_hot | 1.1919 to 1.1942 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N over the run, 10 us rail ramp | at least -0.1 | -0.00061019 V | ss_cold | -0.00061019 to -0.00016753 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release during a 1 ms rail ramp, lower bound of regulation | at least 1.164 | 1.1929 V | ff_hot | 1.1929 to 1.1951 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release during a 1 ms rail ramp, upper bound of regulation | at most 1.236 | 1.1951 V | ss_cold | 1.1929 to 1.1951 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N after release, 1 ms rail ramp | at least 0.6 | 1.1917 V | ff_hot | 1.1917 to 1.1942 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N over the run, 1 ms rail ramp | at least -0.1 | -0.00058531 V | ff_hot | -0.00058531 to -0.0004189 | extracted clamp core, other blocks schematic | met |
| every corner: highest POR_N while the rail stops at 1.7 V | at most 0.3 | 0.0030026 V | ss_cold | 0.0018806 to 0.0030026 | extracted clamp core, other blocks schematic | met |
| every corner: lowest core rail while reset is released, rail sagging from 2.4 to 1.2 V in 60 us at 200 uA | at least 1.164 | 1.185 V | ff_hot | 1.185 to 1.1897 | extracted clamp core, other blocks schematic | met |
| every corner: time from a 200 us rail ramp to reset release, REF_OK 20 us behind the reference | at most 500 | 270.49 us | ss_cold | 177.86 to 270.49 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release with REF_OK 20 us behind the reference, lower bound | at least 1.164 | 1.1936 V | ss_cold | 1.1936 to 1.1968 | extracted clamp core, other blocks schematic | met |
| every corner: core rail at release with REF_OK 20 us behind the reference, upper bound | at most 1.236 | 1.1968 V | ff_hot | 1.1936 to 1.1968 | extracted clamp core, other blocks schematic | met |
| every corner: lowest POR_N after release with REF_OK 20 us behind the reference | at least 0.6 | 1.1918 V | ff_hot | 1.1918 to 1.1942 | extracted clamp core, other blocks schematic | met |
| every corner: largest excursion of LA and LB from VSS with the rail forced at 2.0 and 3.4 V and no field | at most 300 | 1.4541 mV | ff_hot vdd=3.4 | 0.0061588 to 1.4541 | extracted clamp core, other blocks schematic | met |
| every corner: smallest phase margin of the clamp's shunt loop on the 10 nF rail at 10 uA, 1 mA and 5 mA, codes 0 and 31 | at least 45 | 81.86 deg | ss_cold | 81.86 to 83.19 | extracted clamp core alone | met |
| tt and ff at 0 C: the rail with 5 mA shunted, at the code that the production trim chose at 27 C | at most 3.6 | 3.5505 V | ff_hot temp=0 | 3.4159 to 3.5505 | extracted clamp core, other blocks schematic | met |
| 27 C, every corner: largest error of the turn-on relation over the 32 codes, parameters from this corner's device sweeps | at most 8 | 3.924 mV | ff_hot | 1.94 to 3.924 | extracted clamp core alone | met |
| every corner: largest error of the leakage relation at a 2.2 V rail over the 32 codes, parameters from this corner's device sweeps | at most 15 | 5.794 % | ff_hot | 0.909 to 5.794 | extracted clamp core alone | met |

The drawn core alone (signoff/clamp_core.toml, Magic's full netlist) ends in SIGNOFF PASS in the same
run: DRC clean, LVS matched, the layout fault (a trim segment's via left out) caught, and the `core`
bench reads the rail at 5 mA, at the code trimmed at 27 C, as 3.3407 V at tt, 3.3485 V at ss_cold
and 3.3973 V at ff_hot (at most 3.6 V).

The untrimmed turn-on at code 0 (`von_untrim_v` of the clamp bench, same run) spans 2.4627 to
2.4777 V over the 20 mismatch samples at tt (mean 2.4699 V, standard deviation 4.1 mV). Over the
process corners it is 2.2503 V at ff_hot, 2.4705 V at tt and 2.6867 V at ss_cold. The trim chose
code 25 at tt (24 in one sample), 12 at ss_cold and 30 at ff_hot.

doc/trim_law.png and doc/clamp_iv.png show the trim law and the clamp's I-V; doc/plots.py draws them
from its own ngspice runs of the schematic clamp core (`make plots`). doc/clamp_core_layout.png, drawn
by doc/layout_plot.py from the built GDS, shows the drawn core.

The release bars (`make release`, which runs `signoff run --release` on both configurations) were
run in the same clone of 2080abe after CI, started on 2026-12-25: signoff/clamp_core.toml ends in
SIGNOFF PASS, and signoff/cerap.toml in SIGNOFF FAIL (exit 1), with 51 of 54 rows met, both circuit
faults caught, and the same three rows failing as below, because a release allows nothing open.
The macro is therefore not signed off for release.

These rows are still open and listed in signoff/pending, with their attempts:

- Under full field at ff_hot the largest device voltage is 3.635 V, and at 0 C the rail peak
  (3.622 and 3.746 V at tt and ff) and the device voltage (3.661 and 3.779 V) pass 3.6 V. The rectifier
  delivers each half-cycle as a pulse of about 20 mA, so the peak follows the clamp's DC curve near
  20 mA. The attempts and their costs are in doc/failures/clamp.md; the next step needs a change of
  architecture, such as a shunt on the coil side.

Other costs that a user should know:

- The weak-field rows run the part at code 0, the lowest turn-on, where the untrimmed clamp already
  conducts at the weak-field rail. The rail minimum at ff_hot (2.2795 V over 300 to 340 us, 2.3156 V
  over 400 to 440 us in the run of 4839f30) is set by the clamp there, and it bounds every trimmed
  code from below.
- The 8 pF speed-up capacitor lifts the shunt gate while the rail rises. On a 10 mV/us ramp to 1.8 V
  at code 0 the clamp shunts 0.42 mA (ss_cold) to 1.58 mA (ff_hot) at its peak (`clamp_ramp` bench,
  `signoff sim` runs of 2026-12-24; not in CI, because no row uses it). Full-field release took
  172.6 us at tt, 184.7 us at ss_cold and 172.6 us at ff_hot in the CI run above (`top`), against
  84 us before the capacitor was added (doc/failures/clamp.md).
- The regulator's inner loop is lightly damped above a few MHz: in the ldo bench's AC run with the
  rail as the source at 200 uA and the loop closed, the rejection falls to 1.4 to 1.8 dB at 8.9 MHz at
  tt and to 0.7 dB at ss_cold, and a load step rings at 8 to 9 MHz for about three cycles
  (`signoff sim` runs of 2026-12-24, doc/failures/ldo.md). At the rectifier's 250 kHz ripple the CI
  run above gives a rejection of 30.4 to 34.3 dB with the loop closed.
- At the crossings (doc/crossings.rst, `make crossings`, not in CI) the untrimmed turn-on at code 0
  spans 2.47 V at tt to 2.73 V with ss MOS and bcs passives, and every code that the trim chose read
  2.78 to 2.80 V. With the rail forced at 3.4 V at ss and 0 C the quiescent bench reads 5.2 mA, because
  the rail then lies above the clamp's cold turn-on and the clamp does its job; the quiescent row is
  specified at 2.5 V.
- The stretch row on leakage, which gates nothing, misses at ff_hot (143.6 nA against 100 nA); the
  leakage row itself (at most 250 nA) is met.

## Use

You need the tools of the IHP SG13G2 `chip` machine: ngspice 45 with the kit under `$PDK_ROOT`
(`/opt/pdk`), OpenVAF for the Verilog-A model, GNU make, Python 3 with venv, and `signoff`. `signoff` is the project's sign-off: only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment and simulates the whole macro at tt from zero field to regulation (bench `top`), printing its figures |
| `make check` | What CI runs: the project's tests (`pytest`), the GDS and its rule check, the extraction, the model's compile, `signoff run` on signoff/cerap.toml and signoff/clamp_core.toml, and the pending list |
| `make sim BENCH=clamp CORNER=ss_cold` | One bench at one corner |
| `make release` | The release bars, `signoff run --release`, on signoff/clamp_core.toml and then signoff/cerap.toml (nothing may be open), into build/release |
| `make tables` | gm/ID tables of the sg13_hv devices into build/gmid |
| `make gds` | Draws the clamp core into build/gds/clamp_core.gds |
| `make rules` | Measures LU.b and the wide-metal spacing rules on that GDS |
| `make extracted` | Extracts the core with `signoff extract` and writes the whole-macro netlist |
| `make crossings` | Runs each block's shortest bench at the crossings and writes doc/crossings.rst (not in CI, about 20 minutes on 8 cores) |
| `make plots` | Redraws the PNGs in doc/ |
| `make model` | Compiles model/cerap.va with OpenVAF into build/model/cerap.osdi |
| `make relations` | Fits the clamp relations to kit devices and checks them on the extracted core at each corner |
| `make envelope` | Fits the model at tt, runs it through a 10 ms power-up and draws doc/envelope.png |
| `make datasheet` | Redraws the datasheet's curves from the last `signoff run` (build/signoff/cerap/spec) |
| `make test` | The project's tests alone |

The test command of the project is `make check`; `.ci/run` installs what it needs and calls it.

Run `signoff` through these targets, or with the project's `.venv/bin` first on PATH: the command
benches (clamp, iq, top, clamp_loop, relations, model) run `python3`, which must be the environment
that `make venv` builds from requirements.txt. Run from a shell without it, the relations and model
benches stop at their first import and their rows give no value.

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
| benches/ | ngspice decks, the command benches (clamp, core, iq, top, clamp_loop, relations, model, and the tester they share) and the bench fixtures in benches/common |
| design/ | gm/ID table generator, sizing scripts, and the crossing runs with their configuration |
| model/ | The clamp relations (relations.py), the Verilog-A model (cerap.va) and its power-up record |
| layout/ | The clamp core's layout script, the own rule check and the whole-macro netlist writer |
| trim/ | The production trim program |
| tests/ | Known-answer tests of the trim program, the rule check, the netlist writer, the relations, the model and the plot readers; the planted faults in tests/faults |
| signoff/ | The two sign-off configurations, their locked limits and the pending list |
| doc/ | The datasheet, the model and relations guides, design review, design failures, crossings, the CI time record and the plots |
