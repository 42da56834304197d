# Cerap datasheet

Cerap is the power entry of a battery-free sensor tag on IHP SG13G2. A 125 kHz coil on LA and LB feeds
a full-wave active rectifier, which charges the rail VRECT on your external 10 nF capacitor. A trimmed
shunt clamp holds VRECT below 3.6 V (not yet when the full field returns after a gap at 0 C, see What
is not met), a low-dropout regulator makes the 1.2 V core rail VCORE from it,
and a hysteretic comparator holds your tag in reset (POR_N low) until VCORE is in regulation and your
reference reports good on REF_OK.

The clamp is a diode-string-triggered shunt. Three diode-connected sg13_hv pMOS of 1/6 um, each in its
own n-well with its body on its source, feed the tapped rppd resistor R3 to VSS, and the gate of a 12 mm
sg13_hv nMOS shunt sits on top of R3. No junction is forward-biased into the substrate, so the string
leaks far less than a string of junction diodes. R3 is a fixed part of 2.5 units and segments of 1, 2,
4, 8 and 16 units of 420 kohm, and the five TRIM pins short the segments, so R3 is 420 kohm times 33.5
less the code, apart from the switches. The turn-on follows the logarithm of R3, so code 0 gives the
lowest turn-on and each code raises it, and the production trim aims at 2.80 V. On the extracted core at
tt the turn-on at 1 uA is 2.47 V at code 0 and rises in steps from 6 mV at code 0 to 154 mV at code 31
(relations bench, commit fc97aa4, run named in doc/relations.rst). A 2 pF capacitor from the rail to the
shunt gate lets the shunt catch the first crest of a power-up.

The shunt gate is also the clamp core's GATE port, and it drives a limiter on the coil side
(cells/limiter.spice). A copy of the shunt on the gate senses a fixed fraction of the shunt's current,
and a mirror turns it into the gate drive of two large sinks from LA and LB to VSS. The sinks take the
field's surplus out of the tank before the rectifier, so the rail's pulses carry only the load, and
the limiter follows the trimmed clamp at any code, corner and temperature. A bleed on the sinks' gate
holds them off until the shunt carries about 25 uA, so that a weak field loses nothing to them. The
limiter is off in test mode. Cerap has no clocked logic, so TRIM[4:0] and TEST are static inputs.

## Pins

The pins are those of the subcircuit `cerap` in cells/cerap.spice, in this order.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| LA, LB | analog inout | coil | Rectifier inputs from the parallel-tuned coil, differential. Each is held at VSS when there is no field |
| VRECT | supply out | rail | Rectified rail. Connect 10 nF from VRECT to VSS outside the macro |
| VCORE | supply out | 1.2 V | Core rail, 0 to 200 uA. You must place 100 pF from VCORE to VSS on chip |
| VREF | analog in | 1.2 V | Reference from your tag's bandgap. It may be 0 V or undriven in test mode |
| REF_OK | digital in | VRECT | High while VREF is within 1 % of its value. Low asserts the reset at once. Driven by a logic output. Must be low whenever VRECT is below 1.8 V, and fall as VRECT falls through it |
| POR_N | digital out | VCORE | Reset, low while asserted and whenever VCORE is absent |
| TRIM0 to TRIM4 | digital in | 1.2 V | Clamp trim code, TRIM0 is the LSB. MOS gates only |
| TEST | digital in | VRECT | High (tied to VRECT) turns off the regulator, reset, bias and rectifier comparators for the trim. Tie to VSS in use |
| VSS | ground | | Ground and substrate |

TRIM, TEST and REF_OK have no pull resistor, because its current would flow in the trim measurement,
so you must drive all three.

## Operating conditions

| Condition | Value |
|---|---|
| Temperature | 0 to 60 C |
| VRECT, for the regulator and reset rows | 2.0 to 3.4 V |
| Coil | 125 kHz, parallel-tuned, up to 12 V open-circuit swing |
| Weak field, for the rectifier and start-up rows | 2.8 V peak differential at LA and LB |
| VREF | 1.2 V from your reference, with REF_OK |
| TRIM high level | 1.2 V within 3 % (1.164 to 1.236 V), from the 1.2 V domain |
| REF_OK | Low whenever VRECT is below 1.8 V, as the benches' reference gives it |
| VCORE load | 0 to 200 uA, with 100 pF on chip, in steps whose edges take 1 us or longer |
| VRECT capacitor | 10 nF, external |

