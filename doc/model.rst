Verilog-A model
===============

model/cerap.va is a behavioural model of the whole macro for system simulation. It runs a
power-up of several milliseconds in seconds, where the transistors need minutes for a fraction of
a millisecond of full field. The clamp is modelled as the circuit it is: three equal EKV
source-gate drops of the string pMOS feed R3, and the EKV shunt with its DIBL and mobility terms
sits on top of R3 behind a series resistance. R3 follows the TRIM pins by the law
R3 = Ru (F + 31 - code), with the unit Ru and the fixed part F as parameters. The string taps and
the shunt gate are internal nodes, so the rail's I-V at any code is that of model/relations.py
(``Clamp.rail_v``). The speed-up capacitor and the rest of the rail-to-gate coupling sit between
the rail and the gate, and the gate's own capacitance goes to VSS. The rest of the macro is
reduced to what a system simulation needs.

- The limiter is a sink from each coil input to VSS whose current is ``limiter_gain`` times the
  shunt's current, times tanh(V / ``limiter_knee_v``) of its own input, so it saturates as the
  input falls to VSS. The sense and the mirror draw ``limiter_supply_ratio`` times the shunt's
  current from VRECT. Both are off while TEST is high, as RUN is in the circuit.
- The rectifier is a conducting path from each coil input to VRECT when the input is above the
  rail by more than a threshold, and from VSS to the input when the input is below VSS by more
  than a threshold, each with an on-resistance. A 0.9 uA sink holds each input at VSS.
- The regulator's set point is VREF times a gain, and follows it with the loop's time constant.
  The pass device only sources current, through an output resistance, up to a limit, and its
  output stays a dropout voltage below VRECT. It draws its quiescent current from VRECT while
  enabled.
- The enable is TEST low and REF_OK high, each read at half of VRECT, with VRECT above 0.9 V.
- The reset compares VCORE with 0.92 and 0.83 of VREF, with hysteresis. While VCORE is good and
  the macro is enabled, an RC state charges, and POR_N is released when it passes half way
  (after ``por_delay_s``). A low VCORE drains it within ``por_filter_s``, and a disable asserts
  the reset at once. POR_N is pulled to VCORE or to VSS through ``por_out_ohm``.

Every state is continuous in time (``ddt`` on internal nodes, tanh and softplus), because OpenVAF
supports no event, timer, transition or delay.

Pins
----

The pins are those of the subcircuit ``cerap`` in cells/cerap.spice, in the same order.

=========== ========= ====================================================================
Pin         Direction Model
=========== ========= ====================================================================
LA, LB      in        rectifier paths to VRECT and from VSS, limiter sinks, 0.9 uA floor sink
VRECT       supply    clamp, limiter supply, regulator input, quiescent current
VCORE       out       regulator output, reset input
VREF        in        regulator set point and reset thresholds, draws no current
REF_OK      in        enable, high above half of VRECT
POR_N       out       reset, low while asserted
TRIM0-TRIM4 in        R3 code, a bit is set above ``trim_threshold_v``, draws no current
TEST        in        disables limiter, regulator and reset above half of VRECT
VSS         ground
=========== ========= ====================================================================

Parameters
----------

The clamp's parameters carry the names of model/relations.py. The model bench reads the clamp's,
the gate's, the limiter's and the rectifier's parameters at each corner, so their defaults are
starting values only. Take them from clamp_fit.txt of a model bench run at your corner. The
regulator's and reset's defaults are the values at tt that model/envelope.sp names with their
bench runs.

