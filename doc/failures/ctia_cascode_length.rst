CTIA: longer NMOS cascodes
==========================

The NMOS cascodes at 16/2 um, with the pair left at 200/0.5 um, raised the open-loop gain at ff_hot_low only to 2170, 2616, 2681 and 1831 at 0.65, 0.81, 0.98 and 1.14 V of output, which is 1.3 to 1.6 times the previous values. ``signoff sim signoff/readout.toml ctia_loop --corner ff_hot --schematic`` read 60.5 deg, worst at the 4 pF code integrating at 4x, against the 63 deg that the CTIA keeps. The cascode's gate capacitance grows on the fold node while its gm falls, so the fold pole moves toward the 22 MHz crossover.

The cascodes went to 16/1 um (see ctia_open_loop_gain). The gains come from the scratch deck that ctia_pair_length describes.
