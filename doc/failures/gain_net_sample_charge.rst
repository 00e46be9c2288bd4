Gain stage step when SMP opens
==============================

In a plain transient at tt, with the gain stage driven from a source through 5 kohm and loaded by the driver and the ADC, opening SMP moved the held output by -3.9 mV at 1x, -7.6 mV at 2x and -14.6 mV at 4x.

The sample switches were 4, 4 and 8 um wide. The channel charge of each switch that opens lands on the summing node and so on the 1 pF feedback capacitor. The step does not depend on the signal, because the summing node stays at VREFS, but at 4x it is 1.8 % of a 0.8 V output change.

The sample switches are now 1, 1 and 2 um wide. Their on-resistance of about 7 kohm is negligible against the 20 us window and leaves the loop margins unchanged. The step is now -1.0, -2.0 and -4.0 mV.
