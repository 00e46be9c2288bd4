CTIA: switched units' share lost to degeneration
================================================

With 1 kohm under sinks of 91/2 um, the sinks' bias taken from the filtered tail gate and a larger bias diode, the noise bench read 343.3 e- at ff_hot_low, but read_noise_bare_e was only 10.7 % above it (10.7 % at ss_hot, 9.9 % at ss_cold). The switched units must lower the read noise by at least 12 % at ff_hot_low.

The unused units narrow the CTIA's bandwidth, so they remove only the CTIA's wideband noise. The degeneration took out mostly that part, while the noise that the load does not touch stayed: the pad's ESD diode (85 e-, low band), the leakage of the bank's open select switches (54 e-), flicker, and the gain stage, whose share rises with the load (147 e- loaded against 124 e- bare).

The degeneration went down to 600 ohm and the sinks up to 182/4 um, which cuts their flicker without more drop. The schematic then read 352.8 e- with 12.3 % at ff_hot_low and 342.2 e- with 12.4 % at ss_hot. Figures are from ``signoff sim signoff/readout.toml noise --corner CORNER`` on the working tree on commit 88bcec9, schematic of ctia_ota.
