Driver settling: the kick check at ss_cold
==========================================

With every leaf drawn, ``signoff run signoff/core.toml --only spec`` on a clean
clone of commit 13af276 gave no value for drv_net_settle at ss_cold. The post of
the driver_core bench stopped with "the up kick moves the output only 0.2989 V".
The same deck is the settle bench of signoff/readout.toml.

Cause
-----

The post checks that the ADC capacitor really connected by asking the kick to
move OUT by at least 0.3 V. The 5 pF capacitor comes in 0.8 V away from OUT,
whose own capacitance is much smaller, so the first step is large, and the
driver pulls back while the transmission gate turns on. The driver sinks far
more current than its 150 uA output source gives, so the up kick, which it
must sink, is the smaller one. At ss_cold, on the extracted driver, its peak
was 0.2989 V, against 0.6277 V for the down kick. The check had been set on the
schematic, where the up kick stayed above 0.3 V at every corner.

Fix
---

The check now asks for 0.2 V. A missing or much smaller kick still fails it
(tests/posts.test, settle-6), and the settling time is still measured on the
kick as simulated. Rerun on the same run's data, the post reads 162.96 ns at
ss_cold, with the up kick settled in 83.1 ns and the down kick in 141.6 ns.
