Design review
=============

Cerap rests on four choices that this review tests. The rectifier switches its pass devices and
ground switches from comparators biased off the rail, the clamp's turn-on is set by three
diode-connected pMOS over the trimmed resistor R3 with the shunt gate on R3, a limiter driven from
that gate takes the field's surplus from the coil, the regulator has a cascoded mirror with its compensation split into both
cascode sources, and the reset releases only when REF_OK, the rail comparator and the delay all agree.
Each row below is a case in which one of these choices could break a limit, the fix that the design now
carries, and the bench or run that shows it. No limit was eased for any of them.

The cases DR1 to DR11, R2-1 and R2-2 were found in the plan, RV1 to RV8 in the netlists and waveforms
of the first whole macro, RV9 to RV17 in the macro with every row built, and LM1 to LM6 in the plan of
the coil-side limiter and the new trim law, reviewed before they were sized, and FR1 and DS1 in runs
of the finished macro. A bench named with its
figure runs in CI through ``signoff run signoff/cerap.toml`` at tt, ss_cold and ff_hot. "In CI" names
the run of ``bash .ci/run`` given in doc/ci_time.rst, whose figures the README's results give; there
every row named here was met except those in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The regulator makes VCORE follow VREF, so a ratio comparator releases reset with a low
       reference or a sagging rail.
     - Breaks the reset rows
     - REF_OK input. Release needs REF_OK, the comparator and the delay. REF_OK low asserts reset at
       once and holds the pass gate at VRECT.
     - ``por`` bench (rail ramp of 200 us at 2.0 and 3.4 V) and ``startup`` bench, in CI. Ramps of
       10 us and 1 ms, a rail stopping at 1.7 V, a VCORE sag to 0.95 V and EN falling were run on
       the por block alone at tt, ss and ff (doc/failures/por.md). The whole macro now runs those
       cases, the sag with 200 uA and REF_OK 20 us behind the rail in the ``reset_cases`` bench (RV6),
       in CI.
   * - DR2
     - With the shunt gate on R3 the turn-on follows ln R3. Binary segments give unequal steps, and
       the law turns over if the string carries most of the 1 uA.
     - Breaks clamp_von_trim
     - Logarithmic law stated. R3 fixed part of 3.5 units keeps the string under half of 1 uA at
       code 31. Steps of 5 to 105 mV.
     - ``clamp`` bench sweeps all 32 codes at 27 C and prints ``step_min_mv`` and ``step_max_mv``;
       the project row ``clamp_monotonic`` holds the smallest step above zero. The turn-on
       relation (model/relations.py, fitted to single kit devices) is checked on all 32 codes by
       the ``relations`` bench (row ``relations_turn_on_error``). In CI.
   * - DR3
     - Cc from the pass gate to VCORE makes the pass device a diode at high frequency, so rail ripple
       reaches VCORE.
     - Breaks main and main_tt
     - Cc into the cascode node of the first stage, and an RC from the pass gate to VRECT.
     - ``ldo`` bench prints ``psrr_250k_db`` and ``psrr_1meg_db``; ``rect`` bench prints VCORE
       minimum and maximum under weak field; ``top`` includes ripple in ``vcore_err_pct``. In CI.
   * - DR4
     - A 200 uA load step must be carried before the tail can slew Cc, and the falling threshold
       leaves about 200 mV.
     - Breaks reset_stays
     - Budget of 120 mV for the dip; the falling decision is filtered by about 2 us.
     - ``por`` and ``startup`` benches print ``dip_mv`` beside ``porn_min_v``; ``ldo`` prints
       ``dip_mv``. In CI at every corner.
   * - DR5
     - The turn-on falls about 5 mV/K, so a part trimmed at 27 C clamps higher at 0 C and may pass
       3.6 V at 5 mA.
     - Breaks clamp_rail_5ma at a 0 C crossing
     - Trim target 2.78 V.
     - ``clamp`` bench at every corner in CI, and at tt and ff_hot at 0 C (row
       ``clamp_rail_5ma_cold``, 3.416 and 3.551 V in CI). The sizing sweep in design/size_clamp.py
       gave 3.56 V at ff and 0 C (run of design/size_clamp.py with its default sizes).
   * - DR6
     - Test-mode leakage of the other blocks flows in the trim measurement.
     - Breaks the production trim
     - Bias resistor and por divider opened while disabled. VREF may be 0 V in test mode.
     - ``clamp`` bench trims the whole macro in test mode with VREF at 0 V and prints
       ``test_mode_error_mv`` against a bare core at the same rail; project row
       ``clamp_test_mode_error``. In CI.
   * - DR7
     - clamp_von_trim is a 27 C row, but the first plan measured it at the corner's temperature.
     - Breaks clamp_von_trim at ss_cold and ff_hot
     - The trim runs at 27 C with the corner's process; the 5 mA rail and leakage run at the
       corner's temperature at the trimmed code.
     - ``clamp`` bench prints ``trim_temp_c`` and ``temp_c`` and checks the temperature that ngspice
       reports for every analysis. In CI.
   * - DR8
     - The grounded nMOS of the rectifier has the whole differential input on its gate in full field.
     - Device stress, no locked row
     - Rectifier sized for the full-field pulses; rated lengths where over 3 V is seen.
     - ``top`` and ``stress`` benches print ``vrect_peak_v``, ``vdiff_max_v`` and ``vdev_max_v``;
       project rows ``top_device_voltage`` and ``stress_device_voltage``. In CI.
   * - DR9
     - A model fitted to 1 mA and judged at 5 mA extrapolates 50 mV low.
     - Breaks model_rail_5ma
     - Fit from 1 uA to 10 mA at codes 0 and 31 with an EKV law that spans weak and strong
       inversion and a series resistance.
     - ``model`` bench fits on the extracted core and compares the rail at the trimmed code at
       1 uA, 1 mA, 5 mA and 10 mA (row ``model_rail_5ma``, 1.1 to 5.6 mV in ``signoff sim`` runs at
       each corner, 2026-12-24). In CI.
   * - DR10
     - Out-of-window parts pass production, and a reading taken before the rail settles looks
       normal.
     - Faulty parts ship
     - Readings repeat until two agree within 1 mV; the final code is read again and judged against
       2.74 to 2.86 V.
     - tests/test_trim.py: a part needing a code below 0 and above 31, exact and unequal ties in
       both orders, a still-rising reading, and garbled input. In CI.
   * - DR11
     - An rhigh bias spans 0.35 to 0.80 uA over corners, which cuts the regulator's margin at
       ff_hot.
     - Breaks ldo_phase_margin at ff_hot
     - rppd bias resistor, bleed from the tail's mirror, delay from a current.
     - ``ldo`` bench at zero load at ff_hot prints ``pm_deg`` (92 degrees). The rect comparator
       turn-off at ss and 0 C was run on the block alone (doc/failures/rect.md).
   * - R2-1
     - In full field the rail may pass 3.6 V every half-cycle, because the clamp row forces only a
       DC 5 mA and the top bench ran at code 0.
     - Breaks the clamp limit in use
     - The first clamp kept the peak at 3.52 V at tt with the trimmed code, but its gate could not
       follow the pulses, so the rail rippled 0.5 V and the core rail error reached 3.02 %. An 8 pF
       cmim from VRECT to the shunt gate now carries the pulses onto the gate. The top bench trims
       the part first and loads the trimmed code 10 us after release, and the project row
       ``top_rail_peak`` holds the rail peak below 3.6 V at every corner.
     - ``top`` bench, in CI.
   * - R2-2
     - With REF_OK late in full field, unbiased rectifier comparators leave each pass gate at VRECT,
       so LA rises far above the rail and overstresses the grounded nMOS.
     - Device stress
     - The rectifier comparators run whenever TEST is low, from a bias of their own taken from
       VRECT, independent of REF_OK. LA still rises about 1.3 V above VRECT in the first cycles,
       before the rail can bias the comparators.
     - ``stress`` bench (full field, REF_OK held low) with project row ``stress_device_voltage``.
       In CI.
   * - RV1
     - A 10 to 200 uA load step with 1 us edges dipped VCORE 33 to 37 mV and overshot it 52 to
       87 mV, while the rows read a DC sweep only. With the switched-resistor load the first cut
       dipped 85 mV and overshot 272 mV.
     - Breaks vcore_low and vcore_high
     - The ldo bench steps the shared switched-resistor load from 0 and 10 uA to 200 uA and back,
       and ``vcore_min_v`` and ``vcore_max_v`` take the worst of the DC sweep and the steps. The
       regulator has a cascoded pMOS mirror and the compensation split into both cascode sources,
       so either edge moves the pass gate without waiting for the tail. Its ripple rejection above
       about 2 MHz is lower than the first cut's (doc/failures/ldo.md).
     - ``ldo`` bench at every corner, 2.0 and 3.4 V, and its mismatch rows. In CI.
   * - RV2
     - The full-field rail peak and the largest device voltage pass 3.6 V in the cold, because the
       rectifier's 20 mA pulses put the rail on the clamp's DC curve near 20 mA.
     - Device stress, project rows
     - The rectifier's pass devices and ground switches were widened, which holds tt and ss_cold.
       The clamp attempts (larger speed-up capacitor, more shunt) failed the weak field or the
       leakage (doc/failures/clamp.md). The rows at ff_hot and at the cold end stay open.
     - ``top`` at every corner and at tt and ff_hot at 0 C (rows ``top_device_voltage``,
       ``top_rail_peak_cold``, ``top_device_voltage_cold``, ``clamp_rail_5ma_cold``). In CI, with
       the open rows in signoff/pending.
   * - RV3
     - The rectifier's comparator inputs drew their bias out of LA and LB, so with the rail charged
       and no field the coil inputs sat a junction drop below VSS.
     - Substrate injection, stalled runs
     - An nMOS floor device from each coil input to VSS, gated by the comparator bias. The iq bench
       trims the part and counts the rail, VREF and coil currents.
     - ``nofield`` bench at every corner, 2.0 and 3.4 V (row ``coil_inputs_no_field``) and the
       ``iq`` bench. In CI.
   * - RV4
     - The 8 pF speed-up capacitor with R3 of 8.6 Mohm holds the shunt gate up while the rail
       rises, so the clamp shunts milliamps through every power-up.
     - Costs release time and field range
     - No gate arrangement inside the clamp's topology separates the pulses from the power-up. Once
       the limiter carried the field's surplus (RV13), the capacitor went to 2 pF.
     - ``clamp_ramp`` bench, run at tt, ss_cold and ff_hot by ``signoff sim`` on 2026-12-24 with 8 pF
       (peak 0.42 to 1.58 mA, 5.7 to 36.7 nC on a 10 mV/us ramp to 1.8 V) and on commit fc97aa4 with
       2 pF (0.26 to 18.9 uA, 0.018 to 0.51 nC). No row uses it, so CI does not run it. Full-field
       release is printed by ``top`` in CI.
   * - RV5
     - The loop of the shunt, string and R3 on the 10 nF rail had no stability figure.
     - Stability not shown
     - Loop gain by Middlebrook's injection at the shunt gate at 10 uA, 1 mA and 5 mA, codes 0 and
       31. The bench first checks the method on a known loop.
     - ``clamp_loop`` bench at every corner (row ``clamp_loop_margin``). In CI.
   * - RV6
     - The reset cases at the limits ran on the por block alone with stand-in sources.
     - Breaks the reset rows in use
     - A bench of the whole macro: rail ramps of 10 us and 1 ms, a rail that stops at 1.7 V, a sag
       from 2.4 to 1.2 V at 200 uA and REF_OK 20 us behind the rail. The por bench holds the coil
       inputs through the coil model, which removed the stalled mismatch run.
     - ``reset_cases`` bench at every corner with its rows; ``por`` mismatch row in all 16 runs. In
       CI.
   * - RV7
     - POR_N fell to -0.27 V at release and rose to 0.09 V before it.
     - Core logic sees a false edge
     - The reset edge into the output stage is current limited, and a small MIM holds POR_N before
       release.
     - ``startup`` and ``top`` print the lowest POR_N and the highest POR_N before release (rows
       ``porn_undershoot`` and ``porn_before_release`` on startup). In CI.
   * - RV8
     - Summaries at the top of cells and devices without a sizing reason. The ngspice tester sat
       inside the clamp bench.
     - Style
     - Every device of rect, ldo, bias and por carries its reason beside it. benches/tester.py holds
       the tester that the clamp, top, iq and core benches import.
     - Read, not tested.
   * - RV9
     - The full-field benches integrated with first-order Gear at a 50 ns step, which damped the coil
       to 6.74 V of its 12 V swing, so every full-field figure was read on a weaker field than stated.
     - Every full-field row
     - Second-order Gear in every bench. Each deck with a coil carries an unloaded copy of it, and the
       ``*_coil_ref`` rows hold that copy's swing within 12 V ± 2 %. The stall at LA that had forced
       first-order Gear is described in doc/failures/rect.md with its fix.
     - Rows ``top_coil_ref``, ``top_coil_ref_cold``, ``stress_coil_ref``, ``nofield_coil_ref``,
       ``por_coil_ref``, ``reset_cases_coil_ref`` and ``field_sag_coil_ref``, in CI. Halving the
       largest step moves the rail crest and device voltage by under 0.3 mV at ff_hot at 27 and 0 C
       (run in doc/ci_time.rst). The full-field rows that fail on the converged benches are in
       signoff/pending.
   * - RV10
     - CI took 231 to 291 CPU-minutes, about two hours on the two cores that this project usually
       gets.
     - CI cannot land
     - Second-order integration cuts each full-field run from about 500 s to about 75 s and each
       weak-field run from about 500 s to about 65 s. No row, corner or sample was dropped.
     - The clean-clone run of 461cb9c by bench in doc/ci_time.rst: 81 minutes of CPU, its longest
       simulation 143 s.
   * - RV11
     - The trim kept the nearer of two neighbouring codes even when it lay outside 2.74 to 2.86 V
       and the other inside.
     - A good part rejected
     - The in-window neighbour nearest 2.78 V is kept.
     - tests/test_trim.py, ``test_in_window_neighbour_beats_nearer_one_outside`` (2.735 V at code 30
       and 2.829 V at code 31 pass at code 31) and the two cases beside it. In CI.
   * - RV12
     - ``make`` on a clean clone stopped for want of the extracted core, then ran silently and exited
       on the cold rows. ``make sim`` ran 22 simulations for one bench at one corner.
     - Main job broken
     - ``make`` builds the environment, the model and the extraction, prints its steps and the bench's
       progress, and ends with signoff's verdict on bench ``top`` at tt and 27 C. ``make sim`` runs
       one simulation unless SAMPLES or AT ask for more.
     - ``make`` in a fresh clone of 461cb9c held to two cores: 1 min 47 s, ending in its verdict
       (NOT MET, top_device_voltage at 3.610 V, an open row) with no earlier error (README, Quick
       start).
   * - RV13
     - In full field the rail's crest and LA - LB pass 3.6 V at ff_hot and in the cold, because the
       rectifier's pass device turns on late and the shunt gate follows only part of each pulse.
     - Device stress, project rows
     - The limiter (cells/limiter.spice) takes the surplus from the coil before the rectifier, so the
       rectifier's pulses carry only the load and about a sixteenth of the surplus. The speed-up
       capacitor is 2 pF (doc/failures/clamp.md).
     - Rows ``top_rail_peak``, ``top_device_voltage``, their cold rows and ``stress_device_voltage``,
       in CI.
   * - RV14
     - The turn-on follows ln R3, so the steps grow from about 6 mV at code 0 to about 100 mV at code
       31, and one mismatch sample trims to 2.7658 V, outside 2.80 V ± 30 mV.
     - Stretch goal missed in one sample
     - A law of 420 kohm units with a fixed part of 2.5 units and a 1/6 um string, and a trim target
       of 2.80 V. The steps at the codes that tt and ss trim to are 10 to 40 mV. At ff they stay 65 to
       100 mV, because no law of this kind covers the spread with smaller top steps
       (doc/failures/clamp.md), so ff lands in the window only where its codes fall.
     - Rows ``clamp_trim_window``, ``clamp_trim_window_mismatch`` (20 samples), ``clamp_code0_covers``
       and ``clamp_code31_covers``. The ``clamp`` bench prints ``step_min_mv`` and ``step_max_mv``.
       In CI. The crossings are in doc/crossings.rst.
   * - RV15
     - Under mismatch the test-mode error compared two copies of the core that drew their own
       mismatch, so it printed up to 13.4 mV that no part has.
     - A figure that measures nothing
     - The ``clamp`` bench reads the test-mode error at the corners only, and says so in each mismatch
       sample's log.
     - ``clamp`` bench, row ``clamp_test_mode_error``. In CI.
   * - RV16
     - Only the clamp core is drawn. An integrator has no layout, abstract, symbol or stub of the
       macro.
     - Cannot be integrated
     - Every block is drawn by its own script in layout/ and signed off alone (DRC, LVS, one row on
       the block). layout/cerap.py assembles the macro with its pins on TopMetal2 and writes the LEF
       abstract. xschem/cerap.sym and rtl/cerap.sv give the symbol and the RTL stub, and the
       whole-macro benches simulate the extracted blocks with the straps' loads from the drawn layout.
     - signoff/rect.toml, ldo.toml, por.toml, bias.toml, ctl.toml, limiter.toml, clamp_core.toml and
       cerap_macro.toml (DRC, LVS, LEF check, quiescent current of the extracted macro), each SIGNOFF
       PASS, and tests/test_views.py, in the clean-clone CI run of a49b8e5 (2026-12-25, exit 0).
   * - RV17
     - Once the field stops, 200 uA drains the 10 nF at about 24 mV/us, and the core rail followed the
       rail up to 1.85 V (2.04 V at 0 C) while reset was still released, because the regulator's pMOS
       cascode gate lagged the rail and its mirror collapsed.
     - Core logic overstressed while released
     - The cascode-gate filter is 1 us and its diode runs at 1 uA. The compensation is split 41 pF to
       the falling side and 2.7 pF to the rising side, and the damping resistor is 150 kohm
       (doc/failures/ldo.md).
     - ``reset_cases`` rows ``reset_sag_vcore_high``, ``reset_fall_vcore_high``,
       ``reset_fall_vcore_low`` and ``reset_fall_vcore_peak`` (a rail from 3.4 V down through the bottom
       of the range and back at 25 mV/us) and the coil-driven ``field_sag`` bench (rows
       ``field_sag_vcore_high`` and ``field_sag_reset_stays``), every corner, in CI.
   * - LM1
     - The core's new GATE port leaves every deck and script that places the core with seven ports,
       and the loop bench's copy of the core would carry the gate twice.
     - CI breaks
     - Every placement carries GATE. The loop bench finds the rail, gate and ground by the port names
       of the netlist it reads, and the layout has the GATE pin.
     - ``clamp``, ``core``, ``clamp_loop``, ``clamp_ramp`` and ``model`` benches, and LVS of the drawn
       core, in CI.
   * - LM2
     - In a weak field near a 2.2 V rail at ff_hot the sinks multiplied the shunt's subthreshold
       current by 24 and drew it from the coil, 0.68 uA a side, and at a 2.4 to 2.5 V rail 9.4 uA.
     - Margin, weak-field range
     - A 650 kohm bleed on the sinks' gate keeps them off until the shunt carries about 25 uA.
     - ``rect`` bench (row ``rail_min_weak_field``) in CI. The review's coil runs at 2.7 and 3 mA of
       drive were not repeated on the final circuit.
   * - LM3
     - No bench tested the limiter's loop through the tank. At four times its gain (ff, 0 C) it rings
       at the half-cycle rate, and at six times it holds a limit cycle of 3.31 to 3.44 V, a gain
       margin of 2 to 3 against mismatch of about ±30 % (3 sigma).
     - Stability unshown
     - The ``limiter_step`` bench halves the field at 200 us and restores it at 260 us. Its rows hold
       the crest after the return and the spread of the crests 60 to 100 us later.
     - Rows ``limiter_step_rail_peak``, ``limiter_step_settles`` and their cold rows, in CI. The
       gain runs are the review's, in scratch copies.
   * - LM4
     - Five of the trim laws that the plan listed miss its own coverage (ff code 31 at 2.608 to
       2.701 V, ss code 0 at 2.857 to 3.014 V), and one puts the 5 mA rail at 3.620 V at ss and 0 C.
     - A wrong law chosen
     - The law was chosen by a sweep of about 190 laws in design/size_clamp.py and checked at the
       crossings ss_bcs and ff_wcs (doc/failures/clamp.md).
     - Rows ``clamp_code0_covers``, ``clamp_code31_covers``, ``clamp_rail_5ma`` and
       ``clamp_rail_5ma_cold``, in CI.
   * - LM5
     - The weak-field start-up at ff_hot grows from 39,287 to 58,064 time points (120 to 179 s).
     - CI time
     - None in the circuit. The time is in the CI budget of doc/ci_time.rst.
     - The clean-clone CI run in doc/ci_time.rst.
   * - LM6
     - The Verilog-A model kept 8 pF and no sink on the coil inputs, so its power-up envelopes no
       longer followed the macro.
     - Model wrong
     - The model has the limiter and the 2 pF, and the bench reads the gate's capacitances, the
       sinks' gain and knee and the rectifier's on-resistances at each corner (doc/model.rst).
     - Row ``model_rail_5ma``, in CI. ``make envelope`` with the transistors beside it, run once.
   * - FR1
     - Full field returning after a gap, at the trimmed code: the extracted rail crests at 3.7320 V
       (tt, 0 C).
     - Breaks the rail rows
     - None found; attempts in doc/failures/limiter.md.
     - ``field_return`` bench, in CI; rows in signoff/pending.
   * - DS1
     - REF_OK high on a rail below 1.8 V, or a 100 ns load edge, takes VCORE out of its window.
     - Datasheet silent
     - Both are operating conditions in the datasheet.
     - The benches' reference and 1 us load edges.
