CTIA: pair of standard threshold
================================

A pair of pfet_01v8 at 200/0.5 um has about an eighth of the lvt pair's drain conductance (5.2 against 40.7 uS at ff_hot_low), and it raised the open-loop gain to 4951, 5597, 5317 and 2708 at 0.65, 0.81, 0.98 and 1.14 V of output. The noise bench read 339.5 e- at ff_hot on the schematic (333.1 e- before), and ``signoff sim signoff/readout.toml ctia_loop --corner ff_hot --schematic`` read 62.4 deg, below the 63 deg that the CTIA keeps, because the pair's gm rose by 5 %.

The higher threshold also leaves the tail too little headroom. At ss_cold the tail's source-drain voltage is 0.15 V against a vdsat of 0.21 V, so the tail leaves saturation. The pair stays lvt (see ctia_open_loop_gain). The gains and the ss_cold operating point come from the scratch deck that ctia_pair_length describes.
