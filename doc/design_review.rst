Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the specification alone (D1 to D11). The first cut was reviewed again from its netlists, decks and run folders, with short scratch simulations and one run of every bench at four crossings of the specification's ranges (R1 to R9). M1 was found by the real-number model's sweep over the gain settings, and its fix moved one edge of the plan's frame table. That change was reviewed in the same way, by reading and hand calculation against the specification and the plan alone (M2 to M4). The signed-off channel was reviewed once more from its netlists, decks, layout scripts and records, with scratch runs of the noise, ctia_loop and frame benches on copies (R10 to R12). Each finding below was fixed in the plan and, where it applies, in the circuits, the benches and the sequencer. The last column names the row, figure or test that covers it now, and says so where the cover is still to come.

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
     - logic_tests: tests/logic/readout_ctrl_tb.sv writes codes at cycle 8, on the latching edge and at cycle 15, and toggles them every cycle across the latch. Every frame's code and gain must be a word that was written, whole. tests/logic/channel_tb.sv changes the pins at every cycle position, on the latching edges and within 0.6 ns of them, with the real-number model behind the sequencer, and checks every held output against the setting that its window was loaded with. The planted slips logic_mixed_setting and logic_unfiltered_select are caught.
   * - D8
     - VALID falling on the edge that asserts RST_S costs 7.5 mV for 0.1 ns of skew.
     - serious
     - VALID high for cycles 4 to 13, falling 100 ns before RST_S.
     - logic_tests checks VALID in cycles 4 to 13 of every frame, and channel_tb reads the model's output at VALID's falling edge as the ADC does. The frame post checks VALID 4 and 14 cycles after SMP opens and samples the output at VALID's falling edge.
   * - D9
     - The first frame after power-up is marked valid while VREF settles through 50 ohm and 100 nF.
     - serious
     - VALID low for the first three frames after RST_N is released.
     - logic_tests checks VALID low in the first three frames after each release, also after resets at 15 cycle positions in channel_tb. The frame bench ramps VDD, VREF and VREFS together, and its post fails if VALID rises before the third blank frame ends.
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
   * - R1
     - The noise bench took the integrate-state spectrum for both the clamp and the sample. At the clamp the gain stage is in reset, so Cs freezes the CTIA output noise over the CTIA's whole bandwidth (230 to 239 uV above 100 kHz at the CTIA output, against 123 to 129 uV filtered by the 4x loop). The two-state bench read 416.2 e- at tt and 485.7 e- at ff_hot_low on the first cut, against the 339.4 e- that the old bench printed at tt.
     - fatal
     - The noise bench runs .noise in each event's own state: the sample in the integrate state, the clamp on a probe of the charge frozen at the release of RST_S (CTIA output across Cs, the gain stage's and the driver's reset charge). The low band takes the 20 us window weight on the sample spectrum and the two events' variances add above it. The output is referred to the input with the held gain of a lit and a dark window. The channel was then made quieter (R4).
     - read_noise at every corner, ff_hot_low included; measure::two_state_variance and measure::noise_blocks, tested in tests/measure.test; the noise post, tested in tests/posts.test.
   * - R2
     - stage_gain_match read the tracking slope with SMP held high. The lag of the tracking gain stage is frozen when SMP opens, so the held 4x gain was -0.67 % at tt and -0.82 % at ss_hot against -0.14 % tracking.
     - serious
     - The gains bench holds the output 20 us after the clamp, opens SMP through the logic pins and gain_net's own break-before-make, and subtracts a dark frame at the same gain. gain_ota got a 45 uA pair and a 4.5 pF Miller capacitor.
     - stage_gain_match, 10 samples at each corner.
   * - R3
     - xcascode_n2 of ctia_ota sat 27 mV from triode at ss_hot with the output at its 0.45 V start, so the CTIA gain fell over the 0.45 to 0.65 V that 4x uses (-1.41 % end to end at ss_hot). The code slopes hid it by ramping over 0.54 to 0.76 V without subtracting the dark leakage at IN.
     - serious
     - The ncas diode splits the 0.45 V start between the sinks and the cascodes. Code slopes are dark-subtracted and read at the bottom of the swing. The frame bench has a lit frame at N = 1 and 4x.
     - slope_match; function_tt and function_corners; the noise bench prints sink_margin_mv and cascode_margin_mv and voids a run where either is under 50 mV.
   * - R4
     - The CTIA sinks had the input pair's gm and made 42 to 48 % of the read-noise variance. The driver's NMOS mirror and the gain OTA's pair made 13 to 17 % each.
     - serious
     - 12 pF of MIM at the CTIA output, longer sinks at lower gm, a quieter gain OTA with a filtered bias, and a narrower driver mirror with a filtered output-source bias. The sinks' gm is still 0.49 mS against the pair's 0.57 mS at ss_hot, not a third of it, because the sinks and cascodes must fit under the 0.45 V start.
     - read_noise; the breakdown by block printed by the noise bench.
   * - R5
     - Outside the four locked corners the worst read noise was at ff, 1.71 V, 85 C with passives high (392.9 e-).
     - serious
     - Fifth locked corner ff_hot_low; the crossings are run again after the redesign.
     - Every row at ff_hot_low; ``make crossings``, recorded in doc/crossings.rst.
   * - R6
     - At ss_hot the first valid frame was still drifting: blank-frame dark ramps of -30.6, -12.5 and +2.8 mV against +5.1 mV settled. The slow node was the CTIA tail-gate filter.
     - minor
     - The tail filter is one 0.3 Mohm channel instead of two.
     - frame prints drift_mv, the last blank frame against the first valid dark frame.
   * - R7
     - The driver's reset-state phase margin was 62.0 deg at ss, 1.71 V, -40 C with passives low.
     - minor
     - drv_ota has a 150 uA output stage with a filtered output-source bias.
     - driver_stable; driver_loop at ss_cold_rclow in ``make crossings``.
   * - R8
     - The ADC was a fixed 5 pF, so no bench applied the kick of a sampling capacitor connected at the start of VALID.
     - minor
     - The ADC is a kit transmission gate driven from VALID and 5 pF precharged between samples to the end of the range away from the next held output, in the frame and settle benches.
     - settle (both kicks must move OUT and settle back); frame.
   * - R9
     - The detector has no shunt resistance or dark current, the pad junction has no shot noise and VREF is noiseless.
     - minor
     - The datasheet states the detector assumptions and the VREF noise density that the read noise allows.
     - The noise bench prints the read noise that 1 nV/rtHz of white noise at VREF and at VREFS would add, from their transfer in both sampling states (vref_e_per_nv, vrefs_e_per_nv, tested in tests/posts.test). doc/datasheet.rst states the detector assumptions, hand estimates for a shunt and a dark current, and the density that each reference pin may carry at every corner.
   * - M1
     - The model sweep over the 48 gain settings read -1.40 % of held slope at code 0 and 4x at ff_hot_low (-1.05 % at tt) against the project's 1 % row. At code 0 the CTIA's loop lag (331 ns, the least feedback factor against the 12 pF load) had not built up when the clamp came 0.5 us after the CTIA's release, and the 4x stage's lag frozen at SMP (67 ns) and its finite gain each took a few tenths of a percent more.
     - serious
     - RST_I is released at cycle 18, 0.7 us before the clamp, which changes the plan's frame table. It may not come earlier, because RST_S at cycle 15 kicks the CTIA in reset through Cs and a release at cycle 16 carried up to 0.62 % of full scale into the next frame. The 2x and 4x Cs groups of gain_net carry trims of +0.2 % and +0.45 % against their loops' held lag and finite gain.
     - model_sweep_slope, model_agreement and model_sweep_inl (model bench, five corners); frame.carry_pct; stage_gain_match on both sides of nominal; logic_tests with the frame table at cycle 18. doc/failures/model_sweep_slope.rst and doc/failures/ctia_release_carry.rst record the attempts.
   * - M2
     - The plan's headroom table leaves the CTIA output at most 1.27 V at 1.71 V (two PMOS at the top need 0.44 V). With 0.7 us of integration before the clamp, 1x full scale needs 0.8 V x 20.7 / 20 = 0.828 V of CTIA swing, so the peak reaches about 1.278 V at ss_cold, 8 mV over, and more with the CTIA's offset.
     - serious
     - No change. The ceiling of the transistor CTIA is higher than the plan's estimate: the model bench's fit in the ``make sweep`` run of commit df0d341 gives a swing up to 1.409 V at ss_cold and 1.405 V at ss_hot, with an open-loop gain of 2355 at 1.309 V at ss_cold (545 at 1.305 V at ss_hot). inl, which takes 0.8 V of driver swing at 1x from the clamp, reads 0.039 %FS at worst (ss_hot) against 0.2 %FS in the ``make test`` run of commit 07bfa48.
     - inl at every corner, ss_cold and ff_hot_low included; model_agreement at 10 nA; the fitted swing and open-loop gain printed by the model bench at each corner.
   * - M3
     - Charge that saturates the CTIA before the clamp is lost to the window, so a large overload reads low and, above about 29 times full scale at 1x (ss_cold, hand estimate), dark. The longer pre-clamp time lowers that threshold from about 41 times.
     - minor
     - Stated in the datasheet. No row of the specification covers overload, and it was not simulated.
     - doc/datasheet.rst, Not characterised.
   * - M4
     - The clamp removes the CTIA reset kT/C only as far as the CTIA has settled from its release, so about exp(-0.7 us / tau) of it stays in the window, 72 e- at ff_hot_low by the plan's 600 e-. No .noise state sees it.
     - minor
     - The datasheet reports the part left in the window beside the reset kT/C at each corner, with tau the CTIA's lag at code 0 fitted by the model bench. It was 32 to 91 e- while the CTIA carried its fixed load. Without it (R10) tau is 84 to 113 ns and the part left is 0.2 to 1.8 e- (``signoff run --only spec`` of commit 4c81f1d). The specification excludes the reset kT/C from the row.
     - doc/datasheet.rst, Noise, from reset_noise_e of the noise bench and ctia_lag_0 of the model bench in the same run.
   * - R10
     - The read-noise row was met by a fixed 12 pF of MIM on the CTIA output, not by the switched units. With the load removed in a scratch copy the read noise was 424.2 e- at ff_hot_low and 411.0 e- at ss_hot, and ctia_loop read 54.1 deg at tt. With the load, switching the unused units onto the output lowered the read noise by only 3.8 %. The load also set the CTIA's 331 ns lag at code 0 and limited its upward slew.
     - serious
     - ctia_ota carries no fixed load, and the 4 pF code keeps its margin without one. The output mirror is the PMOS pair on top, the sinks are 182/4 um over 600 ohm of kit poly, the pair is 200/0.6 um lvt and the NMOS cascodes 16/0.75 um. The gain stage got a 9 pF Miller capacitor and a 90 uA pair, and the driver a degenerated lvt mirror and an 80 uA tail. RST_I is still released at cycle 18. The CTIA's lag at code 0 is now 84 to 113 ns, so the release leaves about 0.2 % of it unbuilt at the clamp. The Cs trims stay, because they correct the 4x and 2x loops' own held lag (51 to 90 ns at 4x) and finite gain, not the CTIA's lag. ctia_ota was redrawn (29,613 um^2, was 72,586). The redesign aimed at 63 deg of CTIA phase margin and reached 62.14 deg at ff_hot after the attempts recorded in doc/failures/ (ctia_cascode_length, ctia_regular_pair, ctia_open_loop_gain, ctia_output_headroom). The 60 deg row is met.
     - read_noise (at most 347.4 e-, ff_hot) and ctia_stable (at least 62.14 deg, ff_hot) at every corner in the ``signoff run --only spec`` of commit 4c81f1d; switched_units_share, a project row of at least 12 %, which reads 15.9 to 18.0 %; ``make crossings`` (doc/crossings.rst); the datasheet's table of read noise with the units disconnected.
   * - R11
     - A window at ten times the highest gain's full scale (25 nA at N = 1, 4x) moved the next dark frame by +3.75 mV at tt (0.47 % of full scale). The gain OTA's output sat at its rail through the window, and the gate charge of its output sink kicked the filtered bias node that its tail shared. 100 nA at 4x stopped ngspice.
     - serious
     - The gain OTA's tail takes the bias diode itself, its sink filter is 8 pF with a shorter resistor, and gain_net keeps the sampling capacitors on VREFS for about 0.5 us after RST_S rises, so the stage recovers before the CTIA sees it. The driver's tail takes its pmos diode. doc/failures/gain_overload_ghost.rst and doc/failures/overload_bias_kick.rst record the steps. The 100 nA window still stops ngspice, at the bench pad's ESD diode, and is listed in signoff/pending as overload_100na.
     - overload_carry, a project row of at most 0.1 % at every corner (0.0765 % at worst, ff_hot_low, in the ``signoff run --only spec`` of commit 4c81f1d).
   * - R12
     - The Cs trims raise the held 2x and 4x gains against the tracking loop's lag frozen at SMP, which is there only for a steady current. A light pulse that ends before SMP leaves no lag and reads up to 0.45 % high at 4x.
     - minor
     - Stated in the datasheet. The trims stay (R10).
     - doc/datasheet.rst, Linearity and the gain settings.
