Noise bench at tt, 85 C, 1.71 V: timestep too small
===================================================

``make crossings`` at commit 13af276, on the extracted channel, got no figures
from the noise bench at tt_hot_low (tt, 85 C, 1.71 V, passives high). ngspice
stopped the first held-gain transient at 2.501 us, the end of the RST_S edge,
with "Timestep too small; timestep = 6.6e-21: trouble with node ibias". The
run repeats exactly with ``signoff sim crossings/crossings.toml noise --corner
tt_hot_low --samples 0``.

Cause
-----

Not found. The deck that signoff wrote runs through in plain ngspice, and stops
only with signoff's .spiceinit, whose ``ngbehavior=hsa`` selects the HSPICE
compatibility mode. In that mode it still stops with 0.5 pF added at IBIAS, and
with ``rshunt=1e12``. It runs through with ``method=gear``. The locked corners,
ff_hot_low (85 C, 1.71 V, passives high) among them, run through.

Status
------

Open. The scratch copy with ``method=gear`` read 335.4 e- of read noise and a
switched units' share of 15.6 %, against 340.7 e- and 15.5 % at ff_hot_low in
the spec run of the same commit. The bench was not changed, so the crossings
record lists the run as failed.
