CTIA: sink drains at the fold nodes
===================================

The first ctia_ota without the fixed 12 pF load put the output mirror on the PMOS side, so the sinks' gates sit on a bias node, widened the input pair to 200/0.5 um and gave the sinks 130/12 um for flicker. ``signoff sim signoff/readout.toml ctia_loop --corner tt`` read 57.6 deg, worst at the 4 pF code integrating at 4x, against the 63 deg that the redesign aims for. The noise bench read 360.9 e- at ff_hot_low.

The long sinks put about 0.76 pF of drain capacitance on each fold node (cdd at the tt operating point). With the NMOS cascodes at 8 uA (gm 0.18 mS) the fold pole fell near 30 MHz, close to the 22 MHz crossover of that code.

The sinks went to 91/8 um with the same W/L. ctia_loop then read 67.7 deg at tt, 68.2 at ss_cold, 70.4 at ss_hot and 65.9 at ff_hot. Figures are from the working tree on commit 88bcec9, with the layout keys of ctia_ota taken out of signoff/readout.toml so that the schematic was simulated.
