Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, by ``make crossings`` (design/crossings.py with design/crossings.toml), on
2026-12-24. Each run names the commit it ran at. Mismatch is off. Every row and figure below
is as that run printed it, misses and failed runs included. The rows are judged by
``signoff sim``; a row marked missed here is a crossing that binds.

A run at ``working-tree`` ran on the tree that became commit ``f50f7af``, before three edits that
these runs led to: a 50 ns step in the sag case of ``reset_cases``, a ``clamp_loop`` rail sweep up to
5.0 V (it stopped at 4.2 V, short of 10 mA at code 31 at ss_bcs), and ``as_printed`` for the clamp
bench's test-mode error, which signoff took for a missing unit prefix below 0.05 mV. The four runs
that those edits touch were run again at ``f50f7af``.

slow and cold at a 3.4 V rail (corner ss_cold, vdd=3.4)
-------------------------------------------------------

``ldo``, run ``ldo_ss_cold_vdd3.4`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row vcore_low, met on the schematic: 1.176015 V (at least 1.164) at ss_cold vdd=3.4
- row vcore_high, met on the schematic: 1.209927 V (at most 1.236) at ss_cold vdd=3.4
- row ldo_phase_margin, met on the schematic: 86.568 deg (at least 45) at ss_cold vdd=3.4
- row bias_startup, met on the schematic: 0.04687 us (at most 5) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: vcore_dc_min_v 1.196, vcore_dc_max_v 1.196, iq_ldo_ua 6.663, ib_por_ua 0.4224, ugf0 1.135e+05, phu0 -93.43, pm0 86.57, ugf1 1.124e+05, phu1 -91.21, pm1 88.79, ugf2 1.121e+05, phu2 -90.59, pm2 89.41, gm_db 21.15, pm_deg 86.57, ugf_hz 1.121e+05, psrr_250k_db 33.56, psrr_1meg_db 28.77, vcore_off_v 0.0009044, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.004e-05, t_ok 3.159e-05, startup_us 11.55, ib_on_a -4.224e-07, t_ib 2.009e-05, bias_start_us 0.04687, ib_on_ua 0.4224, vcore_peak_v 1.196, vcore_zero_v 1.196, vcore_zero_low_v 1.176, vcore_zero_high_v 1.21, dip_zero_mv 19.76, overshoot_zero_mv 14.15, vcore_pre_v 1.196, vcore_low_v 1.182, vcore_rel_v 1.209, dip_mv 14.19, overshoot_mv 12.93, vcore_step_min_v 1.176, vcore_step_max_v 1.21, vcore_min_v 1.176, vcore_max_v 1.21, pass_vox_max_v 3.41, vref_load_off_na 1.541e-06, iq_off_na 0.000285, vcore_dis_v 2.376e-09.

``por``, run ``por_ss_cold_vdd3.4`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row reset_release_rail, met on the schematic: 207.437 us (at most 500) at ss_cold vdd=3.4
- row reset_vcore_low_rail, met on the schematic: 1.19944 V (at least 1.164) at ss_cold vdd=3.4
- row reset_vcore_high_rail, met on the schematic: 1.19944 V (at most 1.236) at ss_cold vdd=3.4
- row reset_stays_rail, met on the schematic: 1.18132 V (at least 0.6) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: release_time 0.0002074, vcore_release 1.199, release_us 207.4, vcore_release_v 1.199, step_time 0.000308, porn_min 1.181, vcore_before 1.195, vcore_low 1.181, porn_min_v 1.181, dip_mv 13.79, porn_low -0.0007168, porn_pre_max 0.003113, porn_low_v -0.0007168, porn_pre_max_v 0.003113.

``iq``, run ``iq_ss_cold_vdd3.4`` at commit ``working-tree``, 2026-12-24 10:06, exit 1.

- row iq, missed on the schematic: 5176.18 uA (at most 15) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: code 12, iq_ua 5176, irail_ua 5176, ivref_ua 0.5889, icoil_ua 9.39e-07, iq_drift_na -1.684e+04, vcore_v 1.194.

