CI time
=======

CI runs ``.ci/run``, which sets up the Python environment, runs the project's tests, draws every block
and the macro with their rule checks, extracts them, and then runs ``signoff run
signoff/cerap.toml`` (tt, ss_cold and ff_hot, tt and ff_hot at 0 C for the cold rows, the mismatch
samples, the planted faults) with the drawn blocks' and the assembled macro's sign-offs one after the
other beside it (signoff/clamp_core.toml, rect, ldo, por, bias, ctl, limiter and cerap_macro, each on
one core). It must finish within 120 minutes on the two cores that this project's machines usually
have, so the clean-clone run may take at most 170 minutes of CPU (user plus system), and no single
simulation may take over 20 minutes.

Clean-clone run
---------------

``bash .ci/run`` in a fresh clone of commit 38f6208 with an empty HOME, started on 2026-12-26 on
8 cores under ``/usr/bin/time -v``, exited 0. signoff/cerap.toml ended in SIGNOFF OPEN, with the four
rows in signoff/pending (field_sag_vcore_high and the three field_return rows) as its only failures,
and every other configuration in SIGNOFF PASS. Every whole-macro bench simulated the extracted blocks.

This run is over the CPU limit, and it stands in signoff/pending as ``ci_cpu_time``. Its machine ran
each bench 1.2 to 2.0 times slower than the machine of the a49b8e5 run below (rect 2797 s against
1636 s, por 1469 s against 735 s, ldo 903 s against 508 s, with the same decks and the same
circuits), and the regulator bench at tt took 29.6 s on it with nothing else running, against 17 to
24 s a run in the a49b8e5 run with eight at once. The field_return bench, new in this run, took 962 s
of it.

.. list-table::
   :header-rows: 1

   * - Measure
     - Value
   * - CPU time, user plus system
     - 14 107 s (235.1 min), against the limit of 170 min
   * - Wall time on 8 cores
     - 34 min 24 s
   * - Wall time expected on 2 cores of this machine
     - about 118 min, the CPU time over two, against CI's stop at 120 min
   * - Longest single simulation
     - 275 s (rect at one corner), against the limit of 20 min

