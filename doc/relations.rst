Clamp relations
===============

Two relations give the clamp's turn-on voltage at 1 uA and its leakage at a 2.2 V rail for any
trim code and temperature. They follow the Appendix of "On-Chip ESD Protection Design by Using
Polysilicon Diodes in CMOS Process", with the diodes replaced by the three diode-connected
sg13_hv_pmos of the string. You can use them to see how a change of R3, of the string or of
the shunt moves the trim law before you simulate the core. model/relations.py holds them, and
the relations bench (benches/relations.py) fits their parameters to kit devices and checks them
against the extracted clamp core.

Equations
---------

Each MOS follows the EKV forward current, with the threshold lowered by DIBL and a mobility
reduction term:

.. math::

   I = I_s \frac{F^2}{1 + \theta \, 2 n U_T F}, \qquad
   F = \ln\left(1 + \exp\frac{V_{GS} - V_T + \sigma V_{DS}}{2 n U_T}\right)

R3 holds 7 fixed units and the segments of 2, 4, 8, 16 and 32 units of TRIM0 to TRIM4. A set
bit replaces its segment by its switch:

.. math::

   R_3 = R_u \Big(7 + \sum_{b \,\mathrm{clear}} N_b\Big) + \sum_{b \,\mathrm{set}} R_{sw,b}

The turn-on solves the current balance at the shunt gate for 1 uA and then adds the three equal
source-gate drops of the string, which carries the current of R3:

.. math::

   \frac{V_g}{R_3} + I_{shunt}(V_g, V_{rail}) = 1\,\mu\mathrm{A}, \qquad
   V_{rail} = 3\, V_{SG}\!\left(\frac{V_g}{R_3}\right) + V_g + I R_s

The leakage solves the string and R3 for the gate at the 2.2 V rail and adds the shunt's
current at that gate:

.. math::

   3\, V_{SG}\!\left(\frac{V_g}{R_3}\right) + V_g = 2.2\,\mathrm{V}, \qquad
   I_{leak} = \frac{V_g}{R_3} + I_{shunt}(V_g, 2.2\,\mathrm{V})

The series resistance R_s is zero in these fits. It is left for the model, which fits the
clamp's I-V up to 10 mA.

Device sweeps and fit
---------------------

The bench sweeps each device alone in ngspice with the corner's model sections, at 27 C for
the turn-on and at the corner's temperature for the leakage. Each sweep is written to a text
file in the run folder (for example string_27c.txt and shunt_60c_2.2v.txt), and the fit reads
them back. A missing file, a missing column or a number that does not parse stops the bench.

.. list-table::
   :header-rows: 1

   * - Device
     - Sweep
     - Fitted
   * - sg13_hv_pmos w=1u l=3.8u, diode-connected, body on source
     - source-gate 0.2 to 1.4 V
     - Is, Vt, n and theta in log current from 3 nA to 0.6 uA
   * - sg13_hv_nmos w=1200u l=0.6u ng=120, one instance
     - gate 0 to 1.2 V at drains of 2.2 and 2.8 V
     - Vt, n and DIBL in log current from 10 pA to 2 uA; Is and theta from the whole sweep
   * - rppd w=0.5u l=240.4u, body at VSS
     - 0.01 to 0.7 V
     - conductance through the origin
   * - sg13_hv_nmos w=1u and w=2u l=0.45u, gate at the corner's logic high
     - drain 5 to 50 mV
     - conductance through the origin

The fitted ranges are the currents that the relations reach at the three corners. The string
runs from 7.7 nA (leakage at ss and 0 C, code 0) to 0.37 uA (turn-on at code 31), and one
shunt instance runs up to 1.09 uA (leakage at ff and 60 C, code 0). The diode-connected string
holds its drain at its gate, so its DIBL is folded into its other parameters. The shunt's range
lies in weak inversion, where Is and Vt trade against each other, so Is and theta are taken from
the whole sweep and held while Vt, n and DIBL are fitted over the range. The shunt in the clamp
is ten such instances, so its Is is ten times that of the one swept. The switch of TRIM0 is the
wide one.

Fitted parameters
-----------------

