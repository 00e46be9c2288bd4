Design failures
===============

Each note in doc/failures/ records one failure met while the first cut was designed (2026-12-22) or while the channel was made quieter and its core drawn (2026-12-23), or while the CTIA lost its fixed load, or while every leaf was drawn (2026-12-24): what was seen, its cause and the fix. The figures in a note come from ``signoff sim signoff/readout.toml BENCH --corner CORNER`` runs of the working tree at the time, or from the scratch transients and DC checks that the note names, before the fix went in. They are not rerun in CI. The figures that CI holds are in README.md.

.. list-table::
   :header-rows: 1

   * - Note
     - Block
     - Seen in
   * - pad_diode
     - bench pad model
     - plain operating point at tt
   * - reference_start
     - bench reference model
     - gains at tt
   * - ctia_dc_path
     - ctia_loop, noise
     - ctia_loop at tt
   * - ctia_gain
     - ctia_ota
     - DC sweep at tt
   * - ctia_noise
     - ctia_ota
     - noise at tt
   * - ctia_phase_margin
     - ctia_ota
     - ctia_loop at tt
   * - ctia_filter_bin
     - ctia_ota
     - every CTIA bench at ss_cold
   * - ctia_filter_settling
     - ctia_ota
     - frame in ``signoff run``, tt and ss_hot
   * - int_bank_leakage
     - int_bank
     - DC check at tt, 85 C and ff_hot
   * - int_bank_mim_extraction
     - int_bank layout
     - gains at tt on the extracted bank
   * - int_bank_wiring
     - int_bank layout
     - extraction of the drawn bank
   * - int_bank_feedback_coupling
     - int_bank layout
     - gains at ff_hot on the extracted bank
   * - ctia_ota_dummy_gate
     - ctia_ota layout
     - lvs of the drawn ota
   * - extracted_device_names
     - noise bench, extraction
     - noise at tt on the extracted cells
   * - ngspice_control_vectors
     - ctia_loop
     - ctia_loop at tt
   * - gain_ota_margin
     - gain_ota
     - open-loop check and gain_loop at tt
   * - gain_net_sample_charge
     - gain_net
     - scratch transient at tt
   * - gain_loop_alterparam
     - gain_loop
     - gain_loop at tt
   * - gain_loop_dc_path
     - gain_loop
     - gain_loop at tt and ss_hot
   * - drv_ota_gain
     - drv_ota
     - driver_loop at tt
   * - driver_loop_leakage
     - driver_loop
     - driver_loop at tt
   * - control_parameters
     - driver_loop
     - driver_loop at tt
   * - noise_single_state
     - noise
     - review of the first cut; noise at every corner
   * - ctia_read_noise
     - ctia_ota
     - noise at every corner, scratch noise runs
   * - ctia_cascode_margin
     - ctia_ota
     - review of the first cut; scratch operating point at ss_hot
   * - ctia_filter_startup
     - ctia_ota
     - review of the first cut; scratch start-up transients
   * - gain_held_lag
     - gain_ota
     - gains at tt and ss_hot
   * - gains_slope_start
     - gains
     - gains at tt
   * - drv_ota_reset_margin
     - drv_ota
     - driver_loop at ss_cold_rclow and ff_hot
   * - drv_ota_bias_filter
     - drv_ota
     - driver_loop at ss_cold_rclow
   * - drv_ota_mirror_noise
     - drv_ota
     - noise at ss_hot and tt
   * - model_dark_ramp_tail
     - model bench
     - model at tt
   * - model_fit_residual
     - model bench
     - model at ff_hot
   * - model_sweep_slope
     - gain stage and ctia, through the model
     - model at tt, ss_hot, ff_hot and ff_hot_low
   * - ctia_release_carry
     - readout_ctrl
     - frame at every corner
   * - inl_4x_ramp
     - inl bench
     - inl at tt and ss_cold
   * - drv_ota_pair_headroom
     - drv_ota
     - settle and noise at ff_hot_low
   * - gain_overload_ghost
     - gain_ota, gain_net
     - frame at tt, scratch overload bench at tt, ss_cold, ss_hot and ff_hot_low
   * - overload_bias_kick
     - gain_ota, drv_ota
     - frame at tt, ss_hot and ff_hot_low, scratch frame benches at tt and ff_hot_low
   * - gain_stage_reset_noise
     - gain_ota, gain_net
     - noise at ff_hot_low
   * - ctia_sink_drain_load
     - ctia_ota
     - ctia_loop at tt, schematic
   * - ctia_sink_gm
     - ctia_ota
     - noise at ff_hot_low and ss_hot, schematic
   * - ctia_switched_share
     - ctia_ota
     - noise at ff_hot_low, ss_hot and ss_cold, schematic
   * - ctia_fold_wiring
     - ctia_ota layout
     - ctia_loop at tt on the extraction
   * - ctia_pair_length
     - ctia_ota
     - noise at ff_hot, schematic; scratch operating point at ff_hot_low
   * - ctia_cascode_length
     - ctia_ota
     - ctia_loop at ff_hot, schematic; scratch operating point at ff_hot_low
   * - ctia_regular_pair
     - ctia_ota
     - noise and ctia_loop at ff_hot, schematic; scratch operating point at ff_hot_low and ss_cold
   * - ctia_open_loop_gain
     - ctia_ota and its layout
     - gains, noise, ctia_loop and model on the extraction
   * - ctia_output_headroom
     - ctia_ota
     - inl at ss_hot and ff_hot_low, ctia_loop at ff_hot
   * - extracted_bench_time
     - layout/pex_netlist.tcl, every bench
     - ``signoff sim`` at tt on the extracted leaves
   * - settle_kick_check
     - driver settling bench
     - ``signoff run --only spec`` of signoff/core.toml, ss_cold
   * - noise_crossing_timestep
     - noise bench
     - ``make crossings``, tt_hot_low; open
   * - make_test_phony
     - Makefile
     - clean-clone ``.ci/run``
   * - make_test_flow_jobs
     - Makefile, flow/run.tcl
     - clean-clone ``.ci/run``, flow bench
