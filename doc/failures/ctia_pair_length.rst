CTIA: longer input pair
=======================

After the redesign without a fixed load, the CTIA's open-loop gain at ff_hot_low was about 1400 to 1800 between 0.65 and 1.14 V of output. At 0.98 V the lvt pair (200/0.5 um) gave 40.7 uS of the roughly 51 uS at each fold node, so it set the resistance under the NMOS cascodes. Lengthening the pair to 200/1 um, with the NMOS cascodes at 16/1 um, raised the gain to 3805, 4489, 4426 and 2449 at 0.65, 0.81, 0.98 and 1.14 V. However, ``signoff sim signoff/readout.toml noise --corner ff_hot --schematic`` read 376 e- against 333.1 e- before. The pair's gate capacitance rose from 0.28 to 0.63 pF on IN, and its gm fell by 11 %.

The pair went to 200/0.6 um instead (see ctia_open_loop_gain). The gains quoted here come from a scratch operating-point deck at ff_hot_low, not committed, which closes the CTIA through a DC-only loop at each output level and reads the gain at 10 Hz.
