Driver margin in reset
======================

With the first drv_ota, driver_loop gave 60.3 deg in reset at the crossing ss_cold_rclow (ss, 1.71 V, -40 C, passives low), from ``signoff sim crossings/crossings.toml driver_loop --corner ss_cold_rclow --samples 0``, and 62.6 deg at ff_hot among the locked corners. Both runs had the wider gain_ota ahead of the driver.

In reset the driver has beta = 1 and drives the 5 pF ADC and its own 1 pF input capacitor. The 100 uA output stage put the output pole too close to the 25 MHz crossover.

A larger Miller capacitor was tried first. At 2.6 pF it gave 73.7 deg at ss_cold_rclow, but settle with the ADC kicks rose from 203 to 261 ns at ss_hot, so it was dropped. The output stage now carries 150 uA (30 source units and a 90 um sink at the mirror's current density) with the Miller capacitor unchanged. The same commands give 66.4 deg at ss_cold_rclow, and the locked corners moved as below (``signoff sim signoff/readout.toml driver_loop --corner CORNER`` and the same for settle).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin before
     - Margin after
     - Settle before
     - Settle after
   * - tt
     - 68.8 deg
     - 74.6 deg
     - 178.9 ns
     - 157.8 ns
   * - ss_cold
     - 73.3 deg
     - 75.5 deg
     - 175.3 ns
     - 164.1 ns
   * - ss_hot
     - 71.0 deg
     - 77.8 deg
     - 203.0 ns
     - 192.5 ns
   * - ff_hot
     - 62.6 deg
     - 69.4 deg
     - 173.2 ns
     - 149.5 ns
   * - ff_hot_low
     - 75.5 deg
     - 81.2 deg
     - 208.3 ns
     - 201.2 ns

The figures after include the bias filter of drv_ota (drv_ota_bias_filter). Both columns use the settle bench with the ADC kicks.