======================= ========= ===============================================
Parameter               Default   Meaning
======================= ========= ===============================================
string_spec_a           2e-7 A    string pMOS specific current Is
string_threshold_v      0.75 V    string pMOS threshold
string_slope            1.4       string pMOS slope factor n
string_theta            0 1/V     string pMOS mobility reduction
shunt_spec_a            5e-3 A    shunt specific current, all ten parts
shunt_threshold_v       0.75 V    shunt threshold at zero drain voltage
shunt_slope             1.3       shunt slope factor
shunt_dibl              0.02 V/V  shunt threshold shift per volt of rail
shunt_theta             0 1/V     shunt mobility reduction
unit_ohm                250 kohm  Ru, the R3 segment of TRIM0
fixed_units             3.5       F, the part of R3 that no switch shorts, in units
series_ohm              2 ohm     series resistance of the clamp
switch0_ohm-switch4_ohm 0 ohm     trim switch resistance while its bit is set
trim_threshold_v        0.6 V     TRIM threshold, half the core level
speedup_f               2 pF      speed-up capacitor, rail to shunt gate
overlap_f               2.3 pF    rest of the rail-to-gate coupling
gate_f                  13 pF     shunt gate, R3 and limiter sense to VSS
limiter_gain            14        each sink's current over the shunt's
limiter_knee_v          0.15 V    sink input at which tanh saturates
limiter_supply_ratio    0.04      limiter's VRECT current over the shunt's
rect_on_ohm             1.5 ohm   coil input to VRECT
rect_threshold_v        0 V       threshold of that path
ground_on_ohm           0.8 ohm   VSS to coil input
ground_threshold_v      0 V       threshold of that path
floor_a                 0.9 uA    floor sink on each coil input
ldo_gain                0.996     VCORE over VREF
ldo_dropout_v           0.21 V    least drop from VRECT to VCORE
ldo_out_ohm             0.235 ohm output resistance
ldo_settle_s            2.17 us   time constant of the set point
ldo_limit_a             10 mA     largest pass current
ldo_quiescent_a         8.15 uA   regulator and bias current from VRECT
ldo_bleed_a             2.5 uA    VCORE to VSS while enabled
por_high_ratio          0.92      VCORE over VREF that starts the release delay
por_low_ratio           0.83      VCORE over VREF that asserts the reset
por_compare_s           1 us      comparator time constant
por_delay_s             50 us     release delay
por_filter_s            2 us      time from a low VCORE to the reset
por_clear_s             0.2 us    time from a disable to an empty delay state
por_out_ohm             10 kohm   POR_N output resistance
======================= ========= ===============================================

The smoothing widths (``trim_smooth_v``, ``rect_smooth_v``, ``ldo_smooth_v``, ``logic_smooth_v``,
``por_smooth_v``) are numerical and need no change. Note that the shunt's DIBL term reads the pin
voltage VRECT, as ``Clamp.rail_v`` does, and not the node behind the series resistance.

The defaults of ``unit_ohm`` and ``fixed_units`` (250 kohm and 3.5 units) belong to an earlier
trim law. The core now holds a fixed part of 2.5 units, and the model bench reads a unit of
410.7 kohm at tt and 27 C (in the run named under Model bench), so a model card must set both.

Compiling and including the model
---------------------------------

``make model`` compiles model/cerap.va with OpenVAF into build/model/cerap.osdi. The .osdi is
built, never committed. ngspice 45 loads it in either of two ways, both of which work in batch
mode (``ngspice -b``) and in pipe mode (``ngspice -p``):

- ``pre_osdi build/model/cerap.osdi`` in a ``.control`` section of the deck, or
- ``osdi build/model/cerap.osdi`` in a .spiceinit beside the deck. ``pre_osdi`` is not a command
  there, and a relative path is taken from the folder that ngspice runs in.

An instance is an N device with a model card of type ``cerap``::

   .model cerap_tt cerap string_spec_a=1.33e-8 string_threshold_v=0.623 ...
   nmacro LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap_tt

The temperature is the circuit's (``.temp``), but only the thermal voltage follows it. The fitted
parameters hold at the temperature that they were fitted at.

Model bench
-----------

The model bench (benches/model.py, ``signoff sim signoff/cerap.toml model --corner tt``) reads
the model's parameters at each corner from simulations of the blocks at that corner, and judges
the model against the clamp core. It runs these steps:

1. It reads R3's fixed part F from the core's netlist (``relations.read_core``, described in
   doc/relations.rst), and copies TRIM0's segment of R3 and the speed-up capacitor from the same
   netlist into its deck. No constant of the trim law is typed into the bench.
2. It trims the core at 27 C with the production program, as the core bench does.
3. At the corner's temperature, it reads Ru from the copied segment and sweeps the rail from 1.8
   to 4.6 V in 5 mV steps at codes 0, 31 and the trimmed code. Each sweep of codes 0 and 31 is
   read at 25 currents from 1 uA to 10 mA, and the sweep at the trimmed code keeps the gate's
   voltage beside the rail's current.
4. It reads the gate's capacitances in two AC runs at 500 kHz, with the rail held where the
   trimmed core carries 1 mA. One amp into the gate with the rail held gives the gate's whole
   capacitance, and one volt on the rail with no current into the gate gives the coupling from
   the rail to the gate. The coupling is read from the gate's side, because that is what moves
   the gate, and the shunt's charge model gives a different transcapacitance from the gate to
   its drain. ``speedup_f`` is the copied capacitor alone, ``overlap_f`` the rest of the
   coupling, and ``gate_f`` the whole less the coupling, plus the limiter's sense from step 6.
