Benches on the extracted leaves: CPU time
=========================================

With all seven leaves drawn and extracted, ``/usr/bin/time signoff sim CONFIG
BENCH --corner tt --samples 0 -j 1``, four benches at a time, read 272 s for
ctia_loop (113 s at commit 4c81f1d with only ctia_ota and int_bank drawn),
144 s for core_loop (58 s), 61 s for bank (34 s), 75 s for gains (58 s) and
about 13 s more for every short bench. Counted over the runs of CI, that put
``.ci/run`` near 50 minutes against the 30 that it aims at.

Cause
-----

Magic extracts each finger of a transistor as a device of its own, and the
drawn dummies with it. The five leaves on the project's extraction held 499
device instances against about 150 in their schematics, and ngspice evaluates
each of them at every step. The short benches also carry signoff's own
extraction of the seven leaves, about 13 s of CPU, which ``signoff sim`` makes
for every bench and ``signoff run`` once.

Fix
---

layout/pex_netlist.tcl joins the fingers of each transistor (same model, gate,
body, length, finger width and terminals) back into one instance with w, nf and
the junction areas summed, as the schematic writes a multi-finger device. The
five leaves now hold 276 instances, MIM units and resistors included. ctia_loop
then took 115 s, core_loop 69 s, bank 42 s and gains 43 s. The model bench
runs its eight fit decks side by side, and ``make test`` runs the two
configurations at once. gain_ota and drv_net stay on signoff's own extraction,
which keeps their fingers.
