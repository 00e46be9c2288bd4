CTIA: open-loop gain after the load was removed
===============================================

Without its fixed load, the CTIA met its noise and stability targets, but its open-loop gain fell to 1367, 1677, 1793, 1389 and 114 at 0.65, 0.81, 0.98, 1.14 and 1.31 V of output (model bench fit at ff_hot_low). At code 0 the feedback factor is about 0.12, so ``signoff sim signoff/readout.toml gains --corner ff_hot --samples 0`` read a slope error of -0.901 % there, against the 1 % limit with mismatch still to come.

The output resistance was lost at the fold nodes. At 0.98 V and ff_hot_low the lvt pair at 200/0.5 um gave 40.7 uS of the roughly 51 uS on each fold node, and the NMOS cascodes at 16/0.5 um had a gm/gds of only 115, so the NMOS side was about 2.3 Mohm against about 17 Mohm on the PMOS side. Above about 1.2 V the PMOS cascode leaves saturation at ff_hot_low, and no sizing in this block changes that.

The pair went to 200/0.6 um and the NMOS cascodes to 16/1 um. The scratch deck of ctia_pair_length then gave 2149, 2632, 2753 and 1888 at 0.65, 0.81, 0.98 and 1.14 V, against 1394, 1693, 1809 and 1415 before, about 1.5 times as much. Longer devices cost noise on IN (ctia_pair_length), phase at the fold pole (ctia_cascode_length) or tail headroom (ctia_regular_pair). The table gives the figures from the extraction after ``make layout``, before on commit 4fd8668 and after on commit 7a25419.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - gains slope_err_pct at ff_hot, nominal
     - 0.901 %
     - 0.645 %
   * - noise read_noise_e at ff_hot
     - 339.0 e-
     - 345.1 e-
   * - noise read_noise_e at ff_hot_low
     - 333.3 e-
     - 338.5 e-
   * - gains slope_err_pct at ff_hot, 10 mismatch samples
     - not run in this change
     - 0.725 %
   * - model sweep_slope_err_pct at ff_hot
     - 1.0125 %
     - 0.747 %
   * - ctia_loop pm_deg at ff_hot
     - 65.2 deg
     - 62.8 deg

On the extraction the model bench fits an open-loop gain of 2116, 2621, 2732, 1840 and 116 at 0.65, 0.81, 0.98, 1.14 and 1.31 V at ff_hot_low, and 2396, 2918, 3007, 1074 and 47 at 0.71, 0.92, 1.14, 1.35 and 1.57 V at ff_hot. That is 1.3 to 1.6 times the earlier fit up to 1.14 V, short of the factor of two that was sought. The phase margin at ff_hot fell 2.6 deg from the schematic (65.4 deg) to the extraction, so it is 0.2 deg below the 63 deg that the redesign kept. The read noise at ff_hot rose by 6.1 e-, from the longer pair's gate capacitance on IN.

The NMOS cascodes then went to 16/0.75 um. On the extraction of that layout (commit following a87e255) ctia_loop read 64.24 deg at ff_hot, 67.66 deg at tt and 69.52 deg at ss_hot, gains 0.643 % at ff_hot on the nominal sample, the model sweep 0.743 % and the noise bench 346.5 e- at ff_hot, so the shorter cascodes give back the margin at the same slope error.