The testbenches model the coil as 64 uH, 25.3 nF and 1.0 kohm in parallel (Q of 20 at 125 kHz), so
full field delivers about 6 mA into the clamped rail.

With REF_OK high on a lower rail, the reset can release while VCORE is outside the 3 % window, and
stays released while VCORE falls with the rail. The macro's benches hold REF_OK at VSS or
drive it from benches/common/reference.sp, whose VREF is VRECT less 0.6 V up to 1.2 V, so its REF_OK
is low below a 1.79 V rail (0.6 V above 99 % of 1.2 V) and falls about 0.5 us after VREF leaves its
window, with an edge of about 0.1 us. A REF_OK that falls slowly lets VCORE leave the window before
POR_N falls, so drive it from a logic output.

## Electrical characteristics

Each line of the table is one row of the sign-off, with the words of that row (signoff/cerap.toml and
its locked include signoff/cerap.limits.toml). Min and max are taken over every corner, rail and
mismatch sample that the row runs at (tt at 27 C, ss_cold at 0 C, ff_hot at 60 C, and 0 C for the
cold rows). Typical is the tt value, at each rail where the row runs at two. A row that runs only
mismatch samples or only at 0 C has no typical. The Netlist column says what the bench simulated:
"extracted" is the whole macro with every block's merged extraction (build/gds/BLOCK.macro.spice) and
the straps' loads from the drawn macro, "extracted (core alone)" is the drawn clamp core by itself,
"extracted (regulator alone)" is the regulator's own bench on its extraction, and "model" is the
Verilog-A model against the extracted core.

The table was written by doc/datasheet_table.py from the spec/values.csv of the run named below it.