The parameters below come from ``make relations``, which runs
``signoff sim signoff/cerap.toml relations --corner C --samples 0`` at tt, ss_cold and ff_hot in
turn, on 2026-12-24 on the working tree of commit f4e2bd9. The shunt's Is is for the ten
instances. The string's theta came out at its lower bound of zero at every corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - String Is, Vt, n
     - Shunt Is, Vt, n, DIBL, theta
     - R3 unit
     - Switch, TRIM0's switch
   * - tt, 27 C
     - 16.51 nA, 0.6240 V, 1.3574
     - 10.62 mA, 0.6897 V, 1.3773, 0.0126, 1.439 1/V
     - 122.218 kohm
     - 4.794 kohm, 2.278 kohm
   * - ss_cold, 27 C
     - 16.09 nA, 0.6733 V, 1.3725
     - 11.41 mA, 0.7454 V, 1.3756, 0.0129, 2.017 1/V
     - 134.426 kohm
     - 6.151 kohm, 2.905 kohm
   * - ss_cold, 0 C
     - 14.75 nA, 0.7055 V, 1.3641
     - 7.631 mA, 0.7428 V, 1.3484, 0.0127, 1.182 1/V
     - 133.852 kohm
     - 5.474 kohm, 2.575 kohm
   * - ff_hot, 27 C
     - 16.88 nA, 0.5748 V, 1.3420
     - 8.943 mA, 0.6262 V, 1.3668, 0.0126, 0.7839 1/V
     - 110.010 kohm
     - 3.897 kohm, 1.859 kohm
   * - ff_hot, 60 C
     - 18.37 nA, 0.5335 V, 1.3500
     - 10.35 mA, 0.6121 V, 1.3900, 0.0126, 0.8551 1/V
     - 110.670 kohm
     - 4.447 kohm, 2.128 kohm

Agreement with the extracted core
---------------------------------

The bench reads the extracted core (build/gds/clamp_core.macro.spice) through the production
tester's rail sweep at all 32 codes at 27 C, where the 1 uA crossing is the turn-on, and at a
2.2 V rail at all 32 codes at the corner's temperature. Errors are the relation less the
extracted core. The figures are from the same ``make relations`` run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest turn-on error
     - Largest leakage error
     - At the trimmed code
   * - tt
     - -2.768 mV at code 27
     - +0.951 % at code 0
     - code 25: -2.36 mV, -0.56 %
   * - ss_cold (leakage at 0 C)
     - -1.940 mV at code 23
     - -0.909 % at code 31
     - code 12: -0.66 mV, -0.61 %
   * - ff_hot (leakage at 60 C)
     - -3.924 mV at code 28
     - -5.794 % at code 0
     - code 30: -3.63 mV, +1.14 %

The trimmed codes are those of the production trim in the README's results. The extracted core
reads a turn-on of 2.4705 to 3.1430 V from code 0 to code 31 at tt, 2.6868 to 3.3870 V at
ss_cold and 2.2504 to 2.8914 V at ff_hot.

The leakage error is largest at ff_hot and low codes, because at 60 C their turn-on lies below
2.2 V and the shunt conducts (11.58 uA at code 0). The shunt current then follows the gate
exponentially, and one millivolt of gate moves it by about 2.5 %. From code 19 up, where the
leakage is below 1 uA, the error at ff_hot is within 3.4 %. The turn-on error grows toward the
high codes, where the string runs in moderate inversion and one percent of string current moves
each source-gate drop by more than a millivolt. Leaving out the switches' resistance, about
2.5 % of R3 at code 31, would raise the turn-on there by 9 to 13 mV.

Two rows of the project hold the relations at every corner: relations_turn_on_error at most
8 mV and relations_leakage_error at most 15 %.

What was not run
----------------

- Mismatch samples. The rows run at the three corners alone, and the fit uses the corner's
  nominal devices.
- Magic's full netlist of the core. The bench reads the merged netlist that the whole-macro
  benches use.
- The 0 C runs of tt and ff_hot, and the relations at any rail other than 2.2 V or any current
  other than 1 uA.
- ``signoff run`` with the two rows. They were judged only by the ``signoff sim`` runs above.
