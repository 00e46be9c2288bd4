Overload kick on the bias filters
=================================

After the CTIA lost its fixed load and the driver and gain stage were reworked (commit 4fd8668), the frame bench still read overload_carry_pct above its limit of 0.1 %: 0.1073 % at tt, 0.1392 % at ss_hot and 0.2024 % at ff_hot_low, every shift positive and the second dark frame back within 0.001 %. The figures are from ``signoff sim signoff/readout.toml frame --corner tt,ss_hot,ff_hot_low -j 2 --samples 0`` on that commit.

The frame bench was rerun outside signoff with the gain and driver bias nodes, the summing nodes and the stage outputs saved, and the first dark frame after the overload was compared with the dark frame at code 0 and 4x before the lit one, point by point through the frame. At ff_hot_low the shift of 1.42 mV at the driver output splits into three parts.

.. list-table::
   :header-rows: 1

   * - Source
     - Share at ff_hot_low
     - Mechanism
   * - gain_ota sink gate (node bias)
     - 0.69 mV
     - xms leaves deep triode when the output jumps from 0 V to VREFS at RST rise, and its gate charge lifts the filtered node by 23 mV. 6.4 mV is left at the clamp, the stage's offset in reset is 0.09 mV off, and the output moves by five times that as the node settles in the first 2 us of the window.
   * - drv_ota bias filter (node bias)
     - 0.72 mV
     - xmo sits in triode at the upper rail through the overloaded hold. Its gate charge moves the filtered node by 10 mV after RST rises, and 2.2 mV is left at the clamp. The tail shared that node, so the tail current and the offset drifted after the clamp.
   * - ctia_ota tail filter
     - 0.21 mV
     - The CTIA output rails before the end of the overloaded window. In the next window its output drifts by 0.05 mV with a time constant of a few microseconds, which points to the 4 us tail gate filter. ctia_ota was not changed.

The gain stage's filter now has 8 pF instead of 2 pF and a resistor of 1.5 um instead of 6 um of channel, so the pole is about the same and the same charge leaves a third of the voltage at the clamp (2.1 mV at ff_hot_low). The driver's tail now takes the pmos diode directly, and only the output source stays on the filtered node. In the scratch copy of the frame bench at ff_hot_low this brought the shift to 0.52 mV (0.074 %), of which the CTIA still gives about 0.21 mV. Doubling the driver's filter capacitor as well, at half the resistor, gave 0.53 mV and was not kept.

Replacing the lit frame before the overload by a dark one in a scratch copy of the frame bench changed the first dark frame after it by less than 1 uV at tt (commit 4fd8668), so the bench measures the overload alone and its reference frame is settled. The scratch bench of the first round, which read -0.24 mV at tt, ran with the 20 um filter resistor, and was not run at tt after the resistor was shortened to 6 um. The difference from the 0.117 % of the frame bench is the design, not the bench.

With the change (commit 79f2b74) the frame bench reads the figures below, from ``signoff sim signoff/readout.toml frame --corner CORNER --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - overload_carry_pct
     - Second dark frame
     - carry_pct
     - power_mw
   * - tt
     - 0.0526 (+)
     - -0.0001 %
     - 0.0016
     - 1.0884
   * - ss_cold
     - 0.0348 (+)
     - -0.0001 %
     - -0.0001
     - 1.0279
   * - ss_hot
     - 0.0658 (+)
     - +0.0003 %
     - 0.0019
     - 1.0387
   * - ff_hot
     - 0.0492 (+)
     - +0.0002 %
     - 0.0028
     - 1.1468
   * - ff_hot_low
     - 0.0743 (+)
     - +0.0003 %
     - 0.0026
     - 1.0304

The noise bench at ff_hot_low reads 334.2 e- of read noise, 121.3 e- for the gain stage and 75.5 e- for the driver, against 333.3, 121.6 and 71.8 e- for the cells of commit 4fd8668 in the same deck. The tail, now unfiltered, is the likely source of the driver's 3.7 e-, but no per-device breakdown was run. gain_loop reads at least 75.1 deg and driver_loop at least 69.69 deg over the five corners (both worst at ff_hot), and settle at most 210.34 ns (ff_hot_low).