<!-- datasheet_table.py begin -->
| Parameter | Condition | Min | Typical | Max | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| **Clamp** | | | | | | | |
| Turn-on at 1 uA after trim | 27 C, each process corner: turn-on voltage at 1 uA after the production trim | 2.7966 | 2.8167 | 2.8167 | 2.74 to 2.86 (stretch 2.77 to 2.83) | V | extracted |
| Turn-on at 1 uA after trim, mismatch | 27 C, typical process with mismatch: turn-on voltage at 1 uA after the production trim | 2.7834 |  | 2.817 | 2.74 to 2.86 | V | extracted |
| Smallest trim step | 27 C, every corner: smallest step of the turn-on over the 32 codes, so the logarithmic law never turns over | 5.826 | 6.001 | 6.276 | at least 1 | mV | extracted |
| Test-mode reading error | 27 C, every corner: the test-mode reading of the whole macro against the bare clamp core at the trimmed code | 0.662 | 0.824 | 1.259 | at most 2 | mV | extracted |
| VRECT with 5 mA shunted | every corner: the rail with 5 mA shunted, at the code that the production trim chose at 27 C | 3.3635 | 3.3687 | 3.3777 | at most 3.6 | V | extracted |
| VRECT with 5 mA shunted, 0 C | tt and ff at 0 C: the rail with 5 mA shunted, at the code that the production trim chose at 27 C | 3.4422 |  | 3.5345 | at most 3.6 | V | extracted |
| Leakage at VRECT = 2.2 V | every corner: clamp leakage at a 2.2 V rail, at the trimmed code | 5.532 | 22.439 | 108.49 | at most 250 (stretch at most 100) | nA | extracted |
| Shunt loop phase margin | every corner: smallest phase margin of the clamp's shunt loop on the 10 nF rail at 10 uA, 1 mA and 5 mA, codes 0 and 31 | 66.99 | 67.78 | 69.46 | at least 45 | deg | extracted (core alone) |
| VRECT peak, full field | every corner: highest rail under full field from zero, trimmed code loaded after release | 3.2315 | 3.3026 | 3.3434 | at most 3.6 | V | extracted |
| VRECT peak, full field, 0 C | tt and ff at 0 C: highest rail under full field from zero, trimmed code loaded after release | 3.4045 |  | 3.4602 | at most 3.6 | V | extracted |
| Largest device voltage, full field | every corner: largest of the rail, LA, LB and LA - LB under full field from zero | 3.2452 | 3.3152 | 3.3577 | at most 3.6 | V | extracted |
| Largest device voltage, full field, 0 C | tt and ff at 0 C: largest of the rail, LA, LB and LA - LB under full field from zero | 3.4169 |  | 3.4729 | at most 3.6 | V | extracted |
| VRECT peak, field returning after a gap | every corner: highest rail from the full field's return to the end, the field cut at 200 us until the rail sags to 2.25 V with 200 uA, at the code that the production trim chose | 3.4258 | 3.5785 | 3.5874 | at most 3.6 | V | extracted |
| VRECT peak, field returning after a gap, 0 C | tt and ff at 0 C: highest rail from the full field's return after a gap to the end, at the code that the production trim chose | 3.6944 |  | 3.732 | at most 3.6 | V | extracted |
| Largest device voltage, field returning after a gap | every corner: largest of LA, LB and LA - LB from the full field's return after a gap to the end, at the code that the production trim chose | 3.4509 | 3.5954 | 3.6059 | at most 3.6 | V | extracted |
| Largest device voltage, field returning after a gap, 0 C | tt and ff at 0 C: largest of LA, LB and LA - LB from the full field's return after a gap to the end, at the code that the production trim chose | 3.7123 |  | 3.7461 | at most 3.6 | V | extracted |
| **Rectifier** | | | | | | | |
| VRECT minimum, weak field | every corner: rail minimum, ripple included, with 2.8 V peak differential at the rectifier inputs and 200 uA load | 2.318 | 2.6429 | 2.6812 | at least 2.2 | V | extracted |
| VRECT minimum, weak field, mismatch | typical process with mismatch: rail minimum in weak field with 200 uA load, because the comparators' offsets set the reverse current | 2.4952 |  | 2.6311 | at least 2.2 | V | extracted |
| LA and LB excursion, no field | every corner: largest excursion of LA and LB from VSS with the rail forced at 2.0 and 3.4 V and no field | 0.0055993 | 0.015935 (VRECT 2.0 V), 21.493 (VRECT 3.4 V) | 47.411 | at most 300 | mV | extracted |
| **Regulator** | | | | | | | |
| VCORE, lowest | every corner: lowest core rail over 0 to 200 uA loads with 100 pF on chip, load steps of 0 to 200 uA with 1 us edges | 1.1703 | 1.1718 (VRECT 2.0 V), 1.1744 (VRECT 3.4 V) | 1.175 | at least 1.164 | V | extracted (regulator alone) |
| VCORE, highest | every corner: highest core rail over 0 to 200 uA loads with 100 pF on chip, load steps of 0 to 200 uA with 1 us edges | 1.2101 | 1.2149 (VRECT 2.0 V), 1.2128 (VRECT 3.4 V) | 1.2182 | at most 1.236 | V | extracted (regulator alone) |
| VCORE, lowest, mismatch | typical process with mismatch: lowest core rail over 0 to 200 uA loads | 1.1686 |  | 1.1785 | at least 1.164 | V | extracted (regulator alone) |
| VCORE, highest, mismatch | typical process with mismatch: highest core rail over 0 to 200 uA loads | 1.2113 |  | 1.2183 | at most 1.236 | V | extracted (regulator alone) |
| Loop phase margin | every corner: smallest loop phase margin of the regulator over 0 to 200 uA loads with 100 pF | 100.6 | 101.6 (VRECT 2.0 V), 101.39 (VRECT 3.4 V) | 102.02 | at least 45 | deg | extracted (regulator alone) |
| VCORE error, full field | every corner: core rail error under full field (12 V open-circuit coil) from zero field with 200 uA load | 2.0068 | 2.3878 | 2.7817 | at most 3 | % | extracted |
| **Reset** | | | | | | | |
| Release time from zero field | every corner: time from zero field (2.8 V peak drive, 10 uA load) to reset release | 121.15 | 133.92 | 157.59 | at most 500 | us | extracted |
| VCORE at release | every corner: core rail at reset release | 1.1894 | 1.2033 | 1.2033 | 1.164 to 1.236 | V | extracted |
| POR_N after release, 200 uA step | every corner: lowest POR_N after release, through the 200 uA load step (released means above half of 1.2 V) | 1.1766 | 1.1767 | 1.1841 | at least 0.6 | V | extracted |
| POR_N before release | every corner: highest POR_N from zero field until 1 us before release | 0.028019 | 0.035897 | 0.040098 | at most 0.3 | V | extracted |
| Release time, rail forced | every corner: time from the rail's ramp to reset release, rail forced at 2.0 and 3.4 V | 169.47 | 246.72 (VRECT 2.0 V), 193.09 (VRECT 3.4 V) | 264.71 | at most 500 | us | extracted |
| VCORE at release, rail forced | every corner: core rail at reset release, rail forced at 2.0 and 3.4 V | 1.1912 | 1.1927 (VRECT 2.0 V), 1.1937 (VRECT 3.4 V) | 1.1938 | 1.164 to 1.236 | V | extracted |
| POR_N with the rail stopped at 1.7 V | every corner: highest POR_N while the rail stops at 1.7 V, REF_OK low below a 1.8 V rail | 0.019644 | 0.030768 | 0.036622 | at most 0.3 | V | extracted |
| VCORE while released, rail sagging | every corner: lowest core rail while reset is released, rail sagging from 2.4 to 1.2 V in 60 us at 200 uA, REF_OK low below a 1.8 V rail | 1.1731 | 1.1754 | 1.1758 | at least 1.164 | V | extracted |
| **Quiescent current** | | | | | | | |
| VRECT current, no field, no load | typical: rail current at a 2.5 V rail with no field and no load, clamp included, taken from a transient | 12.718 | 12.718 | 12.718 | at most 15 | uA | extracted |
| **Model and relations** | | | | | | | |
| Model VRECT at 5 mA, error | Every corner: the Verilog-A model's rail at 5 mA shunted against the extracted clamp's, parameters from this corner's block simulations | 1.568 | 4.974 | 11.582 | at most 25 | mV | model against extracted core |
| Turn-on relation, largest error | 27 C, every corner: largest error of the turn-on relation over the 32 codes, parameters from this corner's device sweeps | 2.463 | 3.522 | 5.179 | at most 8 | mV | extracted (core alone) |
| Leakage relation, largest error | every corner: largest error of the leakage relation at a 2.2 V rail over the 32 codes, parameters from this corner's device sweeps | 0.518 | 1.038 | 7.215 | at most 15 | % | extracted (core alone) |