``nofield``, run ``nofield_ss_cold_vdd3.4`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.0475815 mV (at most 300) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: la_coil_low 4.26e-06, la_coil_high 4.758e-05, lb_coil_low 4.26e-06, lb_coil_high 4.758e-05, la_open_low 3.96e-06, la_open_high 4.419e-05, lb_open_low 3.96e-06, lb_open_high 4.419e-05, rail_end 3.37, coil_offset_mv 0.04758, coil_min_mv 0.00396, ramp_max_mv 446.1, rail_v 3.37.

``reset_cases``, run ``reset_cases_ss_cold_vdd3.4`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row reset_ramp_fast_release, met on the schematic: 103.798 us (at most 500) at ss_cold vdd=3.4
- row reset_ramp_fast_vcore_low, met on the schematic: 1.19729 V (at least 1.164) at ss_cold vdd=3.4
- row reset_ramp_fast_vcore_high, met on the schematic: 1.19729 V (at most 1.236) at ss_cold vdd=3.4
- row reset_ramp_fast_stays, met on the schematic: 1.19485 V (at least 0.6) at ss_cold vdd=3.4
- row reset_ramp_fast_undershoot, met on the schematic: -0.000623225 V (at least -0.1) at ss_cold vdd=3.4
- row reset_ramp_slow_vcore_low, met on the schematic: 1.19615 V (at least 1.164) at ss_cold vdd=3.4
- row reset_ramp_slow_vcore_high, met on the schematic: 1.19615 V (at most 1.236) at ss_cold vdd=3.4
- row reset_ramp_slow_stays, met on the schematic: 1.19393 V (at least 0.6) at ss_cold vdd=3.4
- row reset_ramp_slow_undershoot, met on the schematic: -0.000674455 V (at least -0.1) at ss_cold vdd=3.4
- row reset_rail_stopped, met on the schematic: 0.00300263 V (at most 0.3) at ss_cold vdd=3.4
- row reset_sag, met on the schematic: 1.18966 V (at least 1.164) at ss_cold vdd=3.4
- row reset_late_ref_ok_release, met on the schematic: 218.18 us (at most 500) at ss_cold vdd=3.4
- row reset_late_ref_ok_vcore_low, met on the schematic: 1.19732 V (at least 1.164) at ss_cold vdd=3.4
- row reset_late_ref_ok_vcore_high, met on the schematic: 1.19732 V (at most 1.236) at ss_cold vdd=3.4
- row reset_late_ref_ok_stays, met on the schematic: 1.19429 V (at least 0.6) at ss_cold vdd=3.4

  Figures at ``ss_cold_vdd_3.4``: t_release 0.0002182, vcore_at_release 1.197, porn_after 1.194, porn_low -0.0006745, ramp10_release_us 103.8, ramp10_vcore_release_v 1.197, ramp10_porn_min_v 1.195, ramp10_porn_low_v -0.0006232, ramp1ms_release_us 608.5, ramp1ms_vcore_release_v 1.196, ramp1ms_porn_min_v 1.194, ramp1ms_porn_low_v -0.0006745, porn_high 0.003003, vrect_end 1.7, stop_porn_max_v 0.003003, stop_vrect_v 1.7, porn_before_sag 1.194, vcore_before_sag 1.194, porn_end -4.71e-10, t_assert 0.0002803, vcore_released_min 1.19, vrect_at_assert 1.794, sag_vcore_before_v 1.194, sag_vcore_min_v 1.19, sag_assert_us 30.27, sag_vrect_assert_v 1.794, late_release_us 218.2, late_vcore_release_v 1.197, late_porn_min_v 1.194.

fast and hot at a 2.0 V rail (corner ff_hot, vdd=2.0)
-----------------------------------------------------

``ldo``, run ``ldo_ff_hot_vdd2.0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row vcore_low, met on the schematic: 1.175798 V (at least 1.164) at ff_hot vdd=2.0
- row vcore_high, met on the schematic: 1.207683 V (at most 1.236) at ff_hot vdd=2.0
- row ldo_phase_margin, met on the schematic: 85.2005 deg (at least 45) at ff_hot vdd=2.0
- row bias_startup, met on the schematic: 0.01269 us (at most 5) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: vcore_dc_min_v 1.194, vcore_dc_max_v 1.194, iq_ldo_ua 9.226, ib_por_ua 0.6301, ugf0 1.595e+05, phu0 -94.8, pm0 85.2, ugf1 1.581e+05, phu1 -91.87, pm1 88.13, ugf2 1.576e+05, phu2 -90.87, pm2 89.13, gm_db 20.52, pm_deg 85.2, ugf_hz 1.576e+05, psrr_250k_db 29.38, psrr_1meg_db 29.07, vcore_off_v 0.01098, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.005e-05, t_ok 2.826e-05, startup_us 8.211, ib_on_a -6.301e-07, t_ib 2.006e-05, bias_start_us 0.01269, ib_on_ua 0.6301, vcore_peak_v 1.194, vcore_zero_v 1.194, vcore_zero_low_v 1.176, vcore_zero_high_v 1.208, dip_zero_mv 18.3, overshoot_zero_mv 13.58, vcore_pre_v 1.194, vcore_low_v 1.18, vcore_rel_v 1.206, dip_mv 13.64, overshoot_mv 12.11, vcore_step_min_v 1.176, vcore_step_max_v 1.208, vcore_min_v 1.176, vcore_max_v 1.208, pass_vox_max_v 1.997, vref_load_off_na 0.0004697, iq_off_na 0.1873, vcore_dis_v 3.906e-06.

``por``, run ``por_ff_hot_vdd2.0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row reset_release_rail, met on the schematic: 230.412 us (at most 500) at ff_hot vdd=2.0
- row reset_vcore_low_rail, met on the schematic: 1.19147 V (at least 1.164) at ff_hot vdd=2.0
- row reset_vcore_high_rail, met on the schematic: 1.19147 V (at most 1.236) at ff_hot vdd=2.0
- row reset_stays_rail, met on the schematic: 1.17863 V (at least 0.6) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: release_time 0.0002304, vcore_release 1.191, release_us 230.4, vcore_release_v 1.191, step_time 0.000331, porn_min 1.179, vcore_before 1.192, vcore_low 1.179, porn_min_v 1.179, dip_mv 13.24, porn_low -0.000219, porn_pre_max 0.001941, porn_low_v -0.000219, porn_pre_max_v 0.001941.

``iq``, run ``iq_ff_hot_vdd2.0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row iq, met on the schematic: 12.9188 uA (at most 15) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: code 30, iq_ua 12.92, irail_ua 12.09, ivref_ua 0.8242, icoil_ua 0.001221, iq_drift_na 0, vcore_v 1.192.

