Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, by ``make crossings`` (design/crossings.py with design/crossings.toml), on
2026-12-25. Each run names the commit it ran at. Mismatch is off. Every row and figure below
is as that run printed it, misses and failed runs included. The rows are judged by
``signoff sim``; a row marked missed here is a crossing that binds.

slow and cold at a 3.4 V rail (corner ss_cold, vdd=3.4)
-------------------------------------------------------

``ldo``, run ``ldo_ss_cold_vdd3.4`` at commit ``283546b``, 2026-12-25 10:10, exit 0.

- row vcore_low, met on the schematic: 1.1743 V (at least 1.164) at ss_cold vdd=3.4
- row vcore_high, met on the schematic: 1.214404 V (at most 1.236) at ss_cold vdd=3.4
- row ldo_phase_margin, met on the schematic: 102.247 deg (at least 45) at ss_cold vdd=3.4
- row bias_startup, met on the schematic: 0.04697 us (at most 5) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: vcore_dc_min_v 1.196, vcore_dc_max_v 1.196, iq_ldo_ua 7.824, ib_por_ua 0.4224, ugf0 1.357e+05, phu0 -77.75, pm0 102.2, ugf1 1.334e+05, phu1 -75.43, pm1 104.6, ugf2 1.329e+05, phu2 -74.73, pm2 105.3, gm_db 19.75, pm_deg 102.2, ugf_hz 1.329e+05, psrr_250k_db 28.9, psrr_1meg_db 29.94, vcore_off_v 0.001187, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.004e-05, t_ok 2.059e-05, startup_us 0.5453, ib_on_a -4.224e-07, t_ib 2.009e-05, bias_start_us 0.04697, ib_on_ua 0.4224, vcore_peak_v 1.296, vcore_zero_v 1.196, vcore_zero_low_v 1.174, vcore_zero_high_v 1.214, dip_zero_mv 21.7, overshoot_zero_mv 18.4, vcore_pre_v 1.196, vcore_low_v 1.18, vcore_rel_v 1.212, dip_mv 16.43, overshoot_mv 15.8, vcore_step_min_v 1.174, vcore_step_max_v 1.214, vcore_min_v 1.174, vcore_max_v 1.214, pass_vox_max_v 3.414, vref_load_off_na 1.541e-06, iq_off_na 0.0002899, vcore_dis_v 2.376e-09.

``por``, run ``por_ss_cold_vdd3.4`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 0.

- row reset_release_rail, met on the schematic: 205.775 us (at most 500) at ss_cold vdd=3.4
- row reset_vcore_low_rail, met on the schematic: 1.19358 V (at least 1.164) at ss_cold vdd=3.4
- row reset_vcore_high_rail, met on the schematic: 1.19358 V (at most 1.236) at ss_cold vdd=3.4
- row reset_stays_rail, met on the schematic: 1.17824 V (at least 0.6) at ss_cold vdd=3.4
- row por_coil_ref, met on the schematic: 11.9915 V (at least 11.76, at most 12.24) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: release_time 0.0002058, vcore_release 1.194, release_us 205.8, vcore_release_v 1.194, step_time 0.0003063, porn_min 1.178, vcore_before 1.194, vcore_low 1.178, porn_min_v 1.178, dip_mv 15.88, porn_low -0.001009, porn_pre_max 0.003161, porn_low_v -0.001009, porn_pre_max_v 0.003161, coil_ref_v 11.99.

``iq``, run ``iq_ss_cold_vdd3.4`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 1.

- row iq, missed on the schematic: 4528.19 uA (at most 15) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: code 13, iq_ua 4528, irail_ua 4528, ivref_ua 0.5889, icoil_ua 8.495e-11, iq_drift_na 5486, vcore_v 1.194.

``nofield``, run ``nofield_ss_cold_vdd3.4`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 0.

- row coil_inputs_no_field, met on the schematic: 2.25144e-05 mV (at most 300) at ss_cold vdd=3.4
- row nofield_coil_ref, met on the schematic: 11.9878 V (at least 11.76, at most 12.24) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: la_coil_low 2.643e-09, la_coil_high 2.251e-08, lb_coil_low 2.643e-09, lb_coil_high 2.251e-08, la_open_low 2.643e-09, la_open_high 2.251e-08, lb_open_low 2.643e-09, lb_open_high 2.251e-08, rail_end 3.375, coil_offset_mv 2.251e-05, coil_min_mv 2.643e-06, ramp_max_mv 736.2, rail_v 3.375, coil_ref_v 11.99.

``reset_cases``, run ``reset_cases_ss_cold_vdd3.4`` at commit ``283546b``, 2026-12-25 10:10, exit 1.

- row reset_ramp_fast_release, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_fast_vcore_low, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_fast_vcore_high, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_fast_stays, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_fast_undershoot, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_slow_vcore_low, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_slow_vcore_high, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_slow_stays, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_ramp_slow_undershoot, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_rail_stopped, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_sag, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_late_ref_ok_release, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_late_ref_ok_vcore_low, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_late_ref_ok_vcore_high, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_late_ref_ok_stays, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_sag_vcore_high, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_fall_vcore_high, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_fall_vcore_low, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_fall_vcore_peak, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log
- row reset_cases_coil_ref, not measured: 1 of 1 runs gave no value: at ss_cold vdd=3.4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.57324e-05, timestep = 2.5e-19: trouble with node "vrect", tran simulation(s) aborted and 1 more; see build/crossings/reset_cases_ss_cold_vdd3.4/spec/reset_cases/ss_cold_vdd_3.4/run.log

fast and hot at a 2.0 V rail (corner ff_hot, vdd=2.0)
-----------------------------------------------------

``ldo``, run ``ldo_ff_hot_vdd2.0`` at commit ``fc97aa4``, 2026-12-25 10:10, exit 0.

- row vcore_low, met on the schematic: 1.173939 V (at least 1.164) at ff_hot vdd=2.0
- row vcore_high, met on the schematic: 1.210589 V (at most 1.236) at ff_hot vdd=2.0
- row ldo_phase_margin, met on the schematic: 101.232 deg (at least 45) at ff_hot vdd=2.0
- row bias_startup, met on the schematic: 0.01264 us (at most 5) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: vcore_dc_min_v 1.194, vcore_dc_max_v 1.194, iq_ldo_ua 10.79, ib_por_ua 0.6301, ugf0 1.9e+05, phu0 -78.77, pm0 101.2, ugf1 1.866e+05, phu1 -75.89, pm1 104.1, ugf2 1.858e+05, phu2 -74.78, pm2 105.2, gm_db 18.67, pm_deg 101.2, ugf_hz 1.858e+05, psrr_250k_db 28.43, psrr_1meg_db 28.87, vcore_off_v 0.009756, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.005e-05, t_ok 2.037e-05, startup_us 0.3191, ib_on_a -6.301e-07, t_ib 2.006e-05, bias_start_us 0.01264, ib_on_ua 0.6301, vcore_peak_v 1.469, vcore_zero_v 1.194, vcore_zero_low_v 1.174, vcore_zero_high_v 1.211, dip_zero_mv 20.26, overshoot_zero_mv 16.39, vcore_pre_v 1.194, vcore_low_v 1.179, vcore_rel_v 1.209, dip_mv 15.56, overshoot_mv 14.45, vcore_step_min_v 1.174, vcore_step_max_v 1.211, vcore_min_v 1.174, vcore_max_v 1.211, pass_vox_max_v 2, vref_load_off_na 0.0004697, iq_off_na 0.1883, vcore_dis_v 3.906e-06.

``por``, run ``por_ff_hot_vdd2.0`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 0.