Figures from one run: bash .ci/run in a fresh clone of commit 38f6208 with an empty HOME, started on 2026-12-26. The table was written by doc/datasheet_table.py from that run's spec/values.csv and signoff/cerap.toml.
<!-- datasheet_table.py end -->

The untrimmed turn-on at 1 uA and code 0 is `von_untrim_v` of the clamp bench. On the extracted core
of commit fc97aa4 it is 2.2534 V at ff_hot, 2.4724 V at tt and 2.6877 V at ss_cold (relations bench),
and the production trim chose code 29, 24 and 13 (model bench), both in the run named in
doc/relations.rst.

### Core rail when the field fades

When the field stops, your 200 uA load drains the 10 nF at about 24 mV/us, and the core rail must stay
in regulation for as long as POR_N is released. It stays there because REF_OK falls as the rail
passes 1.8 V and asserts the reset; the comparator's falling threshold lies below the window, so the
comparator alone would not. The reset_cases bench ramps the rail from 3.4 V down
through the bottom of the range and back at 25 mV/us with 200 uA, and the field_sag bench cuts the full
field until the rail has sagged to about 2.1 V and then restores it. In the a49b8e5 run VCORE stayed
within 1.1711 to 1.1944 V while released on the ramp at every corner, and never rose above 1.1957 V
on the ramp, released or not. In the field case POR_N never fell below 1.1876 V after release, but
VCORE reached 1.2426 V at tt and 1.2490 V at ss_cold when the field returned, above the 1.236 V that
the project's row allows (see What is not met).

## What is not met

Every row of the specification is met in the 38f6208 run named under the table, with every block drawn
and every figure of the table from the extracted blocks. The stretch goal on leakage (below 100 nA at
2.2 V) is missed at ff_hot with 108.49 nA. It gates nothing, and the specification's 250 nA is met.

Four rows of the project's own are not met. When the full field returns after the rail has sagged, VCORE
rises to 1.2490 V at ss_cold against the row's 1.236 V (3 % above 1.2 V), for a few microseconds while
the regulator catches up with the rail's fast rise. The core rail row under steady full field (`main`)
is met with 2.78 % at ss_cold against 3 %. doc/failures/macro.md records the attempts; the fix lies in
the regulator.