5. It runs the rectifier alone for three cycles, its rail held at the same voltage and RUN high,
   from a floating 125 kHz source 0.4 V above the rail with 5 ohm a side. A straight line of the
   pass drop (LA less VRECT) and one of the ground drop (VSS less LB) against the current, over
   the part of the last LA pulse above half its peak, give the on-resistances and thresholds.
   The half-cycle in which LB is high is left out, because side B's pass device turns off late
   and current flows back from the rail for tens of nanoseconds.
6. It runs the limiter alone at the same rail, RUN high and LA and LB at half the rail. It sweeps
   the gate from 0 to 1.2 V, and divides each sink's current and the limiter's VRECT current by
   the shunt's current at the same gate voltage, taken from the sweep at the trimmed code. The
   gain and the supply ratio are the geometric means from 0.1 to 3.2 mA of shunt current. A sweep
   of LA from 0 to half the rail, the gate at 1 mA of shunt current, gives the knee, and an AC run
   of the gate gives the sense's capacitance.
7. It fits the string, the shunt and the series resistance to the 50 points of step 3 by least
   squares through ``Clamp.rail_v``. The form spans weak and strong inversion, because a fit to
   1 mA alone extrapolates 50 to 60 mV low at 5 mA.
8. It runs the compiled model in ngspice with every parameter read above and the TRIM pins driven
   to the trimmed code, and reads its rail at 5 mA as the tester reads the transistors' rail
   (``tester.forced``). No sweep of the fit contains that point.

It prints ``rail_5ma_err_mv``, the model's and the transistors' rails and the block parameters,
and logs the comparison at 1 uA, 1 mA and 10 mA. It writes the sweeps, the fitted points
(fit_points.txt), the block runs (rect_run.txt, limiter_gain.txt, limiter_knee.txt) and every
parameter (clamp_fit.txt) into its run folder. The specification holds the error to at most
25 mV at every corner (row ``model_rail_5ma``).

The bench lists clamp_core, limiter and rect among its cells in signoff/cerap.toml. Only the clamp
core is drawn, so the limiter and the rectifier are simulated from their schematics, and signoff
reports the row ``model_rail_5ma`` as met "on the schematic".

The figures below come from
``signoff sim signoff/cerap.toml model relations --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/work/docs13/sim``
on commit fc97aa4 of branch limiter on 2026-12-25, with .venv/bin first on PATH. The clamp core is
the merged extraction build/gds/clamp_core.macro.spice of the drawn core, built by ``make
extracted`` from layout/clamp_core.py of the same commit. The model bench took 50 s (tt), 70 s
(ss_cold) and 48 s (ff_hot), most of it in the fit, and the whole run took 1 min 44 s on two
cores.

======= ==== ============ ============ ========= ============================
Corner  Code Transistors  Model        Error     Fit, worst of 50 points
======= ==== ============ ============ ========= ============================
tt      24   3.3197 V     3.3146 V     5.02 mV   1.80 mV
ss_cold 13   3.3623 V     3.3609 V     1.37 mV   3.20 mV
ff_hot  29   3.3763 V     3.3647 V     11.54 mV  2.99 mV
======= ==== ============ ============ ========= ============================

At the trimmed code the model lies within 11.9 mV of the transistors at every current logged
(model less transistors):

======= ============ ============ ============
Corner  1 uA         1 mA         10 mA
======= ============ ============ ============
tt      -5.5 mV      -7.6 mV      +2.6 mV
ss_cold +2.3 mV      +1.6 mV      -2.0 mV
ff_hot  +0.6 mV      -7.1 mV      -11.9 mV
======= ============ ============ ============

The error is largest at ff_hot, where the model reads 7 to 12 mV low from 1 mA up at code 29,
although no point of the fit at codes 0 and 31 misses by more than 3.0 mV. The row's 25 mV limit
is met there with 13 mV to spare.

The block parameters of the same run are below. Both thresholds of the rectifier came out below
0.25 mV at every corner.

======= ========= ========= ======== ======= ======= ====== ========= =========
Corner  speedup_f overlap_f gate_f   Limiter Supply  Knee   rect_on   ground_on
======= ========= ========= ======== ======= ======= ====== ========= =========
tt      2.004 pF  2.443 pF  13.80 pF 12.78   0.0376  225 mV 1.536 ohm 0.772 ohm
ss_cold 2.204 pF  2.409 pF  13.77 pF 11.25   0.0354  218 mV 1.893 ohm 0.740 ohm
ff_hot  1.805 pF  2.458 pF  13.91 pF 14.29   0.0397  237 mV 1.378 ohm 0.802 ohm
======= ========= ========= ======== ======= ======= ====== ========= =========