- row reset_release_rail, met on the schematic: 226.226 us (at most 500) at ff_hot vdd=2.0
- row reset_vcore_low_rail, met on the schematic: 1.19134 V (at least 1.164) at ff_hot vdd=2.0
- row reset_vcore_high_rail, met on the schematic: 1.19134 V (at most 1.236) at ff_hot vdd=2.0
- row reset_stays_rail, met on the schematic: 1.17687 V (at least 0.6) at ff_hot vdd=2.0
- row por_coil_ref, met on the schematic: 11.9924 V (at least 11.76, at most 12.24) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: release_time 0.0002262, vcore_release 1.191, release_us 226.2, vcore_release_v 1.191, step_time 0.0003268, porn_min 1.177, vcore_before 1.192, vcore_low 1.177, porn_min_v 1.177, dip_mv 15.05, porn_low -0.0004881, porn_pre_max 0.001947, porn_low_v -0.0004881, porn_pre_max_v 0.001947, coil_ref_v 11.99.

``iq``, run ``iq_ff_hot_vdd2.0`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 0.

- row iq, met on the schematic: 14.4598 uA (at most 15) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: code 29, iq_ua 14.46, irail_ua 13.63, ivref_ua 0.8242, icoil_ua 0.00122, iq_drift_na 0, vcore_v 1.192.

``nofield``, run ``nofield_ff_hot_vdd2.0`` at commit ``fc97aa4``, 2026-12-25 10:11, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.66867 mV (at most 300) at ff_hot vdd=2.0
- row nofield_coil_ref, met on the schematic: 11.9879 V (at least 11.76, at most 12.24) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: la_coil_low 0.0004707, la_coil_high 0.0006687, lb_coil_low 0.0004707, lb_coil_high 0.0006687, la_open_low 0.000429, la_open_high 0.0006039, lb_open_low 0.000429, lb_open_high 0.0006039, rail_end 2, coil_offset_mv 0.6687, coil_min_mv 0.429, ramp_max_mv 458.7, rail_v 2, coil_ref_v 11.99.

``reset_cases``, run ``reset_cases_ff_hot_vdd2.0`` at commit ``fc97aa4``, 2026-12-25 10:12, exit 0.

- row reset_ramp_fast_release, met on the schematic: 56.3574 us (at most 500) at ff_hot vdd=2.0
- row reset_ramp_fast_vcore_low, met on the schematic: 1.19135 V (at least 1.164) at ff_hot vdd=2.0
- row reset_ramp_fast_vcore_high, met on the schematic: 1.19135 V (at most 1.236) at ff_hot vdd=2.0
- row reset_ramp_fast_stays, met on the schematic: 1.19192 V (at least 0.6) at ff_hot vdd=2.0
- row reset_ramp_fast_undershoot, met on the schematic: -0.000504167 V (at least -0.1) at ff_hot vdd=2.0
- row reset_ramp_slow_vcore_low, met on the schematic: 1.19148 V (at least 1.164) at ff_hot vdd=2.0
- row reset_ramp_slow_vcore_high, met on the schematic: 1.19148 V (at most 1.236) at ff_hot vdd=2.0
- row reset_ramp_slow_stays, met on the schematic: 1.19192 V (at least 0.6) at ff_hot vdd=2.0
- row reset_ramp_slow_undershoot, met on the schematic: -0.000506252 V (at least -0.1) at ff_hot vdd=2.0
- row reset_rail_stopped, met on the schematic: 0.00188544 V (at most 0.3) at ff_hot vdd=2.0
- row reset_sag, met on the schematic: 1.18219 V (at least 1.164) at ff_hot vdd=2.0
- row reset_late_ref_ok_release, met on the schematic: 236.691 us (at most 500) at ff_hot vdd=2.0
- row reset_late_ref_ok_vcore_low, met on the schematic: 1.19134 V (at least 1.164) at ff_hot vdd=2.0
- row reset_late_ref_ok_vcore_high, met on the schematic: 1.19134 V (at most 1.236) at ff_hot vdd=2.0
- row reset_late_ref_ok_stays, met on the schematic: 1.19192 V (at least 0.6) at ff_hot vdd=2.0
- row reset_sag_vcore_high, met on the schematic: 1.19232 V (at most 1.236) at ff_hot vdd=2.0
- row reset_fall_vcore_high, met on the schematic: 1.19467 V (at most 1.236) at ff_hot vdd=2.0
- row reset_fall_vcore_low, met on the schematic: 1.18187 V (at least 1.164) at ff_hot vdd=2.0
- row reset_fall_vcore_peak, met on the schematic: 1.19467 V (at most 1.236) at ff_hot vdd=2.0
- row reset_cases_coil_ref, met on the schematic: 11.9901 V (at least 11.76, at most 12.24) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: t_release 0.0002367, vcore_at_release 1.191, porn_after 1.192, porn_low -0.0005063, ramp10_release_us 56.36, ramp10_vcore_release_v 1.191, ramp10_porn_min_v 1.192, ramp10_porn_low_v -0.0005042, ramp1ms_release_us 940, ramp1ms_vcore_release_v 1.191, ramp1ms_porn_min_v 1.192, ramp1ms_porn_low_v -0.0005063, porn_high 0.001885, vrect_end 1.7, stop_porn_max_v 0.001885, stop_vrect_v 1.7, porn_before_sag 1.192, vcore_before_sag 1.192, porn_end 1.192, t_assert 0.0002807, vcore_released_min 1.182, vrect_at_assert 1.786, vcore_sag_peak 1.192, sag_vcore_max_v 1.192, sag_vcore_before_v 1.192, sag_vcore_min_v 1.182, sag_assert_us 30.67, sag_vrect_assert_v 1.786, porn_before_fall 1.192, vrect_top 3.396, vrect_bottom 1.5, fall_vrect_top_v 3.396, fall_vrect_bottom_v 1.5, fall_vcore_max_v 1.195, fall_vcore_min_v 1.182, fall_vcore_peak_v 1.195, ref_high 11.99, ref_low -11.99, coil_ref_v 11.99, late_release_us 236.7, late_vcore_release_v 1.191, late_porn_min_v 1.192.

slow MOS with bcs passives, 0 C (corner ss_bcs)
-----------------------------------------------

``clamp``, run ``clamp_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.37026 V (at most 3.6) at ss_bcs
- row clamp_von_trim, met on the schematic: 2.80299 V (at least 2.74, at most 2.86) at ss_bcs
- row clamp_von_trim_stretch, met on the schematic: 2.80299 V (at least 2.77, at most 2.83) at ss_bcs
- row clamp_leak, met on the schematic: 5.567 nA (at most 250) at ss_bcs
- row clamp_leak_stretch, met on the schematic: 5.567 nA (at most 100) at ss_bcs
- row clamp_trim_window, met on the schematic: 2.80299 V (at least 2.77, at most 2.83) at ss_bcs
- row clamp_code0_covers, met on the schematic: 2.73069 V (at most 2.74) at ss_bcs
- row clamp_code31_covers, met on the schematic: 3.65366 V (at least 2.86) at ss_bcs
- row clamp_monotonic, met on the schematic: 6.554 mV (at least 1) at ss_bcs
- row clamp_test_mode_error, met on the schematic: 0.058 mV (at most 2) at ss_bcs
- row clamp_rail_5ma_cold, met on the schematic: 3.37026 V (at most 3.6) at ss_bcs temp=0

  Figures at ``ss_bcs``: trim_temp_c 27, von_trim_v 2.803, code 9, trim_pass 1, von_untrim_v 2.731, von_code31_v 3.654, step_min_mv 6.554, step_max_mv 172.6, test_mode_error_mv 0.058, temp_c 0, rail_5ma_v 3.37, leak_na 5.567.

  Figures at ``ss_bcs_temp_0``: trim_temp_c 27, von_trim_v 2.803, code 9, trim_pass 1, von_untrim_v 2.731, von_code31_v 3.654, step_min_mv 6.554, step_max_mv 172.6, test_mode_error_mv 0.058, temp_c 0, rail_5ma_v 3.37, leak_na 5.567.

``clamp_loop``, run ``clamp_loop_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:12, exit 0.

- row clamp_loop_margin, met: 66.94 deg (at least 45) at ss_bcs

  Figures at ``ss_bcs``: pm_deg 66.94, fc_worst_khz 2.29, pm_10ua_deg 66.94, pm_1000ua_deg 100, pm_5000ua_deg 131.5.

``rect``, run ``rect_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row rail_min_weak_field, met on the schematic: 2.68357 V (at least 2.2) at ss_bcs

  Figures at ``ss_bcs``: vrect_min_v 2.684, vrect_ripple_mv 86.07, vcore_min_v 1.192, vcore_max_v 1.197.

``ldo``, run ``ldo_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:12, exit 0.

- row vcore_low, met on the schematic: 1.172732 V (at least 1.164) at ss_bcs vdd=2.0; 2 values from 1.1727 to 1.1755
- row vcore_high, met on the schematic: 1.213585 V (at most 1.236) at ss_bcs vdd=2.0; 2 values from 1.2113 to 1.2136
- row ldo_phase_margin, met on the schematic: 101.684 deg (at least 45) at ss_bcs vdd=3.4; 2 values from 101.68 to 101.88
- row bias_startup, met on the schematic: 0.03591 us (at most 5) at ss_bcs vdd=3.4; 2 values from 0.0333 to 0.03591

  Figures at ``ss_bcs_vdd_2.0``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 8.358, ib_por_ua 0.506, ugf0 1.767e+05, phu0 -78.12, pm0 101.9, ugf1 1.732e+05, phu1 -75.22, pm1 104.8, ugf2 1.724e+05, phu2 -74.2, pm2 105.8, gm_db 17.77, pm_deg 101.9, ugf_hz 1.724e+05, psrr_250k_db 27.36, psrr_1meg_db 27.78, vcore_off_v 0.003048, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.005e-05, t_ok 2.05e-05, startup_us 0.4519, ib_on_a -5.06e-07, t_ib 2.008e-05, bias_start_us 0.0333, ib_on_ua 0.506, vcore_peak_v 1.344, vcore_zero_v 1.195, vcore_zero_low_v 1.173, vcore_zero_high_v 1.214, dip_zero_mv 22.48, overshoot_zero_mv 18.37, vcore_pre_v 1.195, vcore_low_v 1.178, vcore_rel_v 1.211, dip_mv 17.05, overshoot_mv 16.17, vcore_step_min_v 1.173, vcore_step_max_v 1.214, vcore_min_v 1.173, vcore_max_v 1.214, pass_vox_max_v 2.005, vref_load_off_na 1.546e-06, iq_off_na 0.000113, vcore_dis_v 1.544e-09.

  Figures at ``ss_bcs_vdd_3.4``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 9.35, ib_por_ua 0.5078, ugf0 1.897e+05, phu0 -78.32, pm0 101.7, ugf1 1.859e+05, phu1 -75.73, pm1 104.3, ugf2 1.848e+05, phu2 -74.84, pm2 105.2, gm_db 18.12, pm_deg 101.7, ugf_hz 1.848e+05, psrr_250k_db 28.49, psrr_1meg_db 29.22, vcore_off_v 0.0008321, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.004e-05, t_ok 2.046e-05, startup_us 0.4199, ib_on_a -5.078e-07, t_ib 2.008e-05, bias_start_us 0.03591, ib_on_ua 0.5078, vcore_peak_v 1.376, vcore_zero_v 1.195, vcore_zero_low_v 1.176, vcore_zero_high_v 1.211, dip_zero_mv 19.66, overshoot_zero_mv 16.16, vcore_pre_v 1.195, vcore_low_v 1.18, vcore_rel_v 1.209, dip_mv 14.99, overshoot_mv 14.17, vcore_step_min_v 1.176, vcore_step_max_v 1.211, vcore_min_v 1.176, vcore_max_v 1.211, pass_vox_max_v 3.415, vref_load_off_na 1.546e-06, iq_off_na 0.0002898, vcore_dis_v 2.376e-09.

``por``, run ``por_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row reset_release_rail, met on the schematic: 233.492 us (at most 500) at ss_bcs vdd=2.0; 2 values from 172.88 to 233.49
- row reset_vcore_low_rail, met on the schematic: 1.19246 V (at least 1.164) at ss_bcs vdd=2.0; 2 values from 1.1925 to 1.1936
- row reset_vcore_high_rail, met on the schematic: 1.19362 V (at most 1.236) at ss_bcs vdd=3.4; 2 values from 1.1925 to 1.1936
- row reset_stays_rail, met on the schematic: 1.17665 V (at least 0.6) at ss_bcs vdd=2.0; 2 values from 1.1766 to 1.1785
- row por_coil_ref, met on the schematic: 11.9923 V (at least 11.76, at most 12.24) at ss_bcs vdd=2.0; 2 values from 11.992 to 11.993

  Figures at ``ss_bcs_vdd_2.0``: release_time 0.0002335, vcore_release 1.192, release_us 233.5, vcore_release_v 1.192, step_time 0.000334, porn_min 1.177, vcore_before 1.193, vcore_low 1.177, porn_min_v 1.177, dip_mv 16.29, porn_low -0.0007082, porn_pre_max 0.003848, porn_low_v -0.0007082, porn_pre_max_v 0.003848, coil_ref_v 11.99.

  Figures at ``ss_bcs_vdd_3.4``: release_time 0.0001729, vcore_release 1.194, release_us 172.9, vcore_release_v 1.194, step_time 0.0002734, porn_min 1.179, vcore_before 1.193, vcore_low 1.179, porn_min_v 1.179, dip_mv 14.38, porn_low -0.0008107, porn_pre_max 0.004018, porn_low_v -0.0008107, porn_pre_max_v 0.004018, coil_ref_v 11.99.

``iq``, run ``iq_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row iq, met on the schematic: 12.5577 uA (at most 15) at ss_bcs vdd=2.5

  Figures at ``ss_bcs_vdd_2.5``: code 9, iq_ua 12.56, irail_ua 11.85, ivref_ua 0.7108, icoil_ua 4.438e-07, iq_drift_na 0.12, vcore_v 1.193.

``nofield``, run ``nofield_ss_bcs`` at commit ``fc97aa4``, 2026-12-25 10:15, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.000266774 mV (at most 300) at ss_bcs vdd=2.0; 2 values from 3.1266e-05 to 0.00026677
- row nofield_coil_ref, met on the schematic: 11.9863 V (at least 11.76, at most 12.24) at ss_bcs vdd=3.4; 2 values from 11.986 to 11.987

  Figures at ``ss_bcs_vdd_2.0``: la_coil_low -1.01e-07, la_coil_high 2.668e-07, lb_coil_low -1.01e-07, lb_coil_high 2.668e-07, la_open_low -9.068e-08, la_open_high 2.41e-07, lb_open_low -9.068e-08, lb_open_high 2.41e-07, rail_end 2, coil_offset_mv 0.0002668, coil_min_mv -0.000101, ramp_max_mv 735.5, rail_v 2, coil_ref_v 11.99.

  Figures at ``ss_bcs_vdd_3.4``: la_coil_low 2.873e-09, la_coil_high 3.127e-08, lb_coil_low 2.873e-09, lb_coil_high 3.127e-08, la_open_low 2.873e-09, la_open_high 3.127e-08, lb_open_low 2.873e-09, lb_open_high 3.127e-08, rail_end 3.383, coil_offset_mv 3.127e-05, coil_min_mv 2.873e-06, ramp_max_mv 734.3, rail_v 3.383, coil_ref_v 11.99.

fast MOS with wcs passives, 60 C (corner ff_wcs)
------------------------------------------------

``clamp``, run ``clamp_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:14, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.40742 V (at most 3.6) at ff_wcs
- row clamp_von_trim, met on the schematic: 2.81623 V (at least 2.74, at most 2.86) at ff_wcs
- row clamp_von_trim_stretch, met on the schematic: 2.81623 V (at least 2.77, at most 2.83) at ff_wcs
- row clamp_leak, met on the schematic: 104.951 nA (at most 250) at ff_wcs
- row clamp_leak_stretch, missed on the schematic: 104.951 nA (at most 100) at ff_wcs
- row clamp_trim_window, met on the schematic: 2.81623 V (at least 2.77, at most 2.83) at ff_wcs
- row clamp_code0_covers, met on the schematic: 2.2156 V (at most 2.74) at ff_wcs
- row clamp_code31_covers, met on the schematic: 2.9521 V (at least 2.86) at ff_wcs
- row clamp_monotonic, met on the schematic: 5.647 mV (at least 1) at ff_wcs
- row clamp_test_mode_error, met on the schematic: 0.734 mV (at most 2) at ff_wcs
- row clamp_rail_5ma_cold, met on the schematic: 3.5618 V (at most 3.6) at ff_wcs temp=0

  Figures at ``ff_wcs``: trim_temp_c 27, von_trim_v 2.816, code 30, trim_pass 1, von_untrim_v 2.216, von_code31_v 2.952, step_min_mv 5.647, step_max_mv 135.9, test_mode_error_mv 0.734, temp_c 60, rail_5ma_v 3.407, leak_na 105.

  Figures at ``ff_wcs_temp_0``: trim_temp_c 27, von_trim_v 2.816, code 30, trim_pass 1, von_untrim_v 2.216, von_code31_v 2.952, step_min_mv 5.647, step_max_mv 135.9, test_mode_error_mv 0.734, temp_c 0, rail_5ma_v 3.562, leak_na 34.27.

``clamp_loop``, run ``clamp_loop_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row clamp_loop_margin, met: 69.96 deg (at least 45) at ff_wcs

  Figures at ``ff_wcs``: pm_deg 69.96, fc_worst_khz 1.49, pm_10ua_deg 69.96, pm_1000ua_deg 105.5, pm_5000ua_deg 130.2.

``rect``, run ``rect_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:14, exit 0.

- row rail_min_weak_field, met on the schematic: 2.26035 V (at least 2.2) at ff_wcs

  Figures at ``ff_wcs``: vrect_min_v 2.26, vrect_ripple_mv 263.5, vcore_min_v 1.191, vcore_max_v 1.204.

``ldo``, run ``ldo_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:13, exit 0.

- row vcore_low, met on the schematic: 1.172403 V (at least 1.164) at ff_wcs vdd=2.0; 2 values from 1.1724 to 1.1749
- row vcore_high, met on the schematic: 1.21427 V (at most 1.236) at ff_wcs vdd=2.0; 2 values from 1.2123 to 1.2143
- row ldo_phase_margin, met on the schematic: 101.627 deg (at least 45) at ff_wcs vdd=2.0; 2 values from 101.63 to 101.67
- row bias_startup, met on the schematic: 0.02272 us (at most 5) at ff_wcs vdd=3.4; 2 values from 0.01543 to 0.02272

  Figures at ``ff_wcs_vdd_2.0``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 9.006, ib_por_ua 0.524, ugf0 1.327e+05, phu0 -78.37, pm0 101.6, ugf1 1.309e+05, phu1 -75.81, pm1 104.2, ugf2 1.309e+05, phu2 -74.93, pm2 105.1, gm_db 18.51, pm_deg 101.6, ugf_hz 1.309e+05, psrr_250k_db 28.75, psrr_1meg_db 29.47, vcore_off_v 0.01213, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.005e-05, t_ok 2.055e-05, startup_us 0.5003, ib_on_a -5.24e-07, t_ib 2.006e-05, bias_start_us 0.01543, ib_on_ua 0.524, vcore_peak_v 1.259, vcore_zero_v 1.195, vcore_zero_low_v 1.172, vcore_zero_high_v 1.214, dip_zero_mv 22.88, overshoot_zero_mv 18.99, vcore_pre_v 1.195, vcore_low_v 1.178, vcore_rel_v 1.212, dip_mv 17.29, overshoot_mv 16.32, vcore_step_min_v 1.172, vcore_step_max_v 1.214, vcore_min_v 1.172, vcore_max_v 1.214, pass_vox_max_v 1.998, vref_load_off_na 0.0004697, iq_off_na 0.1883, vcore_dis_v 3.906e-06.

  Figures at ``ff_wcs_vdd_3.4``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 9.875, ib_por_ua 0.5249, ugf0 1.432e+05, phu0 -78.33, pm0 101.7, ugf1 1.412e+05, phu1 -75.92, pm1 104.1, ugf2 1.408e+05, phu2 -75.09, pm2 104.9, gm_db 18.92, pm_deg 101.7, ugf_hz 1.408e+05, psrr_250k_db 29.33, psrr_1meg_db 30.25, vcore_off_v 0.002661, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.004e-05, t_ok 2.562e-05, startup_us 5.577, ib_on_a -5.249e-07, t_ib 2.007e-05, bias_start_us 0.02272, ib_on_ua 0.5249, vcore_peak_v 1.195, vcore_zero_v 1.195, vcore_zero_low_v 1.175, vcore_zero_high_v 1.212, dip_zero_mv 20.31, overshoot_zero_mv 17.13, vcore_pre_v 1.195, vcore_low_v 1.18, vcore_rel_v 1.21, dip_mv 15.56, overshoot_mv 14.67, vcore_step_min_v 1.175, vcore_step_max_v 1.212, vcore_min_v 1.175, vcore_max_v 1.212, pass_vox_max_v 3.413, vref_load_off_na 0.0004697, iq_off_na 0.7514, vcore_dis_v 1.003e-05.

``por``, run ``por_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:14, exit 0.

- row reset_release_rail, met on the schematic: 242.938 us (at most 500) at ff_wcs vdd=2.0; 2 values from 185.52 to 242.94
- row reset_vcore_low_rail, met on the schematic: 1.1927 V (at least 1.164) at ff_wcs vdd=2.0; 2 values from 1.1927 to 1.1934
- row reset_vcore_high_rail, met on the schematic: 1.19338 V (at most 1.236) at ff_wcs vdd=3.4; 2 values from 1.1927 to 1.1934
- row reset_stays_rail, met on the schematic: 1.17656 V (at least 0.6) at ff_wcs vdd=2.0; 2 values from 1.1766 to 1.1774
- row por_coil_ref, met on the schematic: 11.9915 V (at least 11.76, at most 12.24) at ff_wcs vdd=3.4; 2 values from 11.992 to 11.992

  Figures at ``ff_wcs_vdd_2.0``: release_time 0.0002429, vcore_release 1.193, release_us 242.9, vcore_release_v 1.193, step_time 0.0003435, porn_min 1.177, vcore_before 1.193, vcore_low 1.177, porn_min_v 1.177, dip_mv 16.82, porn_low -0.000408, porn_pre_max 0.001636, porn_low_v -0.000408, porn_pre_max_v 0.001636, coil_ref_v 11.99.

  Figures at ``ff_wcs_vdd_3.4``: release_time 0.0001855, vcore_release 1.193, release_us 185.5, vcore_release_v 1.193, step_time 0.0002861, porn_min 1.177, vcore_before 1.193, vcore_low 1.177, porn_min_v 1.177, dip_mv 15.82, porn_low -0.0003499, porn_pre_max 0.001804, porn_low_v -0.0003499, porn_pre_max_v 0.001804, coil_ref_v 11.99.

``iq``, run ``iq_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:15, exit 0.

- row iq, met on the schematic: 13.4421 uA (at most 15) at ff_wcs vdd=2.5

  Figures at ``ff_wcs_vdd_2.5``: code 30, iq_ua 13.44, irail_ua 12.76, ivref_ua 0.6833, icoil_ua 0.001619, iq_drift_na 0, vcore_v 1.193.

``nofield``, run ``nofield_ff_wcs`` at commit ``fc97aa4``, 2026-12-25 10:16, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.707716 mV (at most 300) at ff_wcs vdd=2.0; 2 values from 3.355e-05 to 0.70772
- row nofield_coil_ref, met on the schematic: 11.9863 V (at least 11.76, at most 12.24) at ff_wcs vdd=3.4; 2 values from 11.986 to 11.988

  Figures at ``ff_wcs_vdd_2.0``: la_coil_low 7.771e-07, la_coil_high 0.0007077, lb_coil_low 7.771e-07, lb_coil_high 0.0007077, la_open_low 7.769e-07, la_open_high 0.0006325, lb_open_low 7.769e-07, lb_open_high 0.0006325, rail_end 2, coil_offset_mv 0.7077, coil_min_mv 0.0007769, ramp_max_mv 573.9, rail_v 2, coil_ref_v 11.99.

  Figures at ``ff_wcs_vdd_3.4``: la_coil_low 3.291e-08, la_coil_high 3.355e-08, lb_coil_low 3.291e-08, lb_coil_high 3.355e-08, la_open_low 3.291e-08, la_open_high 3.355e-08, lb_open_low 3.291e-08, lb_open_high 3.355e-08, rail_end 3.179, coil_offset_mv 3.355e-05, coil_min_mv 3.291e-05, ramp_max_mv 607.4, rail_v 3.179, coil_ref_v 11.99.

typical at 0 C (corner tt, temp=0)
----------------------------------

``clamp``, run ``clamp_tt_temp0`` at commit ``fc97aa4``, 2026-12-25 10:15, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.39483 V (at most 3.6) at tt temp=0.0
- row clamp_von_trim, met on the schematic: 2.78324 V (at least 2.74, at most 2.86) at tt temp=0.0
- row clamp_von_trim_stretch, met on the schematic: 2.78324 V (at least 2.77, at most 2.83) at tt temp=0.0
- row clamp_leak, met on the schematic: 14.735 nA (at most 250) at tt temp=0.0
- row clamp_leak_stretch, met on the schematic: 14.735 nA (at most 100) at tt temp=0.0
- row clamp_trim_window, met on the schematic: 2.78324 V (at least 2.77, at most 2.83) at tt temp=0.0
- row clamp_code0_covers, met on the schematic: 2.47231 V (at most 2.74) at tt temp=0.0
- row clamp_code31_covers, met on the schematic: 3.29997 V (at least 2.86) at tt temp=0.0
- row clamp_monotonic, met on the schematic: 6.126 mV (at least 1) at tt temp=0.0
- row clamp_test_mode_error, met on the schematic: 0.101 mV (at most 2) at tt temp=0.0
- row clamp_rail_5ma_cold, met on the schematic: 3.39483 V (at most 3.6) at tt temp=0.0

  Figures at ``tt_temp_0.0``: trim_temp_c 27, von_trim_v 2.783, code 24, trim_pass 1, von_untrim_v 2.472, von_code31_v 3.3, step_min_mv 6.126, step_max_mv 154.1, test_mode_error_mv 0.101, temp_c 0, rail_5ma_v 3.395, leak_na 14.73.

``top``, run ``top_tt_temp0`` at commit ``fc97aa4``, 2026-12-25 10:16, exit 0.

- row main_tt, met on the schematic: 1.271 % (at most 3) at tt temp=0.0
- row main, met on the schematic: 1.271 % (at most 3) at tt temp=0.0
- row top_rail_peak_cold, met on the schematic: 3.35972 V (at most 3.6) at tt temp=0.0
- row top_device_voltage_cold, met on the schematic: 3.37156 V (at most 3.6) at tt temp=0.0
- row top_coil_ref_cold, met on the schematic: 11.9717 V (at least 11.76, at most 12.24) at tt temp=0.0
- row top_rail_peak, met on the schematic: 3.35972 V (at most 3.6) at tt temp=0.0
- row top_device_voltage, met on the schematic: 3.37156 V (at most 3.6) at tt temp=0.0
- row top_coil_ref, met on the schematic: 11.9717 V (at least 11.76, at most 12.24) at tt temp=0.0

  Figures at ``tt_temp_0.0``: code 24, von_trim_v 2.783, release_us 80.52, vcore_err_pct 1.271, vcore_min_v 1.191, vcore_max_v 1.215, vrect_peak_v 3.36, vrect_late_max_v 3.36, vrect_late_min_v 3.148, vdiff_max_v 3.372, vin_over_rail_v 1.284, vdev_max_v 3.372, porn_low_v -0.0004928, porn_held_max_v 0.003961, coil_ref_v 11.97.

typical at 60 C (corner tt, temp=60)
------------------------------------

``clamp``, run ``clamp_tt_temp60`` at commit ``fc97aa4``, 2026-12-25 10:15, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.21441 V (at most 3.6) at tt temp=60.0
- row clamp_von_trim, met on the schematic: 2.78324 V (at least 2.74, at most 2.86) at tt temp=60.0
- row clamp_von_trim_stretch, met on the schematic: 2.78324 V (at least 2.77, at most 2.83) at tt temp=60.0
- row clamp_leak, met on the schematic: 51.674 nA (at most 250) at tt temp=60.0
- row clamp_leak_stretch, met on the schematic: 51.674 nA (at most 100) at tt temp=60.0
- row clamp_trim_window, met on the schematic: 2.78324 V (at least 2.77, at most 2.83) at tt temp=60.0
- row clamp_code0_covers, met on the schematic: 2.47231 V (at most 2.74) at tt temp=60.0
- row clamp_code31_covers, met on the schematic: 3.29997 V (at least 2.86) at tt temp=60.0
- row clamp_monotonic, met on the schematic: 6.126 mV (at least 1) at tt temp=60.0
- row clamp_test_mode_error, met on the schematic: 0.101 mV (at most 2) at tt temp=60.0
- row clamp_rail_5ma_cold, met on the schematic: 3.21441 V (at most 3.6) at tt temp=60.0

  Figures at ``tt_temp_60.0``: trim_temp_c 27, von_trim_v 2.783, code 24, trim_pass 1, von_untrim_v 2.472, von_code31_v 3.3, step_min_mv 6.126, step_max_mv 154.1, test_mode_error_mv 0.101, temp_c 60, rail_5ma_v 3.214, leak_na 51.67.

``top``, run ``top_tt_temp60`` at commit ``fc97aa4``, 2026-12-25 10:17, exit 0.

- row main_tt, met on the schematic: 1.13258 % (at most 3) at tt temp=60.0
- row main, met on the schematic: 1.13258 % (at most 3) at tt temp=60.0
- row top_rail_peak_cold, met on the schematic: 3.1146 V (at most 3.6) at tt temp=60.0
- row top_device_voltage_cold, met on the schematic: 3.12765 V (at most 3.6) at tt temp=60.0
- row top_coil_ref_cold, met on the schematic: 11.9715 V (at least 11.76, at most 12.24) at tt temp=60.0
- row top_rail_peak, met on the schematic: 3.1146 V (at most 3.6) at tt temp=60.0
- row top_device_voltage, met on the schematic: 3.12765 V (at most 3.6) at tt temp=60.0
- row top_coil_ref, met on the schematic: 11.9715 V (at least 11.76, at most 12.24) at tt temp=60.0

  Figures at ``tt_temp_60.0``: code 24, von_trim_v 2.783, release_us 80.32, vcore_err_pct 1.133, vcore_min_v 1.191, vcore_max_v 1.214, vrect_peak_v 3.115, vrect_late_max_v 3.115, vrect_late_min_v 2.907, vdiff_max_v 3.128, vin_over_rail_v 1.154, vdev_max_v 3.128, porn_low_v -0.0004955, porn_held_max_v 0.002919, coil_ref_v 11.97.

slow at 60 C (corner ss_cold, temp=60)
--------------------------------------

``clamp``, run ``clamp_ss_cold_temp60`` at commit ``fc97aa4``, 2026-12-25 10:16, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.14393 V (at most 3.6) at ss_cold temp=60.0
- row clamp_von_trim, met on the schematic: 2.79744 V (at least 2.74, at most 2.86) at ss_cold temp=60.0
- row clamp_von_trim_stretch, met on the schematic: 2.79744 V (at least 2.77, at most 2.83) at ss_cold temp=60.0
- row clamp_leak, met on the schematic: 22.143 nA (at most 250) at ss_cold temp=60.0
- row clamp_leak_stretch, met on the schematic: 22.143 nA (at most 100) at ss_cold temp=60.0
- row clamp_trim_window, met on the schematic: 2.79744 V (at least 2.77, at most 2.83) at ss_cold temp=60.0
- row clamp_code0_covers, met on the schematic: 2.68763 V (at most 2.74) at ss_cold temp=60.0
- row clamp_code31_covers, met on the schematic: 3.55013 V (at least 2.86) at ss_cold temp=60.0
- row clamp_monotonic, met on the schematic: 6.215 mV (at least 1) at ss_cold temp=60.0
- row clamp_test_mode_error, met on the schematic: 0.063 mV (at most 2) at ss_cold temp=60.0
- row clamp_rail_5ma_cold, met on the schematic: 3.14393 V (at most 3.6) at ss_cold temp=60.0

  Figures at ``ss_cold_temp_60.0``: trim_temp_c 27, von_trim_v 2.797, code 13, trim_pass 1, von_untrim_v 2.688, von_code31_v 3.55, step_min_mv 6.215, step_max_mv 162.2, test_mode_error_mv 0.063, temp_c 60, rail_5ma_v 3.144, leak_na 22.14.

``top``, run ``top_ss_cold_temp60`` at commit ``fc97aa4``, 2026-12-25 10:17, exit 0.

- row main_tt, met on the schematic: 1.372 % (at most 3) at ss_cold temp=60.0
- row main, met on the schematic: 1.372 % (at most 3) at ss_cold temp=60.0
- row top_rail_peak_cold, met on the schematic: 3.06867 V (at most 3.6) at ss_cold temp=60.0
- row top_device_voltage_cold, met on the schematic: 3.08344 V (at most 3.6) at ss_cold temp=60.0
- row top_coil_ref_cold, met on the schematic: 11.9718 V (at least 11.76, at most 12.24) at ss_cold temp=60.0
- row top_rail_peak, met on the schematic: 3.06867 V (at most 3.6) at ss_cold temp=60.0
- row top_device_voltage, met on the schematic: 3.08344 V (at most 3.6) at ss_cold temp=60.0
- row top_coil_ref, met on the schematic: 11.9718 V (at least 11.76, at most 12.24) at ss_cold temp=60.0

  Figures at ``ss_cold_temp_60.0``: code 13, von_trim_v 2.797, release_us 96.2, vcore_err_pct 1.372, vcore_min_v 1.191, vcore_max_v 1.216, vrect_peak_v 3.069, vrect_late_max_v 3.069, vrect_late_min_v 2.838, vdiff_max_v 3.083, vin_over_rail_v 1.273, vdev_max_v 3.083, porn_low_v -0.0004752, porn_held_max_v 0.003238, coil_ref_v 11.97.

fast at 0 C (corner ff_hot, temp=0)
-----------------------------------

``clamp``, run ``clamp_ff_hot_temp0`` at commit ``fc97aa4``, 2026-12-25 10:17, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.53459 V (at most 3.6) at ff_hot temp=0.0
- row clamp_von_trim, met on the schematic: 2.79734 V (at least 2.74, at most 2.86) at ff_hot temp=0.0
- row clamp_von_trim_stretch, met on the schematic: 2.79734 V (at least 2.77, at most 2.83) at ff_hot temp=0.0
- row clamp_leak, met on the schematic: 33.934 nA (at most 250) at ff_hot temp=0.0
- row clamp_leak_stretch, met on the schematic: 33.934 nA (at most 100) at ff_hot temp=0.0
- row clamp_trim_window, met on the schematic: 2.79734 V (at least 2.77, at most 2.83) at ff_hot temp=0.0
- row clamp_code0_covers, met on the schematic: 2.25328 V (at most 2.74) at ff_hot temp=0.0
- row clamp_code31_covers, met on the schematic: 3.04022 V (at least 2.86) at ff_hot temp=0.0
- row clamp_monotonic, met on the schematic: 5.913 mV (at least 1) at ff_hot temp=0.0
- row clamp_test_mode_error, met on the schematic: 0.703 mV (at most 2) at ff_hot temp=0.0
- row clamp_rail_5ma_cold, met on the schematic: 3.53459 V (at most 3.6) at ff_hot temp=0.0

  Figures at ``ff_hot_temp_0.0``: trim_temp_c 27, von_trim_v 2.797, code 29, trim_pass 1, von_untrim_v 2.253, von_code31_v 3.04, step_min_mv 5.913, step_max_mv 145, test_mode_error_mv 0.703, temp_c 0, rail_5ma_v 3.535, leak_na 33.93.

``top``, run ``top_ff_hot_temp0`` at commit ``fc97aa4``, 2026-12-25 10:18, exit 0.

- row main_tt, met on the schematic: 1.02375 % (at most 3) at ff_hot temp=0.0
- row main, met on the schematic: 1.02375 % (at most 3) at ff_hot temp=0.0
- row top_rail_peak_cold, met on the schematic: 3.45687 V (at most 3.6) at ff_hot temp=0.0
- row top_device_voltage_cold, met on the schematic: 3.47091 V (at most 3.6) at ff_hot temp=0.0
- row top_coil_ref_cold, met on the schematic: 11.9715 V (at least 11.76, at most 12.24) at ff_hot temp=0.0
- row top_rail_peak, met on the schematic: 3.45687 V (at most 3.6) at ff_hot temp=0.0
- row top_device_voltage, met on the schematic: 3.47091 V (at most 3.6) at ff_hot temp=0.0
- row top_coil_ref, met on the schematic: 11.9715 V (at least 11.76, at most 12.24) at ff_hot temp=0.0

  Figures at ``ff_hot_temp_0.0``: code 29, von_trim_v 2.797, release_us 68.2, vcore_err_pct 1.024, vcore_min_v 1.19, vcore_max_v 1.212, vrect_peak_v 3.457, vrect_late_max_v 3.457, vrect_late_min_v 3.246, vdiff_max_v 3.471, vin_over_rail_v 1.18, vdev_max_v 3.471, porn_low_v -0.0005068, porn_held_max_v 0.003212, coil_ref_v 11.97.
