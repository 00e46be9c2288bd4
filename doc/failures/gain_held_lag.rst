Held stage gain lost to tracking lag
====================================

With the gains bench holding the output after a 20 us window (SMP opened through the logic pins and the break-before-make of gain_net, dark frame subtracted), the held gain at 4x was 3.9732 (-0.669 %) at tt and 3.9672 (-0.819 %) at ss_hot, against -0.188 % and -0.226 % at 1x. The runs were ``signoff sim signoff/readout.toml gains --corner tt --samples 0`` and the same at ss_hot, at commit c3b1415 with the new bench.

While it tracks a ramp, the gain stage lags by the ramp rate times 1 / (2 pi beta GBW), and SMP freezes that lag into the held sample. At 4x beta is about 0.2, and gain_ota (15 uA tail, 4 pF Miller capacitor) crossed over near 2.5 MHz in that state, so the lag was about 0.5 % of a 20 us ramp.

gain_ota now has a 30 uA tail on a 40 um pair, a 3 pF Miller capacitor with about 2 kohm in series, and a 100 uA second stage at the load's current density, so the 4x tracking loop crosses over at 5.0 MHz at tt. The second stage holds the reset state, with beta = 1 into 5.3 pF, at 79.5 deg at tt and 71.8 deg at ff_hot. The held 4x gain is now -0.334 % at tt and -0.402 % at ss_hot with the same commands, and -0.362 to -0.440 % over the 10 mismatch samples at ss_hot (``--corner ss_hot`` with its default samples). The OTA draws 135 uA instead of 60 uA.
