Gain OTA phase margin into the reset load
=========================================

The first gain_ota had a 6 um lvt mirror load, a 32 um second stage and a 1.9 pF Miller capacitor. In an open-loop check at tt with unity feedback into 5 pF, which is the load of the reset state at 4x, it gave 45 deg of phase margin.

The second stage's gm of 0.36 mS put its pole at 11 MHz, close to the 9.6 MHz crossover.

The load and the second stage were doubled in width at the same current density (gm 0.45 mS), and the Miller capacitor was raised to 4 pF with a 3 kohm resistor in series. The same check now gives 70 deg, and gain_loop gives 72.7 deg in reset at 4x.
