Driver mirror noise
===================

With the two-state noise bench, the nmos mirror of drv_ota made 77 and 79 e- of the read noise at ss_hot, the largest pair of devices outside the CTIA (``signoff sim signoff/readout.toml noise --corner ss_hot -j 1``, devices summed from the bench's own spectra). Almost all of it lies above 100 kHz and is taken by the ADC's sample, so it is the mirror's thermal noise over the driver's closed-loop bandwidth. The mirror (12 um by 1.5 um) had a larger gm than the lvt pair.

A mirror of 6 um by 2 um brought the driver's share from 137.6 to 123.1 e- at ss_hot, but the noise bench at tt then stopped in its held-gain transient with "Timestep too small" on the source of xm6 at the release of RST_S, so the read noise could not be judged there. The cause was not found. A 4 um by 3 um mirror lowered the driver's share to 110 e- but stretched settle to 821 ns at ff_hot_low.

The mirror is now 8 um by 2 um, with a gm of 0.19 mS against the pair's 0.24 mS at tt. The noise bench runs at every locked corner, and the driver's share is 108.2 e- at tt and 126.7 e- at ss_hot (137.6 e- before). The mirror is denser than the second stage, and the output in driver_loop sits 0.5 to 1.6 mV below VREF over the locked corners.