``nofield``, run ``nofield_ff_hot_vdd2.0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.67691 mV (at most 300) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: la_coil_low 0.0006761, la_coil_high 0.0006769, lb_coil_low 0.0006761, lb_coil_high 0.0006769, la_open_low 0.0006105, la_open_high 0.0006112, lb_open_low 0.0006105, lb_open_high 0.0006112, rail_end 2, coil_offset_mv 0.6769, coil_min_mv 0.6105, ramp_max_mv 253.2, rail_v 2.

``reset_cases``, run ``reset_cases_ff_hot_vdd2.0`` at commit ``f50f7af``, 2026-12-24 10:38, exit 0.

- row reset_ramp_fast_release, met on the schematic: 76.4046 us (at most 500) at ff_hot vdd=2.0
- row reset_ramp_fast_vcore_low, met on the schematic: 1.19241 V (at least 1.164) at ff_hot vdd=2.0
- row reset_ramp_fast_vcore_high, met on the schematic: 1.19241 V (at most 1.236) at ff_hot vdd=2.0
- row reset_ramp_fast_stays, met on the schematic: 1.19188 V (at least 0.6) at ff_hot vdd=2.0
- row reset_ramp_fast_undershoot, met on the schematic: -0.000585502 V (at least -0.1) at ff_hot vdd=2.0
- row reset_ramp_slow_vcore_low, met on the schematic: 1.19222 V (at least 1.164) at ff_hot vdd=2.0
- row reset_ramp_slow_vcore_high, met on the schematic: 1.19222 V (at most 1.236) at ff_hot vdd=2.0
- row reset_ramp_slow_stays, met on the schematic: 1.19188 V (at least 0.6) at ff_hot vdd=2.0
- row reset_ramp_slow_undershoot, met on the schematic: -0.000553684 V (at least -0.1) at ff_hot vdd=2.0
- row reset_rail_stopped, met on the schematic: 0.0018806 V (at most 0.3) at ff_hot vdd=2.0
- row reset_sag, met on the schematic: 1.185 V (at least 1.164) at ff_hot vdd=2.0
- row reset_late_ref_ok_release, met on the schematic: 241.092 us (at most 500) at ff_hot vdd=2.0
- row reset_late_ref_ok_vcore_low, met on the schematic: 1.19136 V (at least 1.164) at ff_hot vdd=2.0
- row reset_late_ref_ok_vcore_high, met on the schematic: 1.19136 V (at most 1.236) at ff_hot vdd=2.0
- row reset_late_ref_ok_stays, met on the schematic: 1.19188 V (at least 0.6) at ff_hot vdd=2.0

  Figures at ``ff_hot_vdd_2.0``: t_release 0.0002411, vcore_at_release 1.191, porn_after 1.192, porn_low -0.0005537, ramp10_release_us 76.4, ramp10_vcore_release_v 1.192, ramp10_porn_min_v 1.192, ramp10_porn_low_v -0.0005855, ramp1ms_release_us 943.2, ramp1ms_vcore_release_v 1.192, ramp1ms_porn_min_v 1.192, ramp1ms_porn_low_v -0.0005537, porn_high 0.001881, vrect_end 1.7, stop_porn_max_v 0.001881, stop_vrect_v 1.7, porn_before_sag 1.192, vcore_before_sag 1.192, porn_end -1.933e-11, t_assert 0.0002802, vcore_released_min 1.185, vrect_at_assert 1.796, sag_vcore_before_v 1.192, sag_vcore_min_v 1.185, sag_assert_us 30.2, sag_vrect_assert_v 1.796, late_release_us 241.1, late_vcore_release_v 1.191, late_porn_min_v 1.192.

slow MOS with bcs passives, 0 C (corner ss_bcs)
-----------------------------------------------

``clamp``, run ``clamp_ss_bcs`` at commit ``f50f7af``, 2026-12-24 10:39, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.34616 V (at most 3.6) at ss_bcs
- row clamp_von_trim, met on the schematic: 2.78123 V (at least 2.74, at most 2.86) at ss_bcs
- row clamp_von_trim_stretch, met on the schematic: 2.78123 V (at least 2.77, at most 2.83) at ss_bcs
- row clamp_leak, met on the schematic: 8.906 nA (at most 250) at ss_bcs
- row clamp_leak_stretch, met on the schematic: 8.906 nA (at most 100) at ss_bcs
- row clamp_monotonic, met on the schematic: 6.238 mV (at least 1) at ss_bcs
- row clamp_test_mode_error, met on the schematic: 0.048 mV (at most 2) at ss_bcs
- row clamp_rail_5ma_cold, met on the schematic: 3.34616 V (at most 3.6) at ss_bcs temp=0

  Figures at ``ss_bcs``: trim_temp_c 27, von_trim_v 2.781, code 7, trim_pass 1, von_untrim_v 2.73, von_code31_v 3.475, step_min_mv 6.238, step_max_mv 110.8, test_mode_error_mv 0.048, temp_c 0, rail_5ma_v 3.346, leak_na 8.906.

  Figures at ``ss_bcs_temp_0``: trim_temp_c 27, von_trim_v 2.781, code 7, trim_pass 1, von_untrim_v 2.73, von_code31_v 3.475, step_min_mv 6.238, step_max_mv 110.8, test_mode_error_mv 0.048, temp_c 0, rail_5ma_v 3.346, leak_na 8.906.

