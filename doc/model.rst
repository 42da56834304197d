Verilog-A model
===============

model/cerap.va is a behavioural model of the whole macro for system simulation. It runs a
power-up of several milliseconds in seconds, where the transistors need minutes for a few hundred
microseconds. The clamp is modelled as the circuit it is: three equal EKV source-gate drops of
the string pMOS feed R3, whose value follows the TRIM pins by the binary law, and the EKV shunt
with its DIBL and mobility terms sits on top of R3 behind a series resistance. The string taps
and the shunt gate are internal nodes, so the rail's I-V at any code is that of
model/relations.py (``Clamp.rail_v``). The rest of the macro is reduced to what a system
simulation needs.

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
LA, LB      in        rectifier paths to VRECT and from VSS, 0.9 uA floor sink
VRECT       supply    clamp, regulator input, quiescent current
VCORE       out       regulator output, reset input
VREF        in        regulator set point and reset thresholds, draws no current
REF_OK      in        enable, high above half of VRECT
POR_N       out       reset, low while asserted
TRIM0-TRIM4 in        R3 code, a bit is set above ``trim_threshold_v``, draws no current
TEST        in        disables regulator and reset above half of VRECT
VSS         ground
=========== ========= ====================================================================

Parameters
----------

The clamp's parameters carry the names of model/relations.py. Their defaults are starting values
only, so take the clamp's values from a run of the model bench at your corner. The rectifier's,
regulator's and reset's defaults are the values at tt that model/envelope.sp names with their
bench runs.

======================= ========= =============================================
Parameter               Default   Meaning
======================= ========= =============================================
string_spec_a           2e-7 A    string pMOS specific current Is
string_threshold_v      0.75 V    string pMOS threshold
string_slope            1.4       string pMOS slope factor n
string_theta            0 1/V     string pMOS mobility reduction
shunt_spec_a            5e-3 A    shunt specific current, all ten parts
shunt_threshold_v       0.75 V    shunt threshold at zero drain voltage
shunt_slope             1.3       shunt slope factor
shunt_dibl              0.02 V/V  shunt threshold shift per volt of rail
shunt_theta             0 1/V     shunt mobility reduction
unit_ohm                125 kohm  one R3 unit
series_ohm              2 ohm     series resistance of the clamp
switch0_ohm-switch4_ohm 0 ohm     trim switch resistance while its bit is set
trim_threshold_v        0.6 V     TRIM threshold, half the core level
speedup_f               8 pF      speed-up capacitor, rail to shunt gate
overlap_f               2.5 pF    shunt gate-drain overlap
gate_f                  11 pF     shunt gate and R3 to VSS
rect_on_ohm             0.75 ohm  coil input to VRECT
rect_threshold_v        11 mV     threshold of that path
ground_on_ohm           0.25 ohm  VSS to coil input
ground_threshold_v      11 mV     threshold of that path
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
======================= ========= =============================================

The smoothing widths (``trim_smooth_v``, ``rect_smooth_v``, ``ldo_smooth_v``, ``logic_smooth_v``,
``por_smooth_v``) are numerical and need no change. Note that the shunt's DIBL term reads the pin
voltage VRECT, as ``Clamp.rail_v`` does, and not the node behind the series resistance.

Compiling and including the model
---------------------------------

``make model`` compiles model/cerap.va with OpenVAF into build/model/cerap.osdi. The .osdi is
built, never committed. ngspice 45 loads it in either of two ways, both of which work in batch
mode (``ngspice -b``) and in pipe mode (``ngspice -p``):

- ``pre_osdi build/model/cerap.osdi`` in a ``.control`` section of the deck, or
- ``osdi build/model/cerap.osdi`` in a .spiceinit beside the deck. ``pre_osdi`` is not a command
  there, and a relative path is taken from the folder that ngspice runs in.

An instance is an N device with a model card of type ``cerap``::

   .model cerap_tt cerap string_spec_a=2.18e-8 string_threshold_v=0.630 ...
   nmacro LA LB VRECT VCORE VREF REF_OK POR_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST 0 cerap_tt

The temperature is the circuit's (``.temp``), but only the thermal voltage follows it. The fitted
parameters hold at the temperature that they were fitted at.

Model bench
-----------

The model bench (benches/model.py, ``signoff sim signoff/cerap.toml model --corner tt``) fits the
clamp at each corner and judges the model against the extracted clamp core. It runs these steps:

1. It trims the extracted core at 27 C with the production program, as the core bench does.
2. At the corner's temperature, it reads one rppd unit of R3 for ``unit_ohm`` and sweeps the rail
   from 1.8 to 4.6 V in 5 mV steps at codes 0 and 31. Each sweep is read at 25 currents from
   1 uA to 10 mA.
3. It fits the string, the shunt and the series resistance to those 50 points by least squares
   through ``Clamp.rail_v``. The form spans weak and strong inversion, because a fit to 1 mA
   alone extrapolates 50 to 60 mV low at 5 mA.
4. It runs the compiled model in ngspice with the fitted parameters and the TRIM pins driven to
   the trimmed code, and reads its rail at 5 mA as the tester reads the transistors' rail
   (``tester.forced``). No sweep of the fit contains that point.

It prints ``rail_5ma_err_mv``, the model's and the transistors' rails, and logs the comparison at
1 uA, 1 mA and 10 mA. It writes the sweeps (sweep_code0.txt, sweep_code31.txt), the fitted
points (fit_points.txt) and the parameters (clamp_fit.txt) into its run folder. The specification
holds the error to at most 25 mV at every corner (row ``model_rail_5ma``).

