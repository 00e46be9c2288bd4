Driver loop bench with a held gain stage
========================================

With a 1 Tohm DC path across each feedback capacitor, driver_loop at tt put the gain stage output at 0 V in the hold state, and the driver output level went out of range.

With SMP open the gain stage's summing node is held only by its feedback capacitor and the DC path. The off lvt sample switches have their drains on that node, and their reverse-biased junctions to the nwell at VDD inject about 2 pA. Through 1 Tohm that is 2 V, so the gain OTA railed.

The DC paths in driver_loop are 100 Mohm with noisy=0. The error at tt is 0.2 mV, and the pole of 100 Mohm against the 1 pF feedback capacitor is at 1.6 Hz, below the 10 Hz start of the sweep.