``clamp_loop``, run ``clamp_loop_ss_bcs`` at commit ``f50f7af``, 2026-12-24 10:38, exit 0.

- row clamp_loop_margin, met: 79.94 deg (at least 45) at ss_bcs

  Figures at ``ss_bcs``: pm_deg 79.94, fc_worst_khz 2.66, pm_10ua_deg 79.94, pm_1000ua_deg 103.8, pm_5000ua_deg 107.6.

``rect``, run ``rect_ss_bcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row rail_min_weak_field, met on the schematic: 2.68935 V (at least 2.2) at ss_bcs

  Figures at ``ss_bcs``: vrect_min_v 2.689, vrect_ripple_mv 81.53, vcore_min_v 1.191, vcore_max_v 1.197.

``ldo``, run ``ldo_ss_bcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row vcore_low, met on the schematic: 1.174654 V (at least 1.164) at ss_bcs vdd=2.0; 2 values from 1.1747 to 1.1774
- row vcore_high, met on the schematic: 1.209902 V (at most 1.236) at ss_bcs vdd=2.0; 2 values from 1.2082 to 1.2099
- row ldo_phase_margin, met on the schematic: 85.5659 deg (at least 45) at ss_bcs vdd=2.0; 2 values from 85.566 to 85.918
- row bias_startup, met on the schematic: 0.03618 us (at most 5) at ss_bcs vdd=3.4; 2 values from 0.0333 to 0.03618

  Figures at ``ss_bcs_vdd_2.0``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 7.16, ib_por_ua 0.506, ugf0 1.491e+05, phu0 -94.43, pm0 85.57, ugf1 1.472e+05, phu1 -91.63, pm1 88.37, ugf2 1.466e+05, phu2 -90.8, pm2 89.2, gm_db 19.91, pm_deg 85.57, ugf_hz 1.466e+05, psrr_250k_db 29.36, psrr_1meg_db 28.05, vcore_off_v 0.004554, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.005e-05, t_ok 2.869e-05, startup_us 8.641, ib_on_a -5.06e-07, t_ib 2.008e-05, bias_start_us 0.0333, ib_on_ua 0.506, vcore_peak_v 1.195, vcore_zero_v 1.195, vcore_zero_low_v 1.175, vcore_zero_high_v 1.21, dip_zero_mv 20.5, overshoot_zero_mv 14.75, vcore_pre_v 1.195, vcore_low_v 1.18, vcore_rel_v 1.209, dip_mv 15.03, overshoot_mv 13.55, vcore_step_min_v 1.175, vcore_step_max_v 1.21, vcore_min_v 1.175, vcore_max_v 1.21, pass_vox_max_v 2.002, vref_load_off_na 1.546e-06, iq_off_na 0.0001115, vcore_dis_v 1.544e-09.

  Figures at ``ss_bcs_vdd_3.4``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 7.966, ib_por_ua 0.5078, ugf0 1.583e+05, phu0 -94.08, pm0 85.92, ugf1 1.566e+05, phu1 -91.54, pm1 88.46, ugf2 1.56e+05, phu2 -90.7, pm2 89.3, gm_db 19.92, pm_deg 85.92, ugf_hz 1.56e+05, psrr_250k_db 29.1, psrr_1meg_db 29.89, vcore_off_v 0.0005907, ib_off_a -4.899e-15, ib_off_na 4.899e-06, t_en 2.004e-05, t_ok 2.803e-05, startup_us 7.988, ib_on_a -5.078e-07, t_ib 2.008e-05, bias_start_us 0.03618, ib_on_ua 0.5078, vcore_peak_v 1.195, vcore_zero_v 1.195, vcore_zero_low_v 1.177, vcore_zero_high_v 1.208, dip_zero_mv 17.78, overshoot_zero_mv 13.11, vcore_pre_v 1.195, vcore_low_v 1.182, vcore_rel_v 1.207, dip_mv 13.29, overshoot_mv 11.88, vcore_step_min_v 1.177, vcore_step_max_v 1.208, vcore_min_v 1.177, vcore_max_v 1.208, pass_vox_max_v 3.41, vref_load_off_na 1.546e-06, iq_off_na 0.000285, vcore_dis_v 2.376e-09.

``por``, run ``por_ss_bcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row reset_release_rail, met on the schematic: 237.769 us (at most 500) at ss_bcs vdd=2.0; 2 values from 176.56 to 237.77
- row reset_vcore_low_rail, met on the schematic: 1.19245 V (at least 1.164) at ss_bcs vdd=2.0; 2 values from 1.1925 to 1.2001
- row reset_vcore_high_rail, met on the schematic: 1.20006 V (at most 1.236) at ss_bcs vdd=3.4; 2 values from 1.1925 to 1.2001
- row reset_stays_rail, met on the schematic: 1.17857 V (at least 0.6) at ss_bcs vdd=2.0; 2 values from 1.1786 to 1.1805

  Figures at ``ss_bcs_vdd_2.0``: release_time 0.0002378, vcore_release 1.192, release_us 237.8, vcore_release_v 1.192, step_time 0.0003383, porn_min 1.179, vcore_before 1.193, vcore_low 1.179, porn_min_v 1.179, dip_mv 14.35, porn_low -0.0008122, porn_pre_max 0.003742, porn_low_v -0.0008122, porn_pre_max_v 0.003742.

  Figures at ``ss_bcs_vdd_3.4``: release_time 0.0001766, vcore_release 1.2, release_us 176.6, vcore_release_v 1.2, step_time 0.0002771, porn_min 1.181, vcore_before 1.193, vcore_low 1.181, porn_min_v 1.181, dip_mv 12.77, porn_low -0.0008024, porn_pre_max 0.003819, porn_low_v -0.0008024, porn_pre_max_v 0.003819.

