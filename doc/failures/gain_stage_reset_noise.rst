Gain-stage noise frozen at the clamp
====================================

The noise bench read gain_stage_e = 165.0 e- at ff_hot_low on commit 88bcec9 (``signoff sim signoff/readout.toml noise --corner ff_hot_low``, with the CTIA's fixed load in place), of which 145 e- was frozen at the clamp and 78 e- at the sample. A per-device breakdown of the same run's spectra put the input pair at 102 e- and the mirror at 44 e- in the clamp, the output sink at 62 e-, the second-stage pfet and the nulling resistor at 30 and 40 e-, the reset switch at 30 e- and the three sampling switches at 37 e-.

In the clamp state the gain OTA is a follower whose noise is frozen on the sampling capacitors with a gain of Cs/Cf = 4. The pair's share goes as kT over the Miller capacitor whatever its gm, and the output stage's as kT over the load, raised by the sink's gm times the output's impedance at high frequency. The switches' share is kT/C of the sampling capacitors and does not fall with their size.

The Miller capacitor was raised from 4.5 to 9 pF and the pair's tail from 45 to 90 uA on a pair twice as wide, which keeps the tracking bandwidth and the held lag. The nulling resistor went from about 2 to 1.3 kohm. gain_stage_e fell to 134.4 e- at ff_hot_low with the load, and to 119.6 e- in a scratch copy with the CTIA's load units deleted from its schematic and extraction. Halving the resistor again and doubling the reset switch's width (scratch copy without the load) gave 123.0 e-, worse, so neither change was kept. With the mirror at the second stage's current density and the shorter sink filter of the overload fix, the committed design reads 135.8 e- at ff_hot_low and 128.2 e- at ss_hot with the same command on commit 3b7c740.

The 100 e- that the noise budget gave the gain stage is not reached. On the merged channel without the CTIA's fixed load it reads 121.6 e- at ff_hot_low (noise bench, commit 4fd8668), and the read noise is met with the other blocks' savings. What is left in the clamp is about 60 e- from the pair, 55 e- from the output sink, 45 e- from the second-stage pfet and the nulling resistor, and 40 e- from the switches' kT/C. A larger Miller capacitor needs more tail current than the 0.1 mW allowed to keep the held lag, and the switch and output-stage shares need a larger load or a lower noise gain in the reset state.