By bench, each run's time is the wall time from its command file to the last write of its log in
build/signoff/cerap/spec. Every run is a single-thread ngspice job, and no more jobs than cores ran
at once (the drawn blocks' sign-offs took one more), so this is close to its CPU time. The table was
written by ``python3 doc/ci_bench_time.py build/signoff/cerap/spec`` from that run. The macro's faults
took 216 s more, and the drawn blocks' and the macro's own sign-offs ran beside it; their spec stages
took 370 s (clamp_core), 292 s (rect), 41 s (ldo), 185 s (por), 28 s (bias), 29 s (ctl), 57 s
(limiter) and 133 s (cerap_macro). The setup, the 240 tests, the layout and the extraction took the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Total (s)
   * - rect
     - 11
     - 239 to 275
     - 2797
   * - clamp
     - 25
     - 49 to 81
     - 1489
   * - por
     - 22
     - 60 to 73
     - 1469
   * - top
     - 5
     - 244 to 265
     - 1253
   * - limiter_step
     - 5
     - 225 to 252
     - 1207
   * - field_return
     - 5
     - 164 to 210
     - 962
   * - ldo
     - 26
     - 29 to 43
     - 903
   * - startup
     - 3
     - 203 to 211
     - 620
   * - reset_cases
     - 3
     - 182 to 196
     - 566
   * - field_sag
     - 3
     - 164 to 199
     - 534
   * - stress
     - 3
     - 149 to 197
     - 533
   * - nofield
     - 6
     - 76 to 88
     - 482
   * - model
     - 3
     - 85 to 132
     - 310
   * - iq
     - 1
     - 52 to 52
     - 52
   * - relations
     - 3
     - 4 to 6
     - 14
   * - clamp_loop
     - 3
     - 3 to 4
     - 10
   * - all benches
     - 127
     -
     - 13203

Run of a49b8e5
--------------

``bash .ci/run`` in a fresh clone of commit a49b8e5 with an empty HOME, started on 2026-12-25 on
8 cores under ``/usr/bin/time -v``, exited 0. signoff/cerap.toml ended in SIGNOFF OPEN, with the one
row in signoff/pending (field_sag_vcore_high) as its only failure, and every other configuration in
SIGNOFF PASS. Every whole-macro bench simulated the extracted blocks.

.. list-table::
   :header-rows: 1

   * - Measure
     - Value
   * - CPU time, user plus system
     - 7867 s (131.1 min), against the limit of 170 min
   * - Wall time on 8 cores
     - 19 min 44 s
   * - Wall time expected on 2 cores
     - about 66 min, the CPU time over two
   * - Longest single simulation
     - 174 s (limiter_step at one corner), against the limit of 20 min

By bench, each run's time is the wall time from its command file to the last write of its log in
build/signoff/cerap/spec. Every run is a single-thread ngspice job, and no more jobs than cores ran
at once (the drawn blocks' sign-offs took one more), so this is close to its CPU time. The table was
written by ``python3 doc/ci_bench_time.py build/signoff/cerap/spec`` from that run. The macro's faults
took 127 s more, and the drawn blocks' and the macro's own sign-offs ran beside it; their spec stages
took 291 s (clamp_core), 217 s (rect), 27 s (ldo), 124 s (por), 33 s (bias), 21 s (ctl), 61 s
(limiter) and 122 s (cerap_macro). The setup, the 239 tests, the layout and the extraction took the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Total (s)
   * - rect
     - 11
     - 129 to 159
     - 1636
   * - clamp
     - 25
     - 30 to 51
     - 902
   * - limiter_step
     - 5
     - 157 to 174
     - 826
   * - top
     - 5
     - 136 to 167
     - 769
   * - por
     - 22
     - 29 to 38
     - 735
   * - ldo
     - 26
     - 17 to 24
     - 508
   * - reset_cases
     - 3
     - 150 to 157
     - 464
   * - stress
     - 3
     - 126 to 134
     - 389
   * - field_sag
     - 3
     - 106 to 111
     - 326
   * - nofield
     - 6
     - 50 to 56
     - 321
   * - startup
     - 3
     - 99 to 110
     - 315
   * - model
     - 3
     - 55 to 81
     - 191
   * - iq
     - 1
     - 29 to 29
     - 29
   * - relations
     - 3
     - 3 to 3
     - 9
   * - clamp_loop
     - 3
     - 2 to 2
     - 5
   * - all benches
     - 122
     -
     - 7424

A second clean-clone run, of commit b9afcc0 (the docs from the run above, and the tester's fall-back
to a whole sweep narrowed to a measure that found nothing), ended the same way with exit 0: SIGNOFF
OPEN for signoff/cerap.toml with field_sag_vcore_high (1.2490 V) as its only failure, and SIGNOFF PASS
for every other configuration, in 24 min 36 s on 8 cores with 8668 s (144.5 min) of CPU. The tables
of the README and the datasheet come from the run of 38f6208; figures in their text that name the
a49b8e5 run come from this one.

Runs of the drawn macro that failed
-----------------------------------

Two clean-clone runs before a49b8e5, each on 8 cores with an empty HOME on 2026-12-25, exited 2.
doc/failures/macro.md gives each cause and fix.

.. list-table::
   :header-rows: 1

   * - Commit
     - What failed
     - Time
   * - 372eae9 (every block extracted, no MIM on the rectifier's comparator outputs)
     - field_sag_vcore_high at tt and ss_cold (1.2419 V); CPU time over the limit, with limiter_step
       at 593 to 654 s a run and field_sag at up to 583 s
     - 35 min 44 s, 14 453 s of CPU (241 min)
   * - 4b7b071 (8 fF MIM, KLU in more decks)
     - iq stopped with a timestep too small under KLU; rect tt sample 3 stopped at the weak-field
       source's node; field_sag_vcore_high, by then in signoff/pending
     - 26 min 6 s, 9459 s of CPU (158 min)

Runs before the blocks were drawn
---------------------------------

``bash .ci/run`` in a fresh clone of commit 685dcff with an empty HOME, started on 2026-12-25 on
8 cores under ``/usr/bin/time -v``, ended in SIGNOFF PASS for signoff/cerap.toml (the blocks not drawn
yet stand in signoff/pending) and SIGNOFF PASS for signoff/clamp_core.toml, with exit 0.

.. list-table::
   :header-rows: 1

   * - Measure
     - Value
   * - CPU time, user plus system
     - 6172 s (102.9 min), against the limit of 170 min
   * - Wall time on 8 cores
     - 14 min 41 s
   * - Wall time expected on 2 cores
     - about 52 min, the CPU time over two
   * - Longest single simulation
     - 230 s (startup at one corner), against the limit of 20 min

By bench, each run's time is the wall time from its command file to the last write of its log in
build/signoff/cerap/spec. Every run is a single-thread ngspice job, and no more jobs than cores ran
at once, so this is close to its CPU time. The table was written by ``python3 doc/ci_bench_time.py
build/signoff/cerap/spec`` from that run. The faults took 83 s more, the drawn core's sign-off about
170 s of its own bench, and the setup, the 188 tests, the layout and the extraction the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Total (s)
   * - clamp
     - 25
     - 47 to 164
     - 1791
   * - rect
     - 11
     - 73 to 99
     - 920
   * - startup
     - 3
     - 161 to 230
     - 581
   * - por
     - 22
     - 21 to 32
     - 505
   * - limiter_step
     - 5
     - 84 to 90
     - 441
   * - top
     - 5
     - 81 to 90
     - 433
   * - reset_cases
     - 3
     - 80 to 90
     - 251
   * - nofield
     - 6
     - 29 to 51
     - 225
   * - stress
     - 3
     - 61 to 65
     - 189
   * - field_sag
     - 3
     - 59 to 61
     - 182
   * - model
     - 3
     - 49 to 74
     - 177
   * - ldo
     - 26
     - 5 to 6
     - 144
   * - iq
     - 1
     - 22 to 22
     - 22
   * - relations
     - 3
     - 6 to 7
     - 20
   * - clamp_loop
     - 3
     - 4 to 5
     - 13
   * - all benches
     - 122
     -
     - 5893

Against the run of 461cb9c (4877 s of CPU), the limiter_step bench adds 441 s, and the weak-field rect
and startup benches take 920 and 581 s instead of 742 and 394 s, with their largest step now 20 ns
(doc/failures/limiter.md) and the limiter in the circuit. Their share of each cause was not measured.

A second clean-clone run, of commit 9392697 (the README, the docs, two of their generators and a test
after 685dcff, no circuit or bench), ended the same way with exit 0 and SIGNOFF PASS for both
configurations, in 15 min 20 s on 8 cores with 6529 s (108.8 min) of CPU. The figures compared (top at ff
and 0 C, rect at ff_hot, clamp at tt, model at ff_hot, startup at tt) are identical to the run above.

The run of commit 15b0e9c, which gave the limiter_step bench its device-voltage rows and took out the
two figures that no row read, also ended with exit 0 and SIGNOFF PASS for both configurations, in
15 min 54 s on 8 cores with 6650 s (110.8 min) of CPU. It made the README's results tables and the
datasheet's table and curves, and its figures for the benches named above are the same as those of 685dcff.

Runs of the limiter change that failed
--------------------------------------

Four clean-clone runs before 685dcff, each on 8 cores with an empty HOME on 2026-12-25, exited 2 because
runs stopped with a timestep too small. doc/failures/limiter.md gives the cause found and the fix.

.. list-table::
   :header-rows: 1

   * - Commit
     - Runs that stopped
     - Time
   * - 18767ad (bleed in rhigh)
     - four tt runs (rect and its first sample, reset_cases, nofield at 2.0 V, iq)
     - 14 min 31 s, 101 min of CPU
   * - 1fba06b (bleed in rppd)
     - por tt samples 7 and 6, rect tt sample 7, reset_cases ss_cold
     - not recorded
   * - 6b14c59 (abstol 10 pA)
     - iq tt, rect tt samples 2 and 7, reset_cases tt, startup tt
     - not recorded
   * - 627f8d0 (no switch under the sense)
     - rect tt samples 1 and 4, 75 of 76 items passed
     - 17 min 59 s, 119 min of user CPU

The previous clean-clone run (commit 2080abe, 2026-12-24) took 231 minutes of CPU with first-order
Gear. Second-order Gear cuts each full-field run from about 500 s to about 75 s and each weak-field run
from about 500 s to about 65 s (doc/failures/rect.md). No row, corner or mismatch sample was dropped.
The clamp bench is now the largest item, because it trims the part and sweeps 32 codes in each of its
25 runs.

Time step of the full-field benches
-----------------------------------

The full-field benches integrate with second-order Gear at a largest step of 50 ns. The step is
kept because halving it moves the rail crest and the device voltage of the top bench by less than
0.3 mV at ff_hot, where the rail runs highest, at 27 C and at 0 C. Every deck with a coil also
carries an unloaded copy of its coil, whose swing is held within 2 % of 12 V by the
``*_coil_ref`` rows, so a change of integration that damps the tank fails at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Rail crest (V)
     - Device voltage (V)
     - Coil copy (V)
     - ngspice time
   * - ff_hot, 27 C
     - 50 ns
     - 3.61421
     - 3.65532
     - 11.9715
     - 57 s
   * - ff_hot, 27 C
     - 25 ns
     - 3.61447
     - 3.65536
     - 11.9736
     - 60 s
   * - ff, 0 C
     - 50 ns
     - 3.76081
     - 3.79742
     - 11.9715
     - 61 s
   * - ff, 0 C
     - 25 ns
     - 3.76086
     - 3.79748
     - 11.9735
     - 65 s

The 50 ns rows come from ``signoff sim signoff/cerap.toml top --corner ff_hot --samples 0 -j 2``
on 2026-12-25 (extracted clamp core, trimmed code 30), which runs the corner at 27 C and at 0 C.
For the 25 ns rows, the rendered deck of each run (``top_run.sp`` in the run's folder under
``spec/top``) was run again by ``ngspice -b`` with ``tran 25n 320u 0 25n`` in place of
``tran 50n 320u 0 50n``. You can repeat the check this way after any change to the rectifier or
the clamp. With first-order Gear the same bench took about 500 s a run, and the coil copy swung
6.74 V.

The rectifier's hysteresis switch and the reset comparator's capacitors changed after this comparison
(doc/failures/rect.md, doc/failures/por.md). The clean-clone run of 461cb9c reads 3.61466 and 3.65567 V
at ff_hot and 3.76098 and 3.79777 V at ff and 0 C, within 0.5 mV of the 50 ns rows.

Earlier runs with first-order Gear
----------------------------------

The runs below integrated the field benches with first-order Gear, which damps the coil (RV9 in
doc/design_review.rst), and they were judged against an earlier aim of 30 minutes on 8 cores.
Their times are kept for the record.

.. list-table::
   :header-rows: 1

   * - Run
     - Machine
     - Wall time
   * - ``bash .ci/run`` in a fresh clone of commit c8890f6 with an empty HOME, 2026-12-24, with several
       single-thread ngspice runs of the rect bench beside it for part of the time
     - 8 cores
     - 42 min 55 s (267 min of CPU), ending in SIGNOFF OPEN and SIGNOFF PASS
   * - ``bash .ci/run`` in a fresh clone of commit 4839f30 with an empty HOME, 2026-12-24
     - 8 cores
     - 32 min 37 s (244 min of CPU), ending in SIGNOFF OPEN and SIGNOFF PASS
   * - ``bash .ci/run`` in a fresh clone of commit 1c94ea4 (the same benches, README and docs
       changed) with an empty HOME, 2026-12-24, with no other run of the project beside it
     - 8 cores
     - 39 min 22 s (291 min of CPU), ending in SIGNOFF OPEN and SIGNOFF PASS, with the same figures
   * - ``bash .ci/run`` in a fresh clone of commit e13b94a with an empty HOME, 2026-12-24, with the
       relations and model benches, the two circuit faults and the weak-field run of 340 us
     - 8 cores
     - 34 min 30 s (247 min of CPU), ending in SIGNOFF OPEN and SIGNOFF PASS
   * - ``bash .ci/run`` in a fresh clone of commit 2080abe with an empty HOME, started 2026-12-24,
       with KLU in the weak-field, full-field and stress decks
     - 8 cores
     - 32 min 4 s (231 min of CPU), ending in SIGNOFF OPEN and SIGNOFF PASS

The runs of commit 4839f30, by bench, in seconds of one core each (from the times of each run's
command and log files in build/signoff/cerap/spec of that run):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Total
   * - rect (440 us of weak field from zero, first-order Gear)
     - 11 (3 corners, 8 mismatch samples)
     - 552 to 744
     - 6931
   * - top (trim, then 320 us of full field)
     - 5 (3 corners, tt and ff_hot at 0 C)
     - 453 to 562
     - 2524
   * - clamp (trim, 32-code sweep, 5 mA and leakage)
     - 25 (5 corner runs, 20 samples)
     - 54 to 109
     - 2102
   * - stress (300 us of full field, REF_OK low)
     - 3
     - 403 to 456
     - 1289
   * - por, startup, reset_cases, nofield, ldo, iq, clamp_loop
     - 64
     - 5 to 185
     - 1787

The weak-field bench is nearly half of the CPU time. Its rail settles slowly because, at code 0, the clamp
conducts at the weak-field rail and its gate follows R3 and the speed-up capacitor (69 us), and the
simulator takes steps of tens of picoseconds at every switching edge of the 3.6 mm pass devices and
2.4 mm ground switches (about 160 000 accepted and 140 000 rejected steps in 500 us at tt). Three
ways to make it faster were tried at tt and ff_hot, each in a single-thread run of the bench:

- reltol of 1e-3 and 5e-4 in the bench: the run at tt (1e-3) and at ff_hot (5e-4) stopped with a
  timestep too small at the field source; kept at the project's 1e-4.
- A largest step of 100 ns in place of 50 ns: the same figure (2.31964 against 2.31965 V at ff_hot)
  and 10 min 49 s against 10 min 58 s for 50 ns in a run started beside it, so no gain.
- Starting the rail at 2.6 V by ``.ic``: the operating point failed (the reference stand-in's timer
  has no DC solution while VREF is in its window), and the run started from zero.

What was kept: the window of the rail minimum starts at 400 us and the run ends at 440 us (an eighth
shorter, 6 to 12 mV on the safe side, as benches/rect.sp says), the costly project rows are listed
first so that signoff starts their runs first, and the drawn core's sign-off runs beside the macro's.

Two more runs of the rect bench at tt, 440 us, single-thread and side by side on 2026-12-24, took
9 min 13 s with the schematic clamp core and 10 min 38 s with the merged extraction, with the same
number of steps (135 877 and 136 373 accepted). Joining R3's 73 rppd units into the schematic's six
resistors in the merged netlist gave 10 min 45 s (beside a clamp-bench run), so that was not kept.
The extraction adds about a seventh; the rest of the cost lies in the macro's transistors.

The clamp bench was tried with each reading found on a 50 mV grid first and then read on the
10 mV grid points around it alone, a quarter of the points: the same figures at tt, ss_cold and
ff_hot, and the same time (51 to 57 s a run, ``signoff sim`` of 2026-12-24), because the start of
each DC sweep costs more than its points. Not kept.

Simulator tolerances were tried next on the weak-field bench, in single-thread runs of its deck on
2026-12-24 (200 us at ff_hot first, then the whole run):

.. list-table::
   :header-rows: 1

   * - Options beside maxord=1
     - Result
   * - none (the project's reltol of 1e-4)
     - 4 min 1 s for 200 us at ff_hot, 51 411 accepted and 45 884 rejected steps
   * - itl4=40
     - the same steps and time, so the rejected steps come from the truncation error, not from Newton
   * - abstol=1e-10 vntol=1e-5
     - 3 min 25 s, the rail minimum 4.7 mV lower over that window
   * - trtol=25
     - 2 min 51 s, 0.9 mV higher
   * - all three
     - 2 min 14 s. The whole run took 4 min 31 s at ff_hot (+1.0 mV), 5 min 8 s at tt (-0.05 mV)
       and 5 min 21 s at ss_cold (-1.0 mV), but 4 of the 8 mismatch samples at tt stopped with a
       timestep too small at the field source, and samples that ran moved by up to 5.3 mV
   * - trtol=25 alone, on the samples that stopped
     - sample 2 ran (-0.6 mV), sample 8 stopped at 200 us

The same three options on the full-field bench at ff_hot moved the 0 C rail peak by 26 mV (3.7199
against 3.7459 V) and stopped the 60 C run with a timestep too small, so none of them was kept.
What was kept is a shorter weak-field run: 340 us with the window from 300 us, which reads about
40 mV below the settled rail at ff_hot, on the safe side (benches/rect.sp gives the windows).

The run of commit e13b94a, by bench, in seconds of one core each (same method):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Total
   * - rect (340 us of weak field from zero)
     - 11
     - 460 to 607
     - 5762
   * - top
     - 5
     - 478 to 591
     - 2733
   * - clamp
     - 25
     - 66 to 137
     - 2398
   * - stress
     - 3
     - 447 to 490
     - 1400
   * - por, startup, reset_cases, nofield, ldo, iq, clamp_loop
     - 64
     - 4 to 224
     - 2053
   * - model and relations
     - 6
     - 8 to 116
     - 223

The faults took 113 s more. The shorter weak-field run saved about 20 minutes of CPU, and the new
benches and faults cost about 6, so the run is still about 31 minutes of CPU-bound work on 8 cores
before the setup, the tests and the tail of the last long runs.

The run of commit 4839f30 misses the aim of 30 minutes by 2 min 37 s, and the run of 1c94ea4 by
9 min 22 s. The setup, the tests, the layout and the extraction took 31 s in the first, and
``signoff run signoff/cerap.toml`` 32 min 7 s, with the drawn core's sign-off beside it for its first
3 minutes. The second ran the same simulations with a fifth more CPU time, so the same work varies by
that much on this machine from run to run. 244 minutes of CPU need 30.5 minutes on 8 cores even
without a gap, so under 30 minutes needs at least a tenth less CPU, which the benches as they stand
do not give without shorter runs or fewer samples than their rows need.

The run of commit e13b94a misses the aim by 4 min 30 s. The tolerances that would halve the weak-field
run stopped half of its mismatch samples, and the full-field runs, which are the next largest, move
their peaks with the time step, so neither is a safe place to save time. The aim stays missed, and
the mismatch samples and run lengths stay as their rows need them.


The matrix solver was tried next. A profile of the weak-field deck at ff_hot over its first 120 us
(``rusage all``, single thread, 2026-12-24) gave 157.6 s of analysis, of which 129.5 s loading the
devices, 17.4 s factoring and 5.3 s solving, with 27 108 accepted and 24 010 rejected time points;
six in ten points lie at the four comparator edges of each cycle. KLU in place of Sparse 1.3 can
only shorten the factoring, so it was judged on whole runs: ``signoff run signoff/cerap.toml`` of
commit 184599d with ``.options maxord=1 klu`` in the weak-field, full-field and stress decks,
against the release run of the same commit with Sparse (``signoff run signoff/cerap.toml
--release``, whose relations and model benches stopped at their first import because the venv was
not on PATH, and beside which ran the profile above for its first minutes). In seconds of one core
each, by the same method as above:

.. list-table::
   :header-rows: 1

   * - Bench
     - Sparse 1.3
     - KLU
     - Largest change of a figure
   * - rect (11 runs)
     - 5406
     - 5150
     - 0.05 mV (rail minimum, tt sample 7)
   * - top (5 runs)
     - 2512
     - 2394
     - 0.9 mV (device voltage, ss_cold); VCORE error 1.5099 against 1.5081 % at ff_hot
   * - stress (3 runs)
     - 1255
     - 1351
     - 1.1 mV (device voltage, ss_cold)
   * - the whole spec phase
     - 1748 s of wall time
     - 1632 s of wall time
     -

Each weak-field run took 5 to 23 % less with KLU (477 against 398 s at ff_hot, 484 against 371 s
at ss_cold, 522 against 431 s at tt, 456 to 569 against 425 to 534 s over the first five samples),
but the sums by bench move by as much from run to run as the solver saves: the clamp bench, which
kept Sparse, took 2316 s in the first run and 1768 s in the second. The KLU run kept all 8 cores
busy to its 26th minute, so its wall time is its CPU time over 8. KLU was kept in the three decks,
each with its largest change in a comment; the other decks keep Sparse, and KLU is in no deck with
a .noise analysis.

The CI run of commit 2080abe, with KLU, by bench in seconds of one core each (same method): rect
5406, top 2484, clamp 2276, stress 1271, por 619, startup 585, reset_cases 248, nofield 226, ldo 190,
model 170, iq 29, relations 25 and clamp_loop 16, 13 544 s in all. Its spec phase took 1741 s, with all
8 cores busy to its 27th minute and the drawn core's sign-off (205 s of spec) beside it; the faults
took 132 s, and the setup, the 129 tests (24 s), the layout and the extraction the rest. It misses the
aim by 2 min 4 s. Against the run of e13b94a it is 2 min 26 s shorter, but its weak-field runs took as
long in sum as the Sparse runs of 184599d, so the gain cannot be laid on the solver alone; the same
work varies by a tenth or more from run to run here. Under 30 minutes needs about a tenth less CPU
again. Of the attempts above, the only ones that gave that much (looser simulator tolerances) stopped
mismatch samples with a timestep too small or moved the full-field peaks by up to 26 mV, and a still
shorter weak-field run would read the rail further below its settled value, with 80 mV left to
the 2.2 V limit at ff_hot already. The aim stays missed.