``iq``, run ``iq_ss_bcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row iq, met on the schematic: 11.3036 uA (at most 15) at ss_bcs vdd=2.5

  Figures at ``ss_bcs_vdd_2.5``: code 7, iq_ua 11.3, irail_ua 10.59, ivref_ua 0.7108, icoil_ua 4.541e-07, iq_drift_na -0.02, vcore_v 1.193.

``nofield``, run ``nofield_ss_bcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row coil_inputs_no_field, met on the schematic: 0.0146935 mV (at most 300) at ss_bcs vdd=3.4; 2 values from 0.00029059 to 0.014693

  Figures at ``ss_bcs_vdd_2.0``: la_coil_low 2.882e-07, la_coil_high 2.906e-07, lb_coil_low 2.882e-07, lb_coil_high 2.906e-07, la_open_low 2.603e-07, la_open_high 2.625e-07, lb_open_low 2.603e-07, lb_open_high 2.625e-07, rail_end 2, coil_offset_mv 0.0002906, coil_min_mv 0.0002603, ramp_max_mv 414.6, rail_v 2.

  Figures at ``ss_bcs_vdd_3.4``: la_coil_low 1.14e-06, la_coil_high 1.469e-05, lb_coil_low 1.14e-06, lb_coil_high 1.469e-05, la_open_low 1.068e-06, la_open_high 1.376e-05, lb_open_low 1.068e-06, lb_open_high 1.376e-05, rail_end 3.382, coil_offset_mv 0.01469, coil_min_mv 0.001068, ramp_max_mv 424, rail_v 3.382.

fast MOS with wcs passives, 60 C (corner ff_wcs)
------------------------------------------------

``clamp``, run ``clamp_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.42646 V (at most 3.6) at ff_wcs
- row clamp_von_trim, met on the schematic: 2.8148 V (at least 2.74, at most 2.86) at ff_wcs
- row clamp_von_trim_stretch, met on the schematic: 2.8148 V (at least 2.77, at most 2.83) at ff_wcs
- row clamp_leak, met on the schematic: 140.709 nA (at most 250) at ff_wcs
- row clamp_leak_stretch, missed on the schematic: 140.709 nA (at most 100) at ff_wcs
- row clamp_monotonic, met on the schematic: 5.392 mV (at least 1) at ff_wcs
- row clamp_test_mode_error, met on the schematic: 0.631 mV (at most 2) at ff_wcs
- row clamp_rail_5ma_cold, met on the schematic: 3.57876 V (at most 3.6) at ff_wcs temp=0

  Figures at ``ff_wcs``: trim_temp_c 27, von_trim_v 2.815, code 31, trim_pass 1, von_untrim_v 2.212, von_code31_v 2.815, step_min_mv 5.392, step_max_mv 89.19, test_mode_error_mv 0.631, temp_c 60, rail_5ma_v 3.426, leak_na 140.7.

  Figures at ``ff_wcs_temp_0``: trim_temp_c 27, von_trim_v 2.815, code 31, trim_pass 1, von_untrim_v 2.212, von_code31_v 2.815, step_min_mv 5.392, step_max_mv 89.19, test_mode_error_mv 0.631, temp_c 0, rail_5ma_v 3.579, leak_na 56.49.

``clamp_loop``, run ``clamp_loop_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row clamp_loop_margin, met: 85.62 deg (at least 45) at ff_wcs

  Figures at ``ff_wcs``: pm_deg 85.62, fc_worst_khz 1.84, pm_10ua_deg 85.62, pm_1000ua_deg 103.2, pm_5000ua_deg 104.7.

``rect``, run ``rect_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row rail_min_weak_field, met on the schematic: 2.25708 V (at least 2.2) at ff_wcs

  Figures at ``ff_wcs``: vrect_min_v 2.257, vrect_ripple_mv 413.6, vcore_min_v 1.19, vcore_max_v 1.203.

