Held slope at 4x over 1 % in the model sweep
============================================

The fitted model's sweep read its largest slope error at code 0 and 4x at every corner, against G T / (N C) with C the lone kit unit of the same run: -1.048 % at tt, -0.812 % at ss_cold, -1.256 % at ss_hot, -1.387 % at ff_hot and -1.403 % at ff_hot_low. The runs were ``signoff sim signoff/readout.toml model --corner CORNER --samples 0`` at commit 5bc6f72, in ``make sweep``. The model agrees with the transistors at 1x within 0.1 % at every corner, and meets its held outputs of the 4x fit frame within 0.12 mV. The transistor frame bench showed the same sign and size (function_corners, -1.357 % at ff_hot_low against its 2 % limit).

Cause
-----

The held slope at 4x carries every error of the chain at once. At ff_hot_low the fitted parts were:

.. list-table::
   :header-rows: 1

   * - Part
     - Slope error at code 0 and 4x
   * - ctia lag at code 0 (331 ns) not yet built up when RST_S was released 0.5 us after RST_I
     - about -0.37 %
   * - ctia finite gain, (1 + C_in / C) / A with A of 2000 to 3400 and C_in of about 1.3 pF
     - about -0.2 %
   * - code 0 capacitance against the kit unit (+0.23 %)
     - about -0.23 %
   * - 4x held gain while tracking (3.9932)
     - -0.17 %
   * - 4x tracking lag frozen when SMP opens (66.6 ns of the 20 us window)
     - -0.33 %
   * - driver gain (0.99957)
     - -0.04 %

At tt the same parts were -0.20 % (capacitance), about -0.15 % (ctia gain), -0.14 % (4x gain), -0.26 % (52 ns of 4x lag) and -0.03 % (driver). Each part alone meets its own row (slope_match and stage_gain_match, 1 % each), but the held product does not. The 2x stage loses about 0.26 % in the same way (gain 1.9979, 31 ns of lag at ff_hot_low), so code 0 at 2x also read -1.127 % at ff_hot.

Fix
---

Two changes were made, in this order, and the model bench was run at every corner after each. The figure is the row's, the largest error of the 48 settings.

1. readout_ctrl released RST_I at cycle 16 instead of 20, so the CTIA integrated for 0.9 us before the clamp and its lag had built up (commit 663b3c5). The testbenches, the planted sequencer patches, the benches that drive the frame by PWL and the model bench follow the release cycle.
2. gain_net has a 4 fF kit MIM (1.25 um square) beside group b and a 14 fF one (2.5 um square) beside group c, which raise the held gain by 0.2 % at 2x and 0.45 % at 4x against the lag and finite gain of the tracking loop (commit 03bfa96). The 1x gain is unchanged. The kit's smallest MIM is 1 um wide.

The frame bench of commit 03bfa96 then showed that the release at cycle 16 had made the frame carry: the dark frame after the full-scale one read -0.310 % of full scale at tt, -0.092 % at ss_cold, -0.390 % at ss_hot, -0.617 % at ff_hot and -0.491 % at ff_hot_low (carry_pct, ``signoff sim signoff/readout.toml frame --corner CORNER -j 1``), against 0.058 % at tt in the run of the results table in README.md. RST_S at cycle 15 kicks the CTIA in reset through the sampling capacitors by up to 20 mV after a full-scale frame, and at cycle 16 that kick had not settled. The IN node then carried C_in times the kick into the window, and what the CTIA's slow loop had not pushed onto the feedback capacitor by the clamp stayed in the held output. The kick settles to 12 uV by cycle 18 at every corner, so RST_I is now released at cycle 18, 0.7 us before the clamp (commit ac0e96b). carry_pct is back to 0.058 % at tt and 0.069 % at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (5bc6f72)
     - Cycle 16 (663b3c5)
     - Cycle 16 and trim (03bfa96)
     - Cycle 18 and trim (ac0e96b)
     - Code 0 at 1x, 2x, 4x (ac0e96b)
   * - tt
     - 1.048 %
     - 0.872 %
     - 0.529 %
     - 0.587 %
     - -0.587, -0.526, -0.486 %
   * - ss_cold
     - 0.812 %
     - 0.700 %
     - 0.411 %
     - 0.444 %
     - -0.444, -0.334, -0.258 %
   * - ss_hot
     - 1.256 %
     - 1.026 %
     - 0.572 %
     - 0.657 %
     - -0.657, -0.612, -0.633 %
   * - ff_hot
     - 1.387 %
     - 1.152 %
     - 0.740 %
     - 0.824 %
     - -0.824, -0.802, -0.822 %
   * - ff_hot_low
     - 1.403 %
     - 1.154 %
     - 0.691 %
     - 0.787 %
     - -0.787, -0.746, -0.769 %

With the release at cycle 16 alone the row was still missed at ss_hot, ff_hot and ff_hot_low, always at code 0 and 4x. With the trim it is met at every corner, and the worst setting is code 0 at 1x. What remains at code 0 is the CTIA's finite gain, the code 0 capacitance against the kit unit and about 12 % of the CTIA's lag (e^(-0.7 / 0.331) at ff_hot_low), which every stage gain shares.

stage_gain_match read 0.453 % (ss_hot, sample 7) in the run of the results table in README.md, before either change. At commit ac0e96b, ``signoff sim signoff/readout.toml gains --corner CORNER -j 1`` (10 mismatch samples) reads at most 0.165 % (ss_cold, sample 2) over tt, ss_cold, ss_hot and ff_hot. The held 4x gain lies between +0.081 and +0.127 % of nominal at tt and between +0.012 and +0.055 % at ff_hot, so the trim does not overshoot into an error of the other sign.
