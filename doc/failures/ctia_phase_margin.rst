CTIA: phase margin lost to the mirror and fold poles
====================================================

After the noise changes, ctia_loop at tt fell from 77.9 to 55.8 deg, worst at
N = 16 integrating at 4x (crossover 22 MHz). The sinks had been lengthened to
6 um for flicker, which put about 5 pF of gate on the mirror node and its
doublet near 18 MHz, and the 10 uA cascodes (32/1 um) loaded the fold nodes.

The sinks went back to 52/4 um and the NMOS cascodes to 16/0.5 um. The margin
is now 71.4 deg at tt, at a cost of about 3 dB of gain (74 dB mid-swing,
63.5 dB at 0.45 V) and 20 e- of read noise.
