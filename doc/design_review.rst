Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the specification alone. Each finding below was fixed in the plan and, where it applies, in the circuits and the sequencer. The last column names the row, figure or test that covers it now, and says so where the cover is still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A standard pfet_01v8 input pair at VREF = 0.45 V loses its tail at ss_cold (common source near 1.65 V against a 1.71 V supply), in ctia_ota and drv_ota. The gain_ota NMOS pair at VREFS keeps about 0.06 V of drain margin above a standard PMOS mirror.
     - fatal
     - pfet_01v8_lvt input pairs in ctia_ota and drv_ota, lvt or wide PMOS mirror load in gain_ota.
     - offset, inl and frame rows at ss_cold in every ``signoff run``; the loop and noise benches print every OTA output level and void the run out of range.
   * - D2
     - NMOS switches at the 1.1 V gain-stage nodes barely conduct at ss_cold and leave 3.7 % of the last frame on Cfb after reset.
     - serious
     - pfet_01v8_lvt switches (L 0.35 um) or lvt transmission gates at every VREFS node, VREFS raised to 1.25 V.
     - frame.carry_pct, printed at every corner (a dark frame after a full-scale one). It has no row of its own.
   * - D3
     - The CTIA load floats while SMP is open and, at 4x, above the gain loop's bandwidth, leaving 24 to 36 deg of phase margin at beta = 1.
     - serious
     - Every Cs group tied to VREFS while SMP is open (break-before-make), ctia_ota compensated for the load as built.
     - ctia_stable: ctia_loop visits every code at every stage gain integrating, and reset with SMP open and closed, with the real gain stage.
   * - D4
     - Noise and loop benches have no operating point in the integrate state, so the OTAs rail and read_noise_e can read low.
     - serious
     - 1 Tohm noisy=0 paths across each capacitive feedback in the small-signal benches only, every OTA output level printed, the run voided out of range.
     - read_noise and the three stability rows; the level check is measure::check_levels, tested in tests/measure.test.
   * - D5
     - At ff_hot the low MIM unit makes the inl swing 0.914 V and the gain stage falls to 0.19 V from VREFS = 1.10 V; at the ss corners the top of the 0.8 V swing is never reached.
     - serious
     - VREFS = 1.25 V; inl fits the first 0.8 V of driver swing and its ramp runs to 23 us.
     - inl at every corner; measure::inl_pct fails a swing short of the span.
   * - D6
     - Against the nominal 0.25 pF, a MIM corner alone spends 14.3 of the 15 % of function_corners, and code slopes sit 12 to 14 % off nominal whatever the matching.
     - serious
     - function_corners and the code rows are measured against a lone kit unit in the same deck; function_tt keeps the nominal 0.25 pF.
     - function_tt, function_corners (frame), slope_match and stage_gain_match (gains).
   * - D7
     - Unsynchronised CSEL and GSEL latched at cycles 1 and 15 can give a setting never requested, or 0000 and 1111 on the latching edge.
     - serious
     - Two-flop synchroniser, one shadow register loaded at cycle 1 with a word equal on two successive cycles; CS from it at cycle 1, GB and GC at cycle 15.
     - logic_tests: tests/logic/readout_ctrl_tb.sv writes codes at cycle 8, on the latching edge and at cycle 15, and toggles them every cycle across the latch. Every frame's code and gain must be a word that was written, whole.
   * - D8
     - VALID falling on the edge that asserts RST_S costs 7.5 mV for 0.1 ns of skew.
     - serious
     - VALID high for cycles 4 to 13, falling 100 ns before RST_S.
     - logic_tests checks VALID in cycles 4 to 13 of every frame. The frame post checks VALID 4 and 14 cycles after SMP opens and samples the output at VALID's falling edge.
   * - D9
     - The first frame after power-up is marked valid while VREF settles through 50 ohm and 100 nF.
     - serious
     - VALID low for the first three frames after RST_N is released.
     - logic_tests checks VALID low in the first three frames after each release, also after a reset in mid-frame. The frame bench ramps VDD, VREF and VREFS together, and its post fails if VALID rises before the third blank frame ends.
   * - D10
     - The driver slew budget left out Cc and the feedback network.
     - minor
     - Budget corrected to about 175 ns against 250 ns.
     - settle, both edges.
   * - D11
     - The INL budget gave the CTIA 0.1 % and the gain stage nothing for the low-MIM swing.
     - minor
     - CTIA 0.03 %, gain stage 0.1 %, driver 0.05 %.
     - inl.