The limiter's gain moves with the shunt's current (11.3 to 13.6 at tt, 10.1 to 12.2 at ss_cold
and 12.3 to 15.0 at ff_hot from 0.1 to 3.2 mA), and tanh misses the sink's drain sweep by up to
9.7 to 12.1 % of its current, because the sink keeps rising above its knee. The limiter's sense
adds 0.23 pF to the gate at every corner. The gate's capacitance to VSS grows with the shunt's
current (11.2 pF at 1 uA and 17.3 pF at 5 mA at tt), and the coupling stays within 4.2 to 4.7 pF
over the corners. The model holds the values at 1 mA.

The clamp's fit is not unique. The shunt's specific current settles on its upper bound of 1 A at
every corner. At tt and ff_hot the DIBL and mobility terms go to their lower bound of zero, and a
series resistance of 3.9 ohm (tt) or 4.7 ohm (ff_hot) takes up the bend at high current. At
ss_cold the shunt's threshold settles on its upper bound of 1.5 V, with a DIBL of 0.13 V/V and
4.0 ohm. The fitted values describe the curve from 1 uA to 10 mA, not the device, so do not read
them as device parameters or use them far beyond 10 mA.

tests/test_model.py compiles the model into a temporary folder and checks it in ngspice against
``Clamp.rail_v`` at four codes and five currents from 1 uA to 10 mA, with the ss_cold fit, with a
larger fixed part and with a set that has the mobility, DIBL and switch terms. On commit fc97aa4
(``pytest tests/test_model.py``, 21 passed) the two agree within 10.4 uV, and the test fails above
0.1 mV. It also checks the limiter's sinks against the shunt's current of the relations, with TEST
low and high, and the bench's readings of the gate, the rectifier and the limiter on signals with
known answers.

Power-up record
---------------

``make envelope`` runs the model bench at tt on the extracted core (build it first with ``make
extracted``) and then model/envelope.py, which reads the bench's clamp_fit.txt, runs
model/envelope.sp in ngspice and draws doc/envelope.png. The deck drives the coil of
benches/common/coil.sp with a field that rises from zero to full (12 mA, 12 V open circuit) over
5 ms, holds it for 1 ms, turns it off for 1 ms and back on to 10 ms. The rail has its 10 nF,
VCORE carries 6 kohm (200 uA) and 100 pF, and the bench reference supplies VREF and REF_OK. TRIM
is at code 0 while the reset is asserted and at the trimmed code (24 at tt) once released. Every
parameter of the clamp, the gate, the limiter and the rectifier comes from the model bench's
run, and the regulator and reset values in the deck name the bench runs they come from.

.. image:: envelope.png

The figures below and doc/envelope.png come from
``model/envelope.py --fit build/work/docs13/sim/spec/model/tt/clamp_fit.txt --workdir build/work/docs13/envelope``
on commit fc97aa4, with the tt clamp_fit.txt of the run above. ``make envelope`` does the same
with a model bench run of its own.

================================================ ==========
Figure                                           Value
================================================ ==========
reset release after the field starts             0.997 ms
VCORE at release                                 1.1952 V
highest rail over the 10 ms                      3.689 V
reset asserted after the field goes off          64.200 us
VCORE below 1.164 V after the field goes off     64.203 us
VRECT when the reset asserts                     1.778 V
second release                                   7.081 ms
================================================ ==========

The highest rail comes 30 us after the field returns at 7 ms in 10 us, when the rail climbs
from 1.78 V faster than the gate can follow through its coupling to the rail. In full field the
rail otherwise stays below 3.26 V. In the dropout the reset asserts before VCORE leaves regulation. Both follow the same event: the rail
falls to 1.778 V, VREF leaves its 1 % window and REF_OK falls, which asserts the reset at once
and turns the regulator off. Note that the two times are read on the run's 50 ns time step, so
their 3 ns difference is not resolved.

Slow envelope, model and transistors
------------------------------------

While the field rises, the rail stops near 1.8 V. Each time REF_OK rises, the regulator takes
the 200 uA load and its quiescent current from the rail, the rail falls below 1.788 V, where the
bench reference's VREF (VRECT less 0.6 V) leaves its 1 % window, and REF_OK falls again. At about
a fifth of full field the coil cannot hold the rail above that level with the load. The stall
starts at 16 to 17 % of full field and ends near 19 %, after which REF_OK stays high and the
reset releases after its delay.