The same return lifts the rail and the coil inputs past 3.6 V, which the field_return bench shows. The
field is cut at 200 us and restored once the rail has sagged to 2.25 V with 200 uA, while TRIM stays at
the trimmed code. The rectifier's first pulses then lift the rail by about 0.5 V each, faster than the
shunt gate, and with it the limiter's gate, can follow, so the surplus of those pulses lands on the
10 nF. In the 38f6208 run the rail crests at 3.7320 V at tt and 0 C and 3.6944 V at ff and 0 C, and the
largest of LA, LB and LA - LB reaches 3.7461 V and 3.7123 V there and 3.6059 V at ss_cold, against at
most 3.6 V. At tt and ff_hot the return holds (at most 3.5954 V), and at ss_cold the rail holds with
3.5874 V. A field that rises from zero holds every device below 3.6 V, because TRIM is at code 0 until
release. doc/failures/limiter.md records the attempts, none of which held the return without breaking
another row.

Note three costs of the design. While your tag is in reset, TRIM is at code 0, where the clamp already
conducts at the weak-field rail at ff_hot, so the weak-field rail minimum there is set by the clamp
(2.3180 V in the table). The limiter's sinks then draw from the coil as well, whenever the shunt
carries more than about 25 uA. The trim holds 2.80 V ± 30 mV at every corner of the run, but the log
law's steps near the fast corner's trimmed code are 65 to 100 mV, so a fast part lands in that window
only where its codes fall, while it always lands within the specification's 2.74 to 2.86 V.

## Connecting the macro

### Size and pins

The pins are on TopMetal2 at the macro's edge, as the LEF abstract (build/lef/cerap.lef, `make gds`)
gives them. The coil inputs enter at the bottom edge under the rectifier. VRECT and VSS leave at the
left edge over the rectifier's rail bars, and each pin is as tall as the spine behind it, so connect
them with straps at least as wide, because the rectifier's current edges reach about 45 mA. The
reference, the reset and the test pins leave at the left edge above the signal channel, and the trim
bits at the right edge. Every lower metal is obstruction in the abstract, and so is the TopMetal2 of
the straps outside the pins.

<!-- datasheet_pins.py begin -->
The macro is 741.72 um wide and 885.17 um high, origin at its lower-left corner.

| Pin | Direction | Layer | Edge | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|---|---|
| LA | inout | TopMetal2 | bottom | 94.41 | 0.00 | 114.41 | 8.00 |
| LB | inout | TopMetal2 | bottom | 250.63 | 0.00 | 270.63 | 8.00 |
| VSS | inout | TopMetal2 | left | 0.00 | 99.60 | 8.00 | 164.60 |
| VRECT | inout | TopMetal2 | left | 0.00 | 178.72 | 8.00 | 271.37 |
| VCORE | inout | TopMetal2 | left | 0.00 | 547.20 | 8.00 | 557.20 |
| VREF | input | TopMetal2 | left | 0.00 | 560.70 | 8.00 | 563.70 |
| POR_N | output | TopMetal2 | left | 0.00 | 566.70 | 8.00 | 569.70 |
| REF_OK | input | TopMetal2 | left | 0.00 | 572.70 | 8.00 | 575.70 |
| TEST | input | TopMetal2 | left | 0.00 | 578.70 | 8.00 | 581.70 |
| TRIM0 | input | TopMetal2 | right | 733.72 | 464.70 | 741.72 | 467.70 |
| TRIM1 | input | TopMetal2 | right | 733.72 | 470.70 | 741.72 | 473.70 |
| TRIM2 | input | TopMetal2 | right | 733.72 | 476.70 | 741.72 | 479.70 |
| TRIM3 | input | TopMetal2 | right | 733.72 | 482.70 | 741.72 | 485.70 |
| TRIM4 | input | TopMetal2 | right | 733.72 | 488.70 | 741.72 | 491.70 |

Generated by doc/datasheet_pins.py from build/lef/cerap.lef of the clean-clone CI run of commit a49b8e5 (make gds).
<!-- datasheet_pins.py end -->

### Absolute maximum ratings

Every device of the macro is a thick-oxide sg13_hv device, and the specification holds each of them
to 3.6 V (the device-voltage rows). The ratings below follow from that limit and from the junctions
that would conduct beyond it. They are design ratings. No pin was stressed beyond its operating range
in simulation or on silicon.