``ldo``, run ``ldo_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row vcore_low, met on the schematic: 1.174743 V (at least 1.164) at ff_wcs vdd=2.0; 2 values from 1.1747 to 1.1769
- row vcore_high, met on the schematic: 1.209376 V (at most 1.236) at ff_wcs vdd=2.0; 2 values from 1.2081 to 1.2094
- row ldo_phase_margin, met on the schematic: 86.063 deg (at least 45) at ff_wcs vdd=2.0; 2 values from 86.063 to 86.138
- row bias_startup, met on the schematic: 0.02269 us (at most 5) at ff_wcs vdd=3.4; 2 values from 0.01542 to 0.02269

  Figures at ``ff_wcs_vdd_2.0``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 7.698, ib_por_ua 0.524, ugf0 1.113e+05, phu0 -93.94, pm0 86.06, ugf1 1.106e+05, phu1 -91.46, pm1 88.54, ugf2 1.104e+05, phu2 -90.74, pm2 89.26, gm_db 20.45, pm_deg 86.06, ugf_hz 1.104e+05, psrr_250k_db 33.62, psrr_1meg_db 28.08, vcore_off_v 0.01448, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.005e-05, t_ok 3.193e-05, startup_us 11.88, ib_on_a -5.24e-07, t_ib 2.006e-05, bias_start_us 0.01542, ib_on_ua 0.524, vcore_peak_v 1.195, vcore_zero_v 1.195, vcore_zero_low_v 1.175, vcore_zero_high_v 1.209, dip_zero_mv 20.22, overshoot_zero_mv 14.41, vcore_pre_v 1.195, vcore_low_v 1.18, vcore_rel_v 1.208, dip_mv 14.75, overshoot_mv 13.18, vcore_step_min_v 1.175, vcore_step_max_v 1.209, vcore_min_v 1.175, vcore_max_v 1.209, pass_vox_max_v 1.994, vref_load_off_na 0.0004697, iq_off_na 0.1873, vcore_dis_v 3.906e-06.

  Figures at ``ff_wcs_vdd_3.4``: vcore_dc_min_v 1.195, vcore_dc_max_v 1.195, iq_ldo_ua 8.401, ib_por_ua 0.5249, ugf0 1.198e+05, phu0 -93.86, pm0 86.14, ugf1 1.191e+05, phu1 -91.41, pm1 88.59, ugf2 1.188e+05, phu2 -90.66, pm2 89.34, gm_db 20.6, pm_deg 86.14, ugf_hz 1.188e+05, psrr_250k_db 33.27, psrr_1meg_db 29.24, vcore_off_v 0.001889, ib_off_a -2.85e-12, ib_off_na 0.00285, t_en 2.004e-05, t_ok 3.132e-05, startup_us 11.28, ib_on_a -5.249e-07, t_ib 2.007e-05, bias_start_us 0.02269, ib_on_ua 0.5249, vcore_peak_v 1.195, vcore_zero_v 1.195, vcore_zero_low_v 1.177, vcore_zero_high_v 1.208, dip_zero_mv 18.01, overshoot_zero_mv 13.2, vcore_pre_v 1.195, vcore_low_v 1.182, vcore_rel_v 1.207, dip_mv 13.25, overshoot_mv 11.91, vcore_step_min_v 1.177, vcore_step_max_v 1.208, vcore_min_v 1.177, vcore_max_v 1.208, pass_vox_max_v 3.409, vref_load_off_na 0.0004697, iq_off_na 0.7503, vcore_dis_v 1.003e-05.

``por``, run ``por_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row reset_release_rail, met on the schematic: 253.034 us (at most 500) at ff_wcs vdd=2.0; 2 values from 194.88 to 253.03
- row reset_vcore_low_rail, met on the schematic: 1.19322 V (at least 1.164) at ff_wcs vdd=2.0; 2 values from 1.1932 to 1.1995
- row reset_vcore_high_rail, met on the schematic: 1.19951 V (at most 1.236) at ff_wcs vdd=3.4; 2 values from 1.1932 to 1.1995
- row reset_stays_rail, met on the schematic: 1.1793 V (at least 0.6) at ff_wcs vdd=2.0; 2 values from 1.1793 to 1.1804

  Figures at ``ff_wcs_vdd_2.0``: release_time 0.000253, vcore_release 1.193, release_us 253, vcore_release_v 1.193, step_time 0.0003536, porn_min 1.179, vcore_before 1.193, vcore_low 1.179, porn_min_v 1.179, dip_mv 14.07, porn_low -0.0004901, porn_pre_max 0.001633, porn_low_v -0.0004901, porn_pre_max_v 0.001633.

  Figures at ``ff_wcs_vdd_3.4``: release_time 0.0001949, vcore_release 1.2, release_us 194.9, vcore_release_v 1.2, step_time 0.0002954, porn_min 1.18, vcore_before 1.194, vcore_low 1.18, porn_min_v 1.18, dip_mv 13.29, porn_low -0.0006224, porn_pre_max 0.001797, porn_low_v -0.0006224, porn_pre_max_v 0.001797.

``iq``, run ``iq_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row iq, met on the schematic: 12.0994 uA (at most 15) at ff_wcs vdd=2.5

  Figures at ``ff_wcs_vdd_2.5``: code 31, iq_ua 12.1, irail_ua 11.41, ivref_ua 0.6833, icoil_ua 0.001621, iq_drift_na 0, vcore_v 1.193.