To see whether the transistors stop too, the whole macro (schematic cells, tt, code 24) was run
once through the same envelope from 0 to 0.97 ms with
``model/envelope.py --fit build/work/docs13/sim/spec/model/tt/clamp_fit.txt --transistors 0.97m --workdir build/work/docs13/envelope_top``
on commit fc97aa4. It runs model/envelope_top.sp with second-order Gear and an unloaded copy of
the coil under the same envelope. The copy's half peak-to-peak is held against the tank's
response to the envelope (12 V times the envelope, lagged by the tank's 2RC of 50.6 us), and it
stayed within -0.22 % over all 63 cycles whose expected swing is 1 V or more. The run took 88 s.

=================================== ======================== ====================
Figure, 0.84 to 0.97 ms             Model                    Transistors
=================================== ======================== ====================
rail first at 1.8 V                 0.822 ms                 0.842 ms
lowest and highest rail             1.779 and 1.863 V        1.778 and 1.908 V
rising edges of REF_OK              9                        10
last rising edge of REF_OK          0.943 ms (18.9 %)        0.927 ms (18.5 %)
highest VCORE                       1.195 V                  1.203 V
reset                               asserted until 0.997 ms  released at 0.969 ms
=================================== ======================== ====================

The percentages are the field at the last rising edge, as a fraction of full. The transistors
stop too, by the same mechanism and at the same field, so the model is right here. Both leave
the stall at about 19 % of full field, the transistors 15 us earlier. Until their last rising
edge of REF_OK the transistors hold POR_N below 0.12 mV, and they release the reset 42 us after
it, 28 us ahead of the model. The stall is the macro's behaviour under this record: the enable is
REF_OK and RUN alone (cells/ctl.spice), with no hysteresis on the rail of its own, and the record
draws its 200 uA from the start. The core logic sees no release during the stall, and the release
waits until the field can carry the load. A change would belong in the circuit, for example a
rail threshold with hysteresis on the enable or a load held off until release, and none is made
here. Note that the specification's start-up row holds the load at 10 uA until release.

Below a rail of about 1 V the two differ. The transistors' rail stays under 0.1 V until 0.45 ms
and then rises from 0.5 to 1.0 V within 16 us at 0.56 ms, once the coil's swing of about 1.2 V
turns the pass and ground devices on as MOS diodes. The model's rectifier conducts from a rail of
zero, so its rail leads by up to 0.82 V (at 0.44 ms) before 0.58 ms, by 0.21 V at 0.6 ms and by
65 mV at 0.8 ms.

Run time
--------

================================= ================== ============================= ===========
Run                               Netlist            Span                          Wall time
================================= ================== ============================= ===========
envelope_top (--transistors)      transistors        0 to 0.97 ms of the envelope  88 s
envelope_10ms                     Verilog-A model    10 ms                         2.7 s
full_field_320us                  Verilog-A model    320 us of full field          0.1 s
================================= ================== ============================= ===========

The three rows are the runs above, the transistor run beside the two model runs. In full field
from zero the model releases the reset at 80.5 us with a rail peak of 3.259 V (full_field_320us).
The top bench was not run with the limiter here. Before the limiter (commit f4e2bd9, 2026-12-24), the first 320 us
of full field took 454 s on the transistors (``signoff sim signoff/cerap.toml top --corner tt``)
and 0.2 s on the model.

What the model leaves out
-------------------------

- The rectifier's cold start. Below a rail of about 1 V the pass and ground devices conduct only
  as MOS diodes, while the model conducts from a rail of zero.
- The rectifier's comparators, their bias and their turn-on delay, and the current that flows
  back from the rail while a pass device turns off late. In test mode the real rectifier's
  comparators are off, and the model does not change its paths.
- The limiter's mirror and the sinks' shared gate, which follow the shunt with a delay, the
  gain's change with current, and the sinks' rise above their knee.
- The gates and bodies of the rectifier's devices, so no device voltage other than the pins'.
- The regulator's loop dynamics beyond one time constant, its ripple rejection and its
  load-step response.
- The string's and R3's capacitances other than the gate's lumped capacitance, and the gate
  capacitance's change with the shunt's current.
- Temperature dependence of any parameter other than the thermal voltage, mismatch and process.
- The bias block and the quiescent current of the rectifier's comparators, and the load on VREF.
