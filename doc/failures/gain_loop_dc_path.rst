Gain loop bench with resistive DC paths
=======================================

The first gain_loop had a 1 Tohm resistor with noisy=0 across each feedback capacitor. At tt the gain stage output sat at 0 V and its summing node at 1.49 V, so the level check voided the run.

ngspice puts its default gmin of 1 pS across every junction. The lvt switches on the summing node have their junctions to the nwell at VDD, and together they outweigh the 1 pS of the path. With gmin lowered to 1 fS the run passed at tt, but at ss_hot the output sat at 0.23 V (1x) and 0 V (2x), because a few pA of real junction leakage at 85 C through 1 Tohm is volts.

The DC paths in gain_loop are 1 TH inductors. They hold each summing node at its output at DC and resonate with the feedback capacitors below 1 Hz, well under the 10 Hz start of the sweep. Every level now lies in its range at tt, ss_cold, ss_hot and ff_hot.