The figures below come from ``signoff sim signoff/cerap.toml model --corner CORNER --samples 0``,
one corner at a time, on the working tree of commit f4e2bd9 on 2026-12-24. Each run took 40 s
(tt), 107 s (ss_cold) and 53 s (ff_hot), most of it in the fit.

======= ==== ============ ============ ========= ============================
Corner  Code Transistors  Model        Error     Fit, worst of 50 points
======= ==== ============ ============ ========= ============================
tt      25   3.3376 V     3.3321 V     5.59 mV   1.06 mV
ss_cold 12   3.3448 V     3.3459 V     1.10 mV   1.64 mV
ff_hot  30   3.3939 V     3.3883 V     5.52 mV   3.01 mV
======= ==== ============ ============ ========= ============================

At the trimmed code the model lies within 5.6 mV of the transistors at every current logged:

======= ============ ============ ============
Corner  1 uA         1 mA         10 mA
======= ============ ============ ============
tt      -2.9 mV      -5.2 mV      -2.6 mV
ss_cold +4.3 mV      +3.5 mV      +1.8 mV
ff_hot  +1.4 mV      -2.5 mV      -5.2 mV
======= ============ ============ ============

The fit is not unique. The shunt's specific current settles on its upper bound of 1 A at every
corner, and with it a mobility term of about 4/V (tt, ff_hot) or a DIBL of 0.14 V/V (ss_cold).
The fitted values describe the curve from 1 uA to 10 mA, not the device, so do not read them as
device parameters or use them far beyond 10 mA.

tests/test_model.py compiles the model into a temporary folder and checks it in ngspice against
``Clamp.rail_v`` at four codes and five currents from 1 uA to 10 mA, with the ss_cold fit and with
a set that has the mobility, DIBL and switch terms. The two agree within 8 uV, and the test
fails above 0.1 mV.

Power-up record
---------------

``make envelope`` runs the model bench at tt on the extracted core (build it first with ``make
extracted``) and then model/envelope.py, which reads the bench's clamp_fit.txt, runs
model/envelope.sp in ngspice and draws doc/envelope.png. The deck drives the
coil of benches/common/coil.sp with a field that rises from zero to full (12 mA, 12 V open
circuit) over 5 ms, holds it for 1 ms, turns it off for 1 ms and back on to 10 ms. The rail has
its 10 nF, VCORE carries 6 kohm (200 uA) and 100 pF, and the bench reference supplies VREF and
REF_OK. TRIM is at code 0 while the reset is asserted and at the trimmed code (25) once released.
The regulator, rectifier and reset values in the deck name the bench runs they come from.

.. image:: envelope.png

The figures below come from ``make envelope`` on the working tree of commit f4e2bd9 on
2026-12-24.

================================================ ==========
Figure                                           Value
================================================ ==========
reset release after the field starts             1.023 ms
VCORE at release                                 1.1952 V
highest rail over the 10 ms                      3.517 V
reset asserted after the field goes off          72.400 us
VCORE below 1.164 V after the field goes off     72.406 us
VRECT when the reset asserts                     1.788 V
second release                                   7.081 ms
================================================ ==========

In the dropout the reset asserts before VCORE leaves regulation. Both follow the same event: the
rail falls to 1.788 V, VREF leaves its 1 % window and REF_OK falls, which asserts the reset at
once and turns the regulator off. Note that the two times are read on the run's 50 ns time
step, so their 6 ns difference is not resolved. The order follows from the model itself, in
which a disable asserts the reset at once, while VCORE needs about 16 ns to fall from 1.195 to
1.164 V through the 6 kohm load and 100 pF.

While the field rises, the rail stops near 1.8 V from 0.84 to 0.97 ms. Each time REF_OK rises,
the regulator takes the 200 uA load from the rail, the rail falls below the reference's window,
and REF_OK falls again. The release waits until the rail can carry the load. The transistors
were not run through this part of the envelope.

Run time
--------

The model and the transistors were timed on the same first 320 us of full field from zero
(``tran 50n 320u 0 50n``, 200 uA load, trimmed code loaded after release).

=================================== ================= =========== ============ =============
Run                                 Netlist           Wall time   Release      Rail peak
=================================== ================= =========== ============ =============
top bench, tt, 27 C                 transistors       454 s       172.6 us     3.548 V
model/envelope.py, full_field_320us Verilog-A model   0.2 s       172.5 us     3.517 V
=================================== ================= =========== ============ =============

The transistors' time is the 27 C point of ``signoff sim signoff/cerap.toml top --corner tt
--samples 0`` on 2026-12-24, from the writing of its deck to the end of its log, with the 0 C
point of the same run beside it on a machine shared with other runs. The model's time comes from
``make envelope`` above, whose whole 10 ms envelope took 6.2 s.

What the model leaves out
-------------------------

- The rectifier's comparators, their bias and their turn-on delay. The model conducts whenever
  an input passes the rail by the threshold, and never conducts in reverse. In test mode the
  real rectifier's comparators are off, and the model does not change its paths.
- The gates and bodies of the rectifier's devices, so no device voltage other than the pins'.
- The regulator's loop dynamics beyond one time constant, its ripple rejection and its
  load-step response.
- The string's and R3's capacitances, other than the shunt gate's lumped capacitance.
- Temperature dependence of any parameter other than the thermal voltage, mismatch and process.
- The bias block and the quiescent current of the rectifier's comparators, and the load on VREF.