``nofield``, run ``nofield_ff_wcs`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row coil_inputs_no_field, met on the schematic: 1.59836 mV (at most 300) at ff_wcs vdd=3.4; 2 values from 0.77194 to 1.5984

  Figures at ``ff_wcs_vdd_2.0``: la_coil_low 0.0007611, la_coil_high 0.0007719, lb_coil_low 0.0007611, lb_coil_high 0.0007719, la_open_low 0.0006789, la_open_high 0.0006885, lb_open_low 0.0006789, lb_open_high 0.0006885, rail_end 2, coil_offset_mv 0.7719, coil_min_mv 0.6789, ramp_max_mv 255.5, rail_v 2.

  Figures at ``ff_wcs_vdd_3.4``: la_coil_low 0.001597, la_coil_high 0.001598, lb_coil_low 0.001597, lb_coil_high 0.001598, la_open_low 0.001475, la_open_high 0.001476, lb_open_low 0.001475, lb_open_high 0.001476, rail_end 3.174, coil_offset_mv 1.598, coil_min_mv 1.475, ramp_max_mv 275, rail_v 3.174.

typical at 0 C (corner tt, temp=0)
----------------------------------

``clamp``, run ``clamp_tt_temp0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.41594 V (at most 3.6) at tt temp=0.0
- row clamp_von_trim, met on the schematic: 2.78809 V (at least 2.74, at most 2.86) at tt temp=0.0
- row clamp_von_trim_stretch, met on the schematic: 2.78809 V (at least 2.77, at most 2.83) at tt temp=0.0
- row clamp_leak, met on the schematic: 24.356 nA (at most 250) at tt temp=0.0
- row clamp_leak_stretch, met on the schematic: 24.356 nA (at most 100) at tt temp=0.0
- row clamp_monotonic, met on the schematic: 5.712 mV (at least 1) at tt temp=0.0
- row clamp_test_mode_error, met on the schematic: 0.102 mV (at most 2) at tt temp=0.0
- row clamp_rail_5ma_cold, met on the schematic: 3.41594 V (at most 3.6) at tt temp=0.0

  Figures at ``tt_temp_0.0``: trim_temp_c 27, von_trim_v 2.788, code 25, trim_pass 1, von_untrim_v 2.47, von_code31_v 3.143, step_min_mv 5.712, step_max_mv 99.97, test_mode_error_mv 0.102, temp_c 0, rail_5ma_v 3.416, leak_na 24.36.

``top``, run ``top_tt_temp0`` at commit ``working-tree``, 2026-12-24 10:06, exit 1.

- row main_tt, met on the schematic: 1.82917 % (at most 3) at tt temp=0.0
- row main, met on the schematic: 1.82917 % (at most 3) at tt temp=0.0
- row top_rail_peak, missed on the schematic: 3.62178 V (at most 3.6) at tt temp=0.0
- row top_device_voltage, missed on the schematic: 3.66115 V (at most 3.6) at tt temp=0.0
- row top_rail_peak_cold, missed on the schematic: 3.62178 V (at most 3.6) at tt temp=0.0
- row top_device_voltage_cold, missed on the schematic: 3.66115 V (at most 3.6) at tt temp=0.0

  Figures at ``tt_temp_0.0``: code 25, von_trim_v 2.788, release_us 164.9, vcore_err_pct 1.829, vcore_min_v 1.19, vcore_max_v 1.222, vrect_peak_v 3.622, vrect_late_max_v 3.622, vrect_late_min_v 3.151, vdiff_max_v 3.661, vin_over_rail_v 1.27, vdev_max_v 3.661, porn_low_v -0.0003309, porn_held_max_v 0.003973.

typical at 60 C (corner tt, temp=60)
------------------------------------

``clamp``, run ``clamp_tt_temp60`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.23113 V (at most 3.6) at tt temp=60.0
- row clamp_von_trim, met on the schematic: 2.78809 V (at least 2.74, at most 2.86) at tt temp=60.0
- row clamp_von_trim_stretch, met on the schematic: 2.78809 V (at least 2.77, at most 2.83) at tt temp=60.0
- row clamp_leak, met on the schematic: 69.869 nA (at most 250) at tt temp=60.0
- row clamp_leak_stretch, met on the schematic: 69.869 nA (at most 100) at tt temp=60.0
- row clamp_monotonic, met on the schematic: 5.712 mV (at least 1) at tt temp=60.0
- row clamp_test_mode_error, met on the schematic: 0.102 mV (at most 2) at tt temp=60.0
- row clamp_rail_5ma_cold, met on the schematic: 3.23113 V (at most 3.6) at tt temp=60.0

  Figures at ``tt_temp_60.0``: trim_temp_c 27, von_trim_v 2.788, code 25, trim_pass 1, von_untrim_v 2.47, von_code31_v 3.143, step_min_mv 5.712, step_max_mv 99.97, test_mode_error_mv 0.102, temp_c 60, rail_5ma_v 3.231, leak_na 69.87.

