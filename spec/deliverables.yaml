# The course's parts, each listed once (the lab 3 benches are those of the TSEK37 manual's Part III,
# which the course follows). A built part names the tests that prove it (pytest node ids,
# as `pytest --collect-only -q` prints them) and the CI report that shows it (a file of the CI run
# folder, build/ci). A part not built yet has no proof; `todo` says what is missing.
# The unmet list (`udamp unmet`) holds every part whose proof is missing, or did not run and pass in
# the run it reads (pytest's junit XML), or whose report the run did not leave.
parts:
  benches:
    - name: open-loop AC with switched DC feedback (gain, UGB, PM)
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[ol]
        - tests/test_benches_run.py::test_bench_method_matches_theory_on_an_ideal_opamp[ol]
      report: bench_ol.txt
    - name: loop-gain probe cross-check
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[tian]
        - tests/test_benches_run.py::test_ol_and_tian_agree
      report: bench_tian.txt
    - name: Rz sweep from 0 to 2x, showing ringing against PM
      proof:
        - tests/test_rzsweep.py::test_the_sweep_runs_every_scale_of_the_spec
        - tests/test_rzsweep.py::test_pm_from_overshoot_against_ol_where_the_step_is_second_order
        - tests/test_rzsweep.py::test_more_overshoot_means_less_phase_margin
        - tests/test_rzsweep.py::test_a_relation_of_swapped_sense_misses_where_the_step_is_second_order
        - tests/test_rzsweep.py::test_pm_from_the_step_against_ol_at_every_step
        - tests/test_rzsweep.py::test_pm_peak_and_the_zero_crossing_lie_where_lab1_puts_them
        - tests/test_rzsweep.py::test_each_steps_resistance_against_a_lone_resistor
        - tests/test_flow.py::test_the_brief_command_runs_the_whole_suite
      report: lab3_suite.txt
    - name: unity-gain step response (overshoot, ringing) at every corner
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[step]
        - tests/test_rzsweep.py::test_step_bench_on_an_ideal_one_pole_follower
        - tests/test_rzsweep.py::test_step_figures_against_their_waveform_read_again
        - tests/test_rzsweep.py::test_the_followers_bandwidth_read_again_from_its_step
      report: bench_step.txt
    - name: slew rate
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[slew]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[slew]
        - tests/test_benches_run.py::test_slew_is_the_slower_edge_by_both_methods
      report: bench_slew.txt
    - name: THD from a coherent FFT
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[thd]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[thd]
      report: bench_thd.txt
    - name: CMRR
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[cmrr]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[cmrr]
      report: bench_cmrr.txt
    - name: .noise
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[noise]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[noise]
        - tests/test_benches_run.py::test_noise_hi_agrees_with_the_hand_thermal_estimate
      report: bench_noise.txt
    - name: PSRR from vdd and from vss
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[psrr]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[psrr]
      report: bench_psrr.txt
    - name: input and output range
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[range]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[range]
      report: bench_range.txt
    - name: output resistance
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[rout]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[rout]
      report: bench_rout.txt
    - name: open- and closed-loop bandwidth
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[bw]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[bw]
      report: bench_bw.txt
    - name: non-linearity (THD) against amplitude and frequency
      proof:
        - tests/test_flow.py::test_thd_sweeps_read_twice_and_rising_with_amplitude
        - tests/test_flow.py::test_the_brief_command_runs_the_whole_suite
      report: lab3_suite.txt
    - name: the first stage's CMRR at node x, held both ways against lab 1's hand_op CMRR1
      proof:
        - tests/test_hand.py::test_the_first_stages_cmrr_is_held_against_hand_op_on_the_lab1_design
        - tests/test_hand.py::test_the_cells_first_stage_cmrr_holds_against_lab1s_hand_op
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[cmrr]
      report: bench_cmrr.txt
    - name: integrated noise and UGB against temperature; the noise-power trade-off against Ibias
      proof:
        - tests/test_flow.py::test_noise_power_tradeoff_runs_every_bias_scale
        - tests/test_flow.py::test_the_brief_command_runs_the_whole_suite
      report: lab3_suite.txt
    - name: Monte Carlo offset
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[offset_mc]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[offset_mc]
      report: bench_offset_mc.txt
    - name: Monte Carlo statistics of the open loop (offset, gain, UGB, PM, supply current) with the Pelgrom cross-check
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[ol_mc]
        - tests/test_mcstats.py::test_ol_mc_gives_each_sample_its_own_value
        - tests/test_mcstats.py::test_ol_mc_mean_sits_at_ol_without_mismatch
        - tests/test_mcstats.py::test_pelgrom_estimate_agrees_with_the_monte_carlo_offset_sigma
        - tests/test_mcstats.py::test_pelgrom_agreement_misses_a_factor_of_2[2.0]
        - tests/test_mcstats.py::test_pelgrom_agreement_misses_a_factor_of_2[0.5]
      report: bench_ol_mc.txt
    - name: enable-to-settled
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[enable]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[enable]
      report: bench_enable.txt
    - name: power-down current
      proof:
        - tests/test_flow.py::test_bench_over_all_corners_and_temps[pd]
        - tests/test_benches_run.py::test_each_figure_agrees_with_its_second_method[pd]
        - tests/test_benches_run.py::test_pd_charges_a_cell_that_shunts_its_bias_and_not_one_that_opens_it
      report: bench_pd.txt
  commands:
    - name: udamp hand lab1 --ibias 20u --L 0.5u (gm, gds, A1, A2, wp1, wp2, wz, wu in sympy; the Rz criterion)
      proof:
        - tests/test_hand.py::test_hand_lab1_prints_every_quantity_and_both_rz_criteria
        - tests/test_hand.py::test_hand_op_agrees_with_the_simulation_for_every_quantity
      report: hand_lab1.txt
    - name: udamp tile pair --pattern ABBA --fingers 4 --dummies --guard ntap
      proof:
        - tests/test_tile_flow.py::test_tile_is_clean_checked_and_balanced_or_sized[pair-sg13_lv_pmos-4]
      report: tiles.txt
    - name: udamp tile cap --unit 20f --count 8 --centroid
      proof:
        - tests/test_tile_flow.py::test_tile_is_clean_checked_and_balanced_or_sized[cap-8-1:1]
      report: tiles.txt
    - name: udamp sim lab3 --corners typ,slow,fast --temp -40,27,125 --mc 30 --seed 11
      proof:
        - tests/test_flow.py::test_the_brief_command_runs_the_whole_suite
        - tests/test_cli_kit.py::test_two_invocations_at_once_keep_their_own_netlists_and_folders
        - tests/test_suite.py::test_suite_plan_covers_45_points_with_every_supply
      report: lab3_suite.txt
    - name: udamp grade lab2 tests/cases/s07.spice
      proof:
        - tests/test_grade_run.py::test_the_table_prints_every_row_with_points_and_the_total
      report: grade_lab2.txt
    - name: udamp faults
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
      report: zz_faults.txt
    - name: udamp sheet
      proof:
        - tests/test_sheet.py::test_a_page_made_from_the_records_holds_against_them
        - tests/test_sheet.py::test_the_sheet_from_records_alone_says_what_it_did_not_measure
        - tests/test_sheet.py::test_a_sheet_against_itself_with_one_number_moved_fails
        - tests/test_sheet.py::test_a_missing_source_is_refused_and_nothing_is_written
        - tests/test_sheet.py::test_a_sheet_that_does_not_hold_is_not_written_and_the_old_one_stays
        - tests/test_sheet.py::test_a_partial_run_is_written_but_its_binding_rows_are_not_passed
        - tests/test_sheet.py::test_a_row_not_measured_at_every_point_is_incomplete_never_pass
        - tests/test_sheet_plots.py::test_every_plot_is_a_png_under_200_kb
        - tests/test_sheet_plots.py::test_each_plot_draws_the_specs_own_limits
        - tests/test_sheet_pictures.py::test_the_symbol_picture_names_the_spec_pins
        - tests/test_sheet_pictures.py::test_the_cell_drawn_by_make_gds
        - tests/test_sheet_cace.py::test_cace_reads_the_export_and_it_holds_the_spec
        - tests/test_curves.py::test_collect_takes_each_measured_point_and_leaves_the_failed_out
      report: sheet_command.txt
  layout:
    - name: the op-amp passes the kit's KLayout DRC and LVS (pins and device sizes)
      proof:
        - tests/test_flow.py::test_signoff_passes_and_prints_its_table
        - tests/test_layout_content.py::test_a_top_cell_of_another_name_fails
        - tests/test_layout_content.py::test_the_cell_as_drawn_passes_gds_and_pex_on_content
        - tests/test_layout_gen.py::test_the_cell_as_it_stands_is_drawn_clean_and_matched
        - tests/test_floorplan.py::test_every_finger_of_every_transistor_is_placed_once
      report: signoff.txt
    - name: the op-amp re-simulated after Magic R and C extraction, meeting its figures at typical and the extreme corners
      proof:
        - tests/test_flow.py::test_signoff_passes_and_prints_its_table
        - tests/test_signoff_unit.py::test_postlayout_fails_just_past_each_kind_of_limit_at_each_point
        - tests/test_signoff_unit.py::test_tian_pm_one_step_below_the_limit_at_one_point_of_45_fails_while_ols_passes
        - tests/test_signoff_unit.py::test_ci_points_are_the_specs_post_points_at_its_supply_and_all_the_suites_45
        - tests/test_signoff_unit.py::test_the_worst_shift_picks_the_point_and_sign_toward_the_limit
        - tests/test_signoff_unit.py::test_the_drain_c_imbalance_fails_just_past_its_limit_either_way_and_passes_just_inside
        - tests/test_layout_content.py::test_a_model_lvs_did_not_extract_fails
        - tests/test_layout_content.py::test_no_parasitic_r_fails
      report: signoff.txt
    - name: a layout check of the op-amp's GDS confirms the ABBA input pair, its dummies and its guard ring
      proof:
        - tests/test_layout_geometry.py::test_the_op_amps_gds_passes_every_geometric_check
        - tests/test_layout_geometry.py::test_the_good_layout_passes_every_check
        - tests/test_layout_geometry.py::test_a_row_drawn_aabb_fails_its_order
        - tests/test_layout_geometry.py::test_an_open_pair_ring_leaves_only_the_outer_ring_which_is_not_the_pairs
        - tests/test_layout_geometry.py::test_the_facts_read_the_pair_tiles_row_nets_and_ring
        - tests/test_floorplan.py::test_the_cell_gives_the_abba_pair_with_dummies_and_the_mirror_tile
        - tests/test_floorplan.py::test_the_bias_row_gives_each_mirror_device_the_row_centre_as_centroid
        - tests/test_dummies.py::test_dummies_leave_every_lab3_figure_at_typ_27
        - tests/test_flow.py::test_signoff_passes_and_prints_its_table
      report: signoff.txt
  submissions:
    - name: generated good and bad student hand-ins in tests/cases, each scored correctly
      proof:
        - tests/test_grade_run.py::test_every_generated_case_gets_its_expected_verdict
        - tests/test_grade_run.py::test_good_cases_pass_every_binding_row_and_bad_ones_lose_points
      report: grade_lab2.txt
  faults:
    - name: "Rz shorted: PM falls below its limit"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_faults_unit.py::test_rz_short_caught_by_the_gain_row_alone_is_caught_by_the_wrong_check
      report: zz_faults.txt
    - name: "the second-stage device shrunk: UGB and PM both degrade, shown against the unfaulted cell"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_faults_unit.py::test_a_fall_just_past_its_bound_at_every_point_fires_and_just_inside_does_not
      report: zz_faults.txt
    - name: "Cc opened in the layout: LVS fails"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
      report: zz_faults.txt
    - name: "a spacing cut in the pair array: DRC fails"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_faults_unit.py::test_pair_spacing_is_caught_by_act_b_alone
      report: zz_faults.txt
    - name: "the schematic view with one device resized: the netgen compare fails"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_views_schematic.py::test_the_planted_resize_fails_the_compare_naming_the_device
      report: zz_faults.txt
    - name: "a pin label removed, and a LEF from a GDS with a shifted pin: the LEF check fails"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_views_lef.py::test_a_port_label_left_out_is_refused_by_the_writer_and_failed_by_the_check
        - tests/test_views_lef.py::test_a_pin_shape_moved_one_grid_step_fails_naming_the_pin
      report: zz_faults.txt
    - name: "the behavioural model's second pole moved 2x: its PM check fails"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_faults_unit.py::test_the_models_pm_check_fires_when_one_point_of_three_fails[fast]
      report: zz_faults.txt
    - name: "CI's own: a key device mis-sized, a net shorted, a net opened in the layout, a spacing cut"
      proof:
        - tests/test_flow.py::test_every_planted_fault_is_caught_by_its_own_check
        - tests/test_faults_unit.py::test_every_fault_of_the_issue_is_planted_with_the_check_the_brief_names
      report: zz_faults.txt
  views:
    - name: a symbol, with the schematic beneath it netlisted by xschem and matched to the cell by netgen, and a bench drawn around it
      proof:
        - tests/test_views_schematic.py::test_the_schematic_matches_the_cell_by_netgen
        - tests/test_views_schematic.py::test_the_symbol_pins_follow_the_spec_in_order_and_direction
        - tests/test_views_schematic.py::test_symbol_pins_read_the_order_xschem_netlists
        - tests/test_views_schematic.py::test_the_drawn_bench_gives_the_figures_of_ol_on_the_cell
        - tests/test_views_schematic.py::test_the_planted_resize_fails_the_compare_naming_the_device
        - tests/test_grade_xschem.py::test_the_schematic_view_is_what_the_script_writes_from_the_cell
      report: views_schematic.txt
    - name: a LEF
      proof:
        - tests/test_views_lef.py::test_make_lef_writes_the_committed_view_and_it_holds_against_the_gds
        - tests/test_views_lef.py::test_a_port_label_left_out_is_refused_by_the_writer_and_failed_by_the_check
        - tests/test_views_lef.py::test_a_pin_shape_moved_one_grid_step_fails_naming_the_pin
      report: views_lef.txt
    - name: a Verilog-A model compiled by OpenVAF and checked against the transistor figures
      proof:
        - tests/test_views_model.py::test_udamp_model_holds_every_figure_at_every_point
        - tests/test_views_model.py::test_the_compiled_model_simulates_its_own_fitted_transfer_function
        - tests/test_views_model.py::test_the_fit_gives_back_a_known_pole_pair_and_zero
        - tests/test_views_model.py::test_udamp_model_prints_the_benchmark_of_the_model_against_the_cell
      report: views_model.txt
    - name: the datasheet
      proof:
        - tests/test_zz_sheet.py::test_every_figure_of_the_committed_sheet_is_this_runs
        - tests/test_zz_sheet.py::test_the_committed_sheet_with_two_rows_values_swapped_fails
        - tests/test_zz_sheet.py::test_the_committed_sheet_with_a_best_figure_as_the_worst_fails[supply_current_a]
        - tests/test_zz_sheet.py::test_the_committed_sheet_with_a_best_figure_as_the_worst_fails[ugb_hz]
        - tests/test_zz_sheet.py::test_the_committed_cace_export_reads_back_and_holds_the_spec_and_the_run
        - tests/test_zz_sheet.py::test_the_readme_shows_the_committed_sheets_first_table
      report: sheet_check.txt
  next release:
    - name: "lab 5, auto-zero: offset stored on cap_cmim through sg13_lv switches each wake-up; residual offset and the settling each duty cycle adds"
      todo: not started
    - name: "lab 6, chopper: ripple and residual offset in .tran, with trnoise sized from .noise"
      todo: not started
    - name: the capacitively coupled chopper instrumentation amplifier from the same tiles
      todo: not started
