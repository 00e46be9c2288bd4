Noise bench: one state for both sampling events
===============================================

The first noise bench took the integrate-state spectrum at OUT for both the clamp (RST_S release) and the sample (SMP opening), and weighted it by the 20 us window. At the clamp the gain stage and the driver are in reset, so Cs freezes the CTIA output noise over the CTIA's whole bandwidth, together with the reset noise of the gain stage and the driver. In the integrate state the 4x gain loop has already filtered the CTIA's wideband noise, so the bench read low. It gave 339.4 e- at tt (``signoff sim signoff/readout.toml noise --corner tt`` at commit c3b1415).

The bench now runs .noise in each event's own state. The sample is v(OUT) in the integrate state. The clamp is a probe of the charge that the clamp freezes, written from charge conservation on the island of gain_sum and the sampling plates and on the driver's summing node, and formed by stacked VCVS observers that load nothing. The parasitic capacitance of both summing nodes enters the probe and is measured by .ac in the same deck. Below 100 kHz the two events are correlated and the sample's spectrum takes the window weight 4 sin^2(pi f T); above it the two variances add. The output is referred to the input through the held gain of a lit and a dark transient window, timed as the sequencer times it. Per-device spectra give the breakdown by block. The probe's low band matched the sample's within 1 % at tt, for every CTIA device, as the derivation expects.

The same design then read as follows (commit 96ed231, ``signoff sim signoff/readout.toml noise --corner CORNER --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - read_noise_e
     - read_noise_bare_e
   * - tt
     - 416.2
     - 454.6
   * - ss_cold
     - 365.7
     - 395.6
   * - ss_hot
     - 468.4
     - 505.6
   * - ff_hot
     - 461.5
     - 506.4
   * - ff_hot_low
     - 485.7
     - 523.0

At ff_hot_low the blocks gave, in electrons: CTIA sinks 311.2, gain stage 237.3, CTIA input pair 183.7, driver 140.9, rest of ctia_ota 100.0, bias 93.7, pad 85.6, int_bank 53.9.