| Pin | Minimum | Maximum | Note |
|---|---|---|---|
| VRECT | -0.3 V | 3.6 V | The clamp holds the rail below 3.6 V in a field that rises from zero and in a steady field of the operating conditions. When the full field returns after a gap in which the rail has sagged, the rail passes 3.6 V at 0 C at the fast and typical corners (see What is not met). Never drive VRECT from a source stiffer than the clamp above its turn-on |
| LA, LB | -0.3 V | 3.6 V, and LA - LB within 3.6 V | Drive them only from the coil of the operating conditions. The limiter and the clamp hold every device below 3.6 V with a 12 V open-circuit coil whose field rises from zero. When the full field returns after a gap, the rail and LA - LB pass 3.6 V at 0 C at the fast and typical corners, and LA - LB passes it at ss_cold too (see What is not met) |
| VCORE | -0.3 V | VRECT + 0.3 V | Above VRECT the pass device's drain junction conducts into the rail |
| VREF, TEST, REF_OK | -0.3 V | VRECT + 0.3 V | MOS gates only |
| TRIM0 to TRIM4 | -0.3 V | 3.6 V | MOS gates only |
| POR_N | -0.3 V | VCORE + 0.3 V | Output |

### Coil inputs and pad protection

The macro has no ESD protection on any pin, and the specification leaves the two-stage pad protection
for later. Your tag must place its primary protection at the LA and LB pads: a diode from each pad to
VSS, a diode from each pad to VRECT, and a rail clamp from VRECT to VSS that stays off below 3.6 V.
It meets the macro as follows.

- The diodes to VRECT lie in parallel with the rectifier's pass devices and their drain junctions.
  In the first cycles of a power-up in full field the inputs rose up to 1.37 V above the rail in the
  top bench (ss_cold, CI run of a49b8e5), so these diodes conduct then and only charge the rail sooner.
- The diodes to VSS are meant to stay off, because the ground switches hold the low input near VSS.
  The benches read the inputs' excursion with no field (at most 47 mV) but not their lowest voltage
  under field.
- The pad's rail clamp must stay off up to 3.6 V and leak little below the trimmed turn-on, because
  its current adds to the clamp's leakage and to the quiescent current.
- No series resistor may stand between a pad and LA or LB. The full field drives edges of about 45 mA
  through them, and half an ohm there is worth about 20 mV of rail.
- The pads' capacitance adds to the coil's 25.3 nF, so a few picofarads detune nothing.

### Reset

POR_N is low while VCORE is below the comparator's rising threshold, and it is released a delay after
VCORE passes it with REF_OK high. A fall of VCORE below the falling threshold asserts it again after the
filter. The reset_levels bench measured these on the extracted reset at each corner, with the rail at
the corner's supply (2.5, 2.0 and 3.4 V), in the run of `make characterise` at commit 94d1054.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Rising threshold of VCORE | 1.1031 | 1.1050 | 1.1008 | V |
| Falling threshold of VCORE | 0.9778 | 0.9797 | 0.9750 | V |
| Hysteresis | 125.3 | 125.3 | 125.8 | mV |
| Release delay after the rising threshold | 59.1 | 66.4 | 55.8 | us |
| Filter, VCORE stepped from 1.2 to 0.9 V until POR_N is below 0.45 V | 4.49 | 5.00 | 4.44 | us |

POR_N swings from VSS to VCORE. Its pull-up is a 2/0.5 um pMOS from VCORE and its pull-down a 1/0.6 um
nMOS whose gate swings to the rail, so it holds POR_N low for any VCORE. It is meant for CMOS inputs of
the 1.2 V domain, and the benches load it with one inverter (0.5/0.45 and 1/0.45 um). Its drive was not
characterised beyond that load, so add no DC load or large capacitance to it.

### Input levels and loads

VREF draws 0.69 uA at tt with the macro enabled (the bias block's resistor and the reset's divider,
iq bench in the CI run of a49b8e5), and nothing in test mode. TEST and REF_OK are CMOS inputs in the VRECT domain, so drive them to VSS or to
VRECT. Their thresholds follow the rail, as the pin_levels bench measured on the extracted control
block.

| Input | tt (VRECT 2.5 V) | ss_cold (VRECT 2.0 V) | ff_hot (VRECT 3.4 V) |
|---|---|---|---|
| TEST, falling edge of RUN | 1.186 V | 0.955 V | 1.622 V |
| REF_OK, falling edge of ENB with TEST low | 1.072 V | 0.897 V | 1.403 V |

