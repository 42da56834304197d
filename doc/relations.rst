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

The fitted ranges are the currents that the relations reach at the three corners. With the
parameters of the run below, the string runs from 4.8 nA (leakage at ss and 0 C, code 0) to
0.31 uA (turn-on at ss and code 31), and one shunt instance runs up to 1.05 uA (leakage at ff
and 60 C, code 0). The diode-connected string holds its drain at its gate, so its DIBL is
folded into its other parameters. The shunt's range lies in weak inversion, where Is and Vt trade
against each other, so Is and theta are taken from the whole sweep and held while Vt, n and DIBL
are fitted over the range. The shunt's Is is that of the one instance swept times the count of
shunt instances in the netlist (ten).

Fitted parameters
-----------------

The parameters below come from
``signoff sim signoff/cerap.toml model relations --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/work/docs13/sim``
on commit fc97aa4 of branch limiter on 2026-12-25. The core is the merged extraction
build/gds/clamp_core.macro.spice of the drawn core, built by ``make extracted`` from the same
commit. The netlist gave F = 2.5000 units at every corner: the drawn R3 is a row of equal
quarter-unit pieces, and ten of them (2019.2 um of rppd) lie between the shunt gate and TRIM4's
switch, against four (807.7 um) between TRIM0's terminals. The whole of R3 at code 0 came to
33.50 units. The shunt's Is is for the ten instances. The string's theta came out at zero (below
1e-16 1/V) at every corner. The relations bench took 6 s at each corner.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - String Is, Vt, n
     - Shunt Is, Vt, n, DIBL, theta
     - R_u
     - Switches, TRIM1 to TRIM4 and TRIM0
   * - tt, 27 C
     - 11.13 nA, 0.6289 V, 1.3925
     - 10.63 mA, 0.6898 V, 1.3773, 0.0126, 1.440 1/V
     - 410.710 kohm
     - 4.794 kohm, 2.278 kohm
   * - ss_cold, 27 C
     - 10.86 nA, 0.6779 V, 1.4088
     - 11.42 mA, 0.7455 V, 1.3757, 0.0129, 2.019 1/V
     - 451.725 kohm
     - 6.151 kohm, 2.905 kohm
   * - ss_cold, 0 C
     - 10.14 nA, 0.7105 V, 1.4112
     - 7.632 mA, 0.7428 V, 1.3485, 0.0127, 1.182 1/V
     - 449.800 kohm
     - 5.474 kohm, 2.575 kohm
   * - ff_hot, 27 C
     - 11.36 nA, 0.5800 V, 1.3757
     - 8.944 mA, 0.6262 V, 1.3668, 0.0126, 0.7840 1/V
     - 369.695 kohm
     - 3.897 kohm, 1.859 kohm
   * - ff_hot, 60 C
     - 12.25 nA, 0.5385 V, 1.3788
     - 10.35 mA, 0.6121 V, 1.3900, 0.0126, 0.8551 1/V
     - 371.909 kohm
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
     - -3.536 mV at code 29
     - +1.196 % at code 0
     - code 24: -2.14 mV, -0.99 %
   * - ss_cold (leakage at 0 C)
     - -2.592 mV at code 27
     - -0.517 % at code 31
     - code 13: +0.21 mV, -0.02 %
   * - ff_hot (leakage at 60 C)
     - -5.181 mV at code 29
     - -6.726 % at code 0
     - code 29: -5.18 mV, +1.10 %

The trimmed codes are those of the model bench's trim in the same run. The extracted core reads a
turn-on of 2.4724 to 3.3003 V from code 0 to code 31 at tt, 2.6877 to 3.5503 V at ss_cold and
2.2534 to 3.0416 V at ff_hot.

The leakage error is largest at ff_hot and low codes, because at 60 C their turn-on lies below
2.2 V and the shunt conducts (11.30 uA at code 0). The shunt current then follows the gate
exponentially, and one millivolt of gate moves it by about 2.5 %. From code 19 up, where the
leakage is below 1 uA, the error at ff_hot is within 2.8 %. The turn-on error grows toward the
high codes, where the string runs in moderate inversion and one percent of string current moves
each source-gate drop by more than a millivolt. The switches' resistance is 1.9 to 2.4 % of R3 at
code 31 over the corners, and leaving it out of the fitted relations would raise the turn-on
there by 9 to 13 mV.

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
- ``signoff run`` with the two rows. They were judged only by the ``signoff sim`` run above.
