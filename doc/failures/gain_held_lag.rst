Held stage gain lost to tracking lag
====================================

With the gains bench holding the output after a 20 us window (SMP opened through the logic pins and the break-before-make of gain_net, dark frame subtracted), the held gain at 4x was 3.9732 (-0.669 %) at tt and 3.9672 (-0.819 %) at ss_hot, against -0.188 % and -0.226 % at 1x. The runs were ``signoff sim signoff/readout.toml gains --corner tt --samples 0`` and the same at ss_hot, at commit c3b1415 with the new bench.

While it tracks a ramp, the gain stage lags by the ramp rate times 1 / (2 pi beta GBW), and SMP freezes that lag into the held sample. At 4x beta is about 0.2, and with the first gain_ota (15 uA tail, 4 pF Miller capacitor) the tracking loop crossed over at 1.5 MHz at tt (gain_loop, state track_4x), so the lag was about 0.5 % of a 20 us ramp.

A first fix (30 uA tail on a 40 um pair, 3 pF Miller capacitor with about 2 kohm in series, 100 uA second stage at the load's current density) gave -0.334 % at tt and -0.402 % at ss_hot with the same commands. The noise bench then showed that the gain stage's reset noise, frozen at the clamp, goes as kT over the Miller capacitor. gain_ota now has a 45 uA tail on a 60 um pair over 4.5 pF, which keeps the same bandwidth with half again the capacitor, and the same 100 uA second stage. The 4x tracking loop crosses over at 4.7 MHz at tt, and the reset state at 4x (beta = 1 into 5.3 pF) has 86.7 deg at tt and 76.2 deg at ff_hot. The held 4x gain is -0.335 % at tt (``--samples 0``), and over the 10 mismatch samples stage_gain_match reads 0.299 to 0.374 % at tt and 0.364 to 0.439 % at ss_hot (``signoff sim signoff/readout.toml gains --corner CORNER -j 1``). The OTA draws 150 uA instead of 60 uA.
