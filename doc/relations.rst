Clamp relations
===============

Two relations give the clamp's turn-on voltage at 1 uA and its leakage at a 2.2 V rail for any
trim code and temperature. They follow the Appendix of "On-Chip ESD Protection Design by Using
Polysilicon Diodes in CMOS Process", with the diodes replaced by the three diode-connected
sg13_hv_pmos of the string. You can use them to see how a change of R3, of the string or of
the shunt moves the trim law before you simulate the core. model/relations.py holds them, and
the relations bench (benches/relations.py) fits their parameters to kit devices and checks them
against the clamp core.

Equations
---------

Each MOS follows the EKV forward current, with the threshold lowered by DIBL and a mobility
reduction term:

.. math::

   I = I_s \frac{q^2}{1 + \theta \, 2 n U_T q}, \qquad
   q = \ln\left(1 + \exp\frac{V_{GS} - V_T + \sigma V_{DS}}{2 n U_T}\right)

R3 holds a fixed part of F units and the segments of 1, 2, 4, 8 and 16 units of TRIM0 to TRIM4.
A set bit replaces its segment by its switch, so the turn-on follows the code through

.. math::

   R_3 = R_u \,(F + 31 - \mathrm{code}) + \sum_{b \,\mathrm{set}} R_{sw,b}

The unit R_u is the segment of TRIM0. Neither F nor R_u is typed into the relations. F is read
from the netlist of the core (``relations.read_core``): the resistors on the path from the shunt
gate to the nearest trim switch are the fixed part, the resistors between the terminals of
TRIM0's switch are the unit, and F is the ratio of their lengths in squares (l / w). The reader
also checks that the whole of R3 at code 0 comes to F + 31 units within 2 %. It reads only F,
not the size of each segment, so a netlist whose switches are wired to the wrong bits still gives
the binary law, and the model bench shows the difference.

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
the turn-on and at the corner's temperature for the leakage. The devices are copies of the
core's own instances, taken from the netlist that the bench simulates (the schematic or the
extracted core), so a change of the string, the shunt, R3 or the switches in cells/clamp_core.spice
reaches the fit with no edit of the bench. Each sweep is written to a text file in the run folder
(for example string_27c.txt and shunt_60c_2.2v.txt), and the fit reads them back. A missing file,
a missing column or a number that does not parse stops the bench.

.. list-table::
   :header-rows: 1

   * - Device, copied from the core
     - Sweep
     - Fitted
   * - the string pMOS on the rail, diode-connected, body on source
     - source-gate 0.2 to 1.4 V
     - Is, Vt, n and theta in log current from 3 nA to 0.6 uA
   * - one shunt instance
     - gate 0 to 1.2 V at drains of 2.2 and 2.8 V
     - Vt, n and DIBL in log current from 10 pA to 2 uA; Is and theta from the whole sweep
   * - the resistors of TRIM0's segment, bodies at VSS
     - 0.01 to 0.7 V
     - R_u, conductance through the origin
   * - each trim switch, gate at the corner's logic high
     - drain 5 to 50 mV
     - conductance through the origin

The fitted ranges are the currents that the relations reach at the three corners. The string
runs from 7.7 nA (leakage at ss and 0 C, code 0) to 0.37 uA (turn-on at code 31), and one
shunt instance runs up to 1.09 uA (leakage at ff and 60 C, code 0). The diode-connected string
holds its drain at its gate, so its DIBL is folded into its other parameters. The shunt's range
lies in weak inversion, where Is and Vt trade against each other, so Is and theta are taken from
the whole sweep and held while Vt, n and DIBL are fitted over the range. The shunt's Is is that
of the one instance swept times the count of shunt instances in the netlist (ten).

Fitted parameters
-----------------