These thresholds come from the same `make characterise` run.

TRIM0 to TRIM4 have no logic threshold. Each is the gate of a trim switch, sized so that 1.164 V (the
low end of the 1.2 V domain) turns it well on. Drive them to 0 V or to the 1.2 V domain's high level.

### Capacitors

The sign-off simulates 10 nF on VRECT and 100 pF on VCORE and no other values, so every row holds for
those values only. A smaller VRECT capacitor raises the ripple and the rail's edge rate, to which the
core rail's error is sensitive (doc/failures/macro.md). A larger one slows the start-up against the
release-time rows. Keep the 100 pF on VCORE on chip next to the macro's VCORE pin.

### Test mode

With TEST tied to VRECT, the regulator, the reset, the bias and the rectifier's comparators are off.
VCORE is pulled to VSS by a weak switch, and POR_N is held low. With the rail forced at the corner's
supply, the test_mode bench read VCORE and POR_N at most 6.2 mV (ff_hot) in the `make characterise`
run at commit 94d1054.

The rail settles slowly at 1 uA, because the clamp's current is exponential in the rail. At tt and
code 25, from a preset 53 mV above the 2.8169 V reading, the same run took 3.1 ms to come within
0.5 mV with the 10 nF mounted, and 76 us at probe with only the macro's own capacitance on the rail.
At ss_cold and ff_hot code 25 is not the trimmed code, and the preset lay 0.32 V below and 0.51 V above
the reading, which took 6.3 and 4.8 ms (96 and 150 us at probe). Let your tester wait at least that
long before each reading, or preset the rail nearer the reading.

### Temperature range

Every row holds from 0 to 60 C. The trim is done at 27 C, and the trim-window rows are specified there.

## Production trim

The clamp is trimmed once per part at 27 C by trim/cerap_trim.py, with the tester forcing current and
reading the rail. Set up the part as follows:

- TEST high (tied to VRECT), so that only the clamp conducts.
- LA and LB open, VREF at 0 V, REF_OK low.
- TRIM[4:0] driven by the tester from the 1.2 V domain.
- 1 uA forced into VRECT, and the rail voltage read.

The program asks for each reading as a line `read CODE` on its output, and takes the answer as a line
`CODE VOLTS` on its input. It repeats each reading until two agree within 1 mV, keeps each bit from
TRIM4 down while the rail stays at or below 2.80 V, compares the result with the next code up and keeps
the nearer (the lower on a tie), and then reads the chosen code again. The part passes when that final
reading lies within the specification's window of 2.74 to 2.86 V.

| Output line | Exit status | Meaning |
|---|---|---|
| `PASS code N volts V` | 0 | Store code N |
| `FAIL code N volts V` | 1 | The chosen code reads outside 2.74 to 2.86 V, so the part is rejected |
| `REJECT reason` | 2 | A reading was missing, repeated, non-numeric, out of range or did not settle, or the rail fell as the code rose. No code is returned |

Cerap holds no copy of the code. Store it in your tag's nonvolatile memory, and drive it on
TRIM[4:0] from the 1.2 V domain (TRIM0 is the LSB). Hold TRIM at 00000 while POR_N is low, because
your logic is in reset then, and load the stored code once POR_N is released. Code 0 is the lowest
turn-on, so the rail is safe before the code is loaded. The clamp and top benches run the same program
with ngspice as the tester, and the top bench loads the code after release as described here. The row
`clamp_test_mode_error` holds the test-mode reading of the whole macro within 2 mV of the bare clamp
core's at every process corner. It is read at the corners only, because in a mismatch run the bare
core would draw a mismatch of its own.

## Verilog-A model

model/cerap.va is a behavioural model of the whole macro for system simulation, with the pins of
`cerap` in the same order. It runs a power-up of several milliseconds in seconds. The clamp is
modelled as its circuit (three EKV string drops, R3 following the TRIM pins and the EKV shunt behind
a series resistance), with the speed-up capacitor and the rest of the gate's capacitance. The limiter
is a sink on each coil input whose current follows the shunt's, and the rectifier, regulator and reset
are reduced to paths, a set point with one time constant, and a comparator with its release delay.
Every state is continuous in time, because OpenVAF supports no event or delay.

