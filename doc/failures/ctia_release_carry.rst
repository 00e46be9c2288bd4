Frame carry from an early CTIA release
======================================

With RST_I released at cycle 16 (commit 03bfa96), a dark frame that followed a full-scale frame read low by 0.310 % of full scale at tt, 0.092 % at ss_cold, 0.390 % at ss_hot, 0.617 % at ff_hot and 0.491 % at ff_hot_low. The figure is carry_pct of ``signoff sim signoff/readout.toml frame --corner CORNER -j 1``. With the release at cycle 20 it had been 0.058 % at tt (the run of the results table in README.md).

RST_S is asserted at cycle 15. After a full-scale frame the gain stage's output then jumps by about 0.8 V, and the jump kicks the CTIA in reset through the sampling capacitors by up to 20 mV (ff_hot). The kick rings down in about 0.3 us. Released at cycle 16, 0.1 us after RST_S, the CTIA took the unsettled IN level into the window. The loop then moved C_in times the difference onto the feedback capacitor (75 mV at the CTIA output at tt by the clamp, against the dark frame before it), and the part left after the clamp at cycle 25 stayed in the held output.

By cycle 18 the kick has settled to within 12 uV at every corner (frame bench waveforms of the cycle 20 design, CTIA output 0.3 us after RST_S), so RST_I is now released at cycle 18 (commit ac0e96b). carry_pct reads 0.058 % at tt and 0.069 % at ff_hot with the same command. The CTIA still integrates 0.7 us before the clamp, which keeps most of the gain in model_sweep_slope (doc/failures/model_sweep_slope.rst).