The parameters below come from
``signoff sim signoff/cerap.toml model relations --corner tt,ss_cold,ff_hot --samples 0 -j 2 --schematic``
on the working tree of branch limiter (based on f6dcd8d) on 2026-12-25. The core is the
schematic, because its layout has no GATE pin yet and ``make extracted`` stops at LVS. The
netlist gave F = 3.4998 units at every corner (1682.7 um of rppd over the unit's 480.8 um). The
shunt's Is is for the ten instances. The string's theta came out at its lower bound of zero at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - String Is, Vt, n
     - Shunt Is, Vt, n, DIBL, theta
     - R_u
     - Switches, TRIM1 to TRIM4 and TRIM0
   * - tt, 27 C
     - 16.51 nA, 0.6240 V, 1.3574
     - 10.62 mA, 0.6897 V, 1.3773, 0.0126, 1.439 1/V
     - 244.296 kohm
     - 4.794 kohm, 2.278 kohm
   * - ss_cold, 27 C
     - 16.09 nA, 0.6733 V, 1.3725
     - 11.41 mA, 0.7454 V, 1.3756, 0.0129, 2.017 1/V
     - 268.712 kohm
     - 6.151 kohm, 2.905 kohm
   * - ss_cold, 0 C
     - 14.75 nA, 0.7055 V, 1.3641
     - 7.631 mA, 0.7428 V, 1.3484, 0.0127, 1.182 1/V
     - 267.561 kohm
     - 5.474 kohm, 2.575 kohm
   * - ff_hot, 27 C
     - 16.88 nA, 0.5748 V, 1.3420
     - 8.943 mA, 0.6262 V, 1.3668, 0.0126, 0.7839 1/V
     - 219.881 kohm
     - 3.897 kohm, 1.859 kohm
   * - ff_hot, 60 C
     - 18.37 nA, 0.5335 V, 1.3500
     - 10.35 mA, 0.6121 V, 1.3900, 0.0126, 0.8551 1/V
     - 221.205 kohm
     - 4.447 kohm, 2.128 kohm

Agreement with the core
-----------------------

The bench reads the core of its netlist (the merged extracted netlist build/gds/clamp_core.macro.spice,
or the schematic with ``--schematic``) through the production tester's rail sweep at all 32 codes
at 27 C, where the 1 uA crossing is the turn-on, and at a 2.2 V rail at all 32 codes at the
corner's temperature. Errors are the relation less the core. The figures are from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest turn-on error
     - Largest leakage error
     - At the trimmed code
   * - tt
     - -2.871 mV at code 27
     - +0.948 % at code 0
     - code 25: -2.45 mV, -0.57 %
   * - ss_cold (leakage at 0 C)
     - -2.028 mV at code 23
     - -0.911 % at code 31
     - code 12: -0.71 mV, -0.61 %
   * - ff_hot (leakage at 60 C)
     - -4.061 mV at code 29
     - -5.762 % at code 0
     - code 30: -3.76 mV, +1.15 %

The trimmed codes are those of the model bench's trim in the same run. The schematic core reads a
turn-on of 2.4706 to 3.1435 V from code 0 to code 31 at tt, 2.6869 to 3.3874 V at ss_cold and
2.2506 to 2.8918 V at ff_hot.

The leakage error is largest at ff_hot and low codes, because at 60 C their turn-on lies below
2.2 V and the shunt conducts (11.55 uA at code 0). The shunt current then follows the gate
exponentially, and one millivolt of gate moves it by about 2.5 %. From code 19 up, where the
leakage is below 1 uA, the error at ff_hot is within 3.5 %. The turn-on error grows toward the
high codes, where the string runs in moderate inversion and one percent of string current moves
each source-gate drop by more than a millivolt. Leaving out the switches' resistance, about
2.5 % of R3 at code 31, would raise the turn-on there by 9 to 13 mV.

Two rows of the project hold the relations at every corner: relations_turn_on_error at most
8 mV and relations_leakage_error at most 15 %.

What was not run
----------------

- The extracted core. Its layout has no GATE pin yet, so every figure above is on the schematic.
- Mismatch samples. The rows run at the three corners alone, and the fit uses the corner's
  nominal devices.
- Magic's full netlist of the core. The bench reads the merged netlist that the whole-macro
  benches use.
- The 0 C runs of tt and ff_hot, and the relations at any rail other than 2.2 V or any current
  other than 1 uA.
- ``signoff run`` with the two rows. They were judged only by the ``signoff sim`` run above.