To use it, run `make model` (OpenVAF compiles build/model/cerap.osdi), load it with `pre_osdi
build/model/cerap.osdi` in the deck's `.control` section, and instantiate an N device with a model card
of type `cerap`. Take the clamp's parameters from the clamp_fit.txt that the model bench
(benches/model.py) writes at your corner, together with the gate's, the limiter's and the rectifier's,
because the defaults are starting values only. The specification holds the model's rail at 5 mA within
25 mV of the extracted clamp's at every corner (row `model_rail_5ma`). The model leaves out the
rectifier's comparators, reverse conduction and cold start, the limiter's mirror delay, the regulator's
ripple rejection and load-step response, and every temperature dependence other than the thermal
voltage. doc/model.rst gives the parameters, the model bench, its results and the power-up envelope.

## Layout

![Macro floorplan](cerap_layout.png)

The macro is assembled by layout/cerap.py from seven blocks, each drawn by its own script in layout/
and signed off by itself (DRC, LVS and one row on the block alone). The floorplan shows the blocks, the
TopMetal2 rail spines, the signal channel and the pins. The rectifier sits at the bottom left with the
limiter beside it and the clamp core above the limiter, so the coil inputs and the rail's heavy
currents stay in the lower part. The regulator and the reset sit at the top, the bias and control
blocks between them and the rectifier, and the reference, reset and test pins leave at the left edge,
above the channel, far from the coil inputs.

![Clamp core layout](clamp_core_layout.png)

layout/clamp_core.py draws the clamp core with gdstk in 277.2 by 271.8 um, and it
reads every size from cells/clamp_core.spice, so a change of the schematic reaches the layout without
an edit. The shunt is ten rows of 120 fingers on the right, each row with a substrate tie row under
it, and its rail and ground run on split Metal4 spines. R3 stands on the left as one row of 134 equal
rppd pieces of a quarter unit (0.5 by 201.9 um, about 105 kohm), all in one orientation, with two
dummies at each end. Each part of R3 is split into two equal halves mirrored about the middle of the
row, the fixed part in the middle and the segments nested outward from the smallest, so every part has
its centroid at the middle and a linear gradient along the row changes no ratio. The five trim
switches sit in a row under R3, inside its substrate ring. Each string pMOS sits in its own n-well
with an n+ ring to its source, and the three are placed in one p+ guard ring above the shunt, beside
the 2 pF MIM capacitor (36.5 by 36.5 um). The shunt gate comes out on Metal2 as the GATE pin, left of
the shunt, for the limiter's sense. doc/layout_plot.py draws both pictures from the built GDS.

## Curves

doc/datasheet_plots.py draws these curves from the run folders of a sign-off run (`make datasheet`
reads build/signoff/cerap/spec). The curves below were drawn from the run folders of the a49b8e5
run named under the table, and the footer of each PNG names the folder and the date of its files.

![Clamp I-V](datasheet_clamp_iv.png)

The clamp current against VRECT at codes 0 and 31 at each corner, from the model bench's sweeps of
the extracted clamp core, with the fitted law's points on top.

![Trim law](datasheet_trim_law.png)

The turn-on at 1 uA and 27 C for each of the 32 codes at each corner, from the clamp bench, and below
it the spread of the mismatch samples about the tt curve.

![Core rail against load](datasheet_core_rail_load.png)

VCORE against a DC load of 0 to 200 uA at each corner with VRECT at 2.0 and 3.4 V, from the regulator
(ldo) bench on the extracted regulator.

![Core rail load step](datasheet_core_rail_step.png)

VCORE through a 200 uA load step on top of 10 uA, from the same ldo bench, with load steps of 0 to
200 uA with 1 us edges. The VCORE rows hold for such edges: a step from no load with a 100 ns edge
takes VCORE below 1.164 V.

![Start-up](datasheet_startup.png)

VRECT, VCORE and POR_N from zero field under the 2.8 V peak weak field with a 10 uA load, from the
startup bench on the extracted macro. You see the rail charge and VCORE come into regulation, and
POR_N is released about 50 us after VCORE is good and REF_OK is high.

![Rail rejection](datasheet_rail_rejection.png)

The rejection from VRECT to VCORE against frequency at 200 uA with the loop closed, from the ldo
bench's AC run on the extracted regulator. At the rectifier's ripple of 250 kHz it is 27.7 to 28.9 dB
over the corners, and near 9 MHz, where the regulator's inner loop is lightly damped, the rail-to-VCORE
gain peaks at -6.9 to -7.8 dB (about -11 dB on the schematic).
