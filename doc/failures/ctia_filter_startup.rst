Tail filter settling after power-up, hot corners
================================================

At ss_hot the dark ramps of blank frames 1 to 3 were -30.6, -12.5 and +2.8 mV against +5.1 mV once settled, so the first valid frame still drifted and carry_pct (0.36 % at ss_hot) was mostly that drift. The filter on the tail gate of ctia_ota (0.6 Mohm of two long nfet channels, 13 pF) settles more slowly than its small-signal 8 us after power-up. Its channels have their gates at VDD and their sources near the tail gate, whose drive is low while VDD ramps and while the tail gate is still high, and they are slower still when hot.

A scratch start-up transient of the bias block and ctia_ota alone (VDD, VREF and IBIAS ramped over 10 us as in the frame bench) gave the tail gate's distance from its value at 90 us as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - two channels, 45 us
     - two channels, 67.5 us
     - one channel, 45 us
     - one channel, 67.5 us
   * - tt
     - 5.67 mV
     - 0.273 mV
     - 0.04 mV
     - under 0.001 mV
   * - ss_cold
     - 1.00 mV
     - 0.017 mV
     - under 0.01 mV
     - under 0.001 mV
   * - ss_hot
     - 29.34 mV
     - 3.276 mV
     - 0.94 mV
     - 0.016 mV
   * - ff_hot
     - 15.86 mV
     - 1.356 mV
     - 0.29 mV
     - 0.003 mV
   * - ff_hot_low
     - 12.64 mV
     - 0.945 mV
     - 0.20 mV
     - 0.001 mV

The filter is now one channel (0.3 Mohm, about 4 us and a 40 kHz corner). It costs about 3 e- of read noise (421.3 to 424.0 e- at ff_hot_low, the rest of ctia_ota 90.2 to 100.9 e-). With it, ``signoff sim signoff/readout.toml frame --corner CORNER`` at commit b5c2b6e gave carry_pct of -0.0040 % at tt, -0.0044 % at ss_cold, -0.0024 % at ss_hot, -0.0036 % at ff_hot and -0.0043 % at ff_hot_low, and the held blank frame equals the dark frame to 0.1 mV at every corner. The frame bench does not yet print the dark ramps of the blank frames themselves.