``top``, run ``top_tt_temp60`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row main_tt, met on the schematic: 1.95767 % (at most 3) at tt temp=60.0
- row main, met on the schematic: 1.95767 % (at most 3) at tt temp=60.0
- row top_rail_peak, met on the schematic: 3.44202 V (at most 3.6) at tt temp=60.0
- row top_device_voltage, met on the schematic: 3.4863 V (at most 3.6) at tt temp=60.0
- row top_rail_peak_cold, met on the schematic: 3.44202 V (at most 3.6) at tt temp=60.0
- row top_device_voltage_cold, met on the schematic: 3.4863 V (at most 3.6) at tt temp=60.0

  Figures at ``tt_temp_60.0``: code 25, von_trim_v 2.788, release_us 188.1, vcore_err_pct 1.958, vcore_min_v 1.189, vcore_max_v 1.223, vrect_peak_v 3.442, vrect_late_max_v 3.442, vrect_late_min_v 2.924, vdiff_max_v 3.486, vin_over_rail_v 1.133, vdev_max_v 3.486, porn_low_v -0.0003583, porn_held_max_v 0.002837.

slow at 60 C (corner ss_cold, temp=60)
--------------------------------------

``clamp``, run ``clamp_ss_cold_temp60`` at commit ``f50f7af``, 2026-12-24 10:38, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.12562 V (at most 3.6) at ss_cold temp=60.0
- row clamp_von_trim, met on the schematic: 2.7813 V (at least 2.74, at most 2.86) at ss_cold temp=60.0
- row clamp_von_trim_stretch, met on the schematic: 2.7813 V (at least 2.77, at most 2.83) at ss_cold temp=60.0
- row clamp_leak, met on the schematic: 31.367 nA (at most 250) at ss_cold temp=60.0
- row clamp_leak_stretch, met on the schematic: 31.367 nA (at most 100) at ss_cold temp=60.0
- row clamp_monotonic, met on the schematic: 6.087 mV (at least 1) at ss_cold temp=60.0
- row clamp_test_mode_error, met on the schematic: 0.049 mV (at most 2) at ss_cold temp=60.0
- row clamp_rail_5ma_cold, met on the schematic: 3.12562 V (at most 3.6) at ss_cold temp=60.0

  Figures at ``ss_cold_temp_60.0``: trim_temp_c 27, von_trim_v 2.781, code 12, trim_pass 1, von_untrim_v 2.687, von_code31_v 3.387, step_min_mv 6.087, step_max_mv 105.2, test_mode_error_mv 0.049, temp_c 60, rail_5ma_v 3.126, leak_na 31.37.

``top``, run ``top_ss_cold_temp60`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row main_tt, met on the schematic: 2.10917 % (at most 3) at ss_cold temp=60.0
- row main, met on the schematic: 2.10917 % (at most 3) at ss_cold temp=60.0
- row top_rail_peak, met on the schematic: 3.26972 V (at most 3.6) at ss_cold temp=60.0
- row top_device_voltage, met on the schematic: 3.32354 V (at most 3.6) at ss_cold temp=60.0
- row top_rail_peak_cold, met on the schematic: 3.26972 V (at most 3.6) at ss_cold temp=60.0
- row top_device_voltage_cold, met on the schematic: 3.32354 V (at most 3.6) at ss_cold temp=60.0

  Figures at ``ss_cold_temp_60.0``: code 12, von_trim_v 2.781, release_us 201.5, vcore_err_pct 2.109, vcore_min_v 1.191, vcore_max_v 1.225, vrect_peak_v 3.27, vrect_late_max_v 3.27, vrect_late_min_v 2.75, vdiff_max_v 3.324, vin_over_rail_v 1.254, vdev_max_v 3.324, porn_low_v -0.0002973, porn_held_max_v 0.003383.

fast at 0 C (corner ff_hot, temp=0)
-----------------------------------

``clamp``, run ``clamp_ff_hot_temp0`` at commit ``working-tree``, 2026-12-24 10:06, exit 0.

- row clamp_rail_5ma, met on the schematic: 3.55046 V (at most 3.6) at ff_hot temp=0.0
- row clamp_von_trim, met on the schematic: 2.79615 V (at least 2.74, at most 2.86) at ff_hot temp=0.0
- row clamp_von_trim_stretch, met on the schematic: 2.79615 V (at least 2.77, at most 2.83) at ff_hot temp=0.0
- row clamp_leak, met on the schematic: 55.945 nA (at most 250) at ff_hot temp=0.0
- row clamp_leak_stretch, met on the schematic: 55.945 nA (at most 100) at ff_hot temp=0.0
- row clamp_monotonic, met on the schematic: 5.475 mV (at least 1) at ff_hot temp=0.0
- row clamp_test_mode_error, met on the schematic: 0.759 mV (at most 2) at ff_hot temp=0.0
- row clamp_rail_5ma_cold, met on the schematic: 3.55046 V (at most 3.6) at ff_hot temp=0.0

  Figures at ``ff_hot_temp_0.0``: trim_temp_c 27, von_trim_v 2.796, code 30, trim_pass 1, von_untrim_v 2.25, von_code31_v 2.89, step_min_mv 5.475, step_max_mv 94.29, test_mode_error_mv 0.759, temp_c 0, rail_5ma_v 3.55, leak_na 55.95.

``top``, run ``top_ff_hot_temp0`` at commit ``working-tree``, 2026-12-24 10:06, exit 1.

- row main_tt, met on the schematic: 1.39442 % (at most 3) at ff_hot temp=0.0
- row main, met on the schematic: 1.39442 % (at most 3) at ff_hot temp=0.0
- row top_rail_peak, missed on the schematic: 3.74594 V (at most 3.6) at ff_hot temp=0.0
- row top_device_voltage, missed on the schematic: 3.77954 V (at most 3.6) at ff_hot temp=0.0
- row top_rail_peak_cold, missed on the schematic: 3.74594 V (at most 3.6) at ff_hot temp=0.0
- row top_device_voltage_cold, missed on the schematic: 3.77954 V (at most 3.6) at ff_hot temp=0.0

  Figures at ``ff_hot_temp_0.0``: code 30, von_trim_v 2.796, release_us 149.5, vcore_err_pct 1.394, vcore_min_v 1.188, vcore_max_v 1.217, vrect_peak_v 3.746, vrect_late_max_v 3.746, vrect_late_min_v 3.278, vdiff_max_v 3.78, vin_over_rail_v 1.155, vdev_max_v 3.78, porn_low_v -0.0003666, porn_held_max_v 0.003707.
