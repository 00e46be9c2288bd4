Driver bias filter off at ss_cold
=================================

The driver's output source copies its bias diodes 30 times, and in the noise bench at ss_hot those diodes made 39, 38 and 26 e- of read noise. A filter was put between the pmos diode and the gates of the tail and the output source, first with a pfet of 0.5 um by 10 um and its gate at VSS as the resistor. driver_loop at ss_cold_rclow then gave 54.4 deg in reset and 68.4 deg while amplifying, and with only one of the two gates filtered it gave -88.6 deg and 85.0 deg, which no change of that size explains.

An operating point at ss_cold_rclow showed the pmos diode's gate at 0.436 V, so the filter pfet had only 0.44 V of gate drive from its lower terminal and was off. The filtered gate sat at 0.82 V on leakage, the output stage carried 68 nA, and the loop gains were those of a starved amplifier.

The resistor is now a res_high_po_0p35 of 100 um (about 100 kohm, from a DC check at tt), which conducts at every corner. With 2 pF to VDD it puts the filter pole near 0.8 MHz. driver_loop gives 66.2 deg at ss_cold_rclow, and the noise bench at ss_hot reads 137.3 e- for the driver and 16.0 e- for the bias block, against 149.4 and 28.9 e- before the filter.
