Driver pair headroom under a degenerated mirror
===============================================

The first quieter drv_ota doubled the tail to 80 uA and the input pair to 120 um by 1.5 um, with the Miller capacitor doubled to 3.8 pF so that the crossing stayed where it was. The mirror became lvt devices of 16 um by 2 um over 3.3 kohm poly resistors (res_high_po_0p69, 6 um). With that working tree on commit 88bcec9, ``signoff sim signoff/readout.toml noise --corner ff_hot_low`` gave driver_e = 88.7 e- against 131.3 e- before, but the settle bench at ff_hot_low gave 391.3 ns. The falling edge overshot by 1.1 mV and crept back over several microseconds.

The mirror's gate voltage and its resistor drop put d1 at 0.768 V, while the wide pair held the tail at 1.007 V (scratch transient of the settle deck at ff_hot_low). That left xm1 0.24 V from drain to source against a Vdsat of 0.16 V, close to triode. Because xm1's current then depended on d1 and d2 did not move, the driver's offset followed the tail current. In a scratch AC run of the driver_loop deck with 1 kHz injected into the tail node, the transfer to OUT was 525 ohm, against 322 ohm for the driver of 88bcec9. Two effects followed. The bias node dipped by 2 mV during the edge through the doubled tail source and recovered through the 100 kohm filter, which the output followed. The flicker noise of the bias diodes xmb and xmbn rose from 5.6 to 23.1 e- each. The pair's gate capacitance also raised the summing node's parasitic from 0.130 to 0.349 Cf, which adds to the noise gain.

The mirror is now 16 um by 1 um over 2.6 kohm, which keeps d1 within 40 mV of d2 (the gate of xm6), and the pair is 80 um by 1 um, with about the same gm and less than half the gate capacitance. The tail transfer is 240 ohm, the parasitic 0.125 Cf and driver_e 75.5 e- at ff_hot_low. A zero resistor of 1.2 kohm in place of 2.4 kohm then lowered driver_e to 69.3 e- but left 62.9 deg in reset at ff_hot (driver_loop). The resistor is 1.7 kohm, which gives 71.0 e- and 69.8 deg, with settle at 200.2 ns at ff_hot_low.
