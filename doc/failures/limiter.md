# limiter design failures

## Gain of 12 with 8 pF stopped a full-field run

The first draft mirrored the sense 1:1 into a 1 um diode (gain 12) and kept the 8 pF speed-up
capacitor. Its full-field run at ff and 0 C stopped at 161 us with a timestep too small at LA. The
draft that was kept has a mirror of gain 4 into a 2 um diode (gain 24) and 2 pF. It ran 15 perturbed
full-field runs (field current scaled by 1 + k x 1e-4) at tt, ss_cold and ff at 0 C with no stop
(doc/failures/clamp.md).

## Sinks drew the shunt's subthreshold current from a weak field

With the sinks' gate on the diode alone, the sinks multiplied the shunt's subthreshold current by 24
and drew it from the coil: 0.68 uA a side near a 2.2 V rail at ff_hot, and 9.4 uA at a 2.4 to 2.5 V
rail, which lowered the weak-field rail minimum by 17 mV (scratch runs with a coil driven at 2.7 and
3 mA). A 650 kohm rhigh bleed from the sinks' gate to VSS now takes about 1 uA of the mirror's output,
so the sinks stay off until the shunt carries about 25 uA.

## A behavioural source lost its expression in the trim drive

The shared trim drive (benches/common/trim_drive.sp) first wrote each bit as a brace expression at the
start of a behavioural source's expression. ngspice then replaced the whole expression with the bit's
value, so TRIM was driven to 1 V from time zero instead of from 10 us after release. The full-field runs
of the new law at ff and 0 C therefore ran the power-up at the trimmed code, and their rail sat at 3.75 V
before release. The bits are now parameters of the subcircuit, and a run at ff and 0 C reads 3.457 V.

## Stop at the slow, cold crossing with a 3.4 V rail

In `make crossings` (doc/crossings.rst) the reset_cases bench at ss_cold with the rail forced at 3.4 V
through 10 ohm stopped at 15.7 us with a timestep too small at VRECT, at code 0. There the rail lies about
0.6 V above the cold turn-on, the clamp carries tens of milliamps, and the sinks' gate is driven hard while
LA and LB sit at VSS. The same deck with the rail's source resistance scaled by 1 + k x 1e-4 (k = 1 to 3) ran
through 60 us without a stop, so the stop is the step control's, at one operating point, and not a state
that the circuit cannot leave. It stays listed here and in doc/crossings.rst. CI runs the reset cases at each
corner's own rail (2.0 V at ss_cold), where the clamp is off.

## An rhigh bleed stopped four benches at tt

The bleed was first an rhigh resistor of 650 kohm (0.5 by 240 um). In the first clean-clone CI run of the
limiter (commit 18767ad), the tt runs of rect (and its first mismatch sample), reset_cases, nofield at a
2.0 V rail and iq stopped with a timestep too small, at 65 to 238 us, while every ss_cold and ff_hot run
went through. The iq deck of that run, rerun with the bleed as rppd of the same value or as an ideal
resistor, ran through with identical figures (12.718 uA), and with rhigh it stopped again. Only the tt
corner's rhigh stopped the step control, in the kit's r3_cmc model of it, at a node that carries about a
microamp. The bleed is now rppd, 0.5 by 1250 um, and the four benches run at tt (`signoff sim
signoff/cerap.toml rect reset_cases nofield iq --corner tt --samples 0`, every row met).

## Runs stopped at quiet time points

The second clean-clone CI run of the limiter (commit 1fba06b, bleed in rppd) stopped four runs with a
timestep too small: por at tt with mismatch samples 7 (2.0 V rail) and 6 (3.4 V), rect at tt sample 7
and reset_cases at ss_cold, each at a moment when nothing in the bench switched (for example 239.175 us
into the por run, rail, VCORE, VREF and REF_OK steady). The por deck of sample 7 stops there every time,
also with 40 Newton iterations a time point in place of 10, so the Newton iteration cannot meet its
tolerances at that point at any step. Twelve runs of that deck and of the rect deck, each with the shunt
gate's 15 fF wire load scaled by 1 + k x 1e-3, ran through, so the stop is a rare event, about one run in
twenty in the CI's mix.

With the current tolerance abstol at 10 pA instead of the default 1 pA, the por deck of sample 7 ran
through with every figure, and so did the iq deck of the first CI run that had stopped every time with
the rhigh bleed (12.718 uA, the figure of the rppd and ideal-resistor runs). The macro's configuration
now sets abstol=1e-11. Every current that a row reads is a nanoamp or more, the leakage rows included, so
10 pA moves no figure by more than 0.2 %. This is a change of the simulator's tolerance backed by these
runs, not a proof that no run can stop.
