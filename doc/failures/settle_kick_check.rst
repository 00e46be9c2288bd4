Driver settling: the kick check at ss_cold
==========================================

With every leaf drawn, ``signoff run signoff/core.toml --only spec`` on a clean
clone of commit 13af276 gave no value for drv_net_settle at ss_cold. The post of
the driver_core bench stopped with "the up kick moves the output only 0.2989 V".
The same deck is the settle bench of signoff/readout.toml.

Cause
-----

The post checks that the ADC capacitor really connected by asking the kick to
move OUT by at least 0.3 V. Sharing the 5 pF sampling capacitor with the 5 pF
at OUT from 0.8 V away moves OUT by 0.4 V at most, and the driver pulls back
while the transmission gate turns on. At ss_cold the gate is slowest, and the
extracted driver's peak came to 0.2989 V. The check was set on the schematic,
where the peak was above 0.3 V at every corner.

Fix
---

The check now asks for half of the 0.4 V charge-sharing step, 0.2 V. A missing
or much smaller kick still fails it (tests/posts.test, settle-6), and the
settling time is still measured on the kick as simulated.
