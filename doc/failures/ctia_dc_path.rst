CTIA loop bench: operating point lost through the 1 Tohm paths
==============================================================

The first ctia_loop run at tt held each capacitive feedback with a 1 Tohm
resistor. The gain stage output sat at 0 V in every integrating state, and the
same path across the integration bank would have moved the CTIA output by
volts. A few pA of leakage reach IN (off select switches, pad diodes) and the
gain-stage summing node (p+ junctions of its switches), and 1 pA through
1 Tohm is 1 V.

The small-signal benches (ctia_loop, noise) now use 1 TH inductors instead.
They are noiseless, short at DC and open above 1 Hz, so the levels no longer
depend on leakage. Every level is printed and checked by the post.
