make test: the flow under a parallel make
=========================================

The clean-clone ``.ci/run`` of commit b841522 failed logic_setup, logic_hold and
logic_routed: the flow bench stopped with "No rule to make target
.../2_1_floorplan.sdc, needed by .../2_floorplan.sdc" in the OpenROAD flow's
make log. Every other row of both configurations was met.

Cause
-----

That commit ran the two configurations through ``make -j 2 -k -O``. make hands
its flags to every make below it through MAKEFLAGS, so the flow's own make,
started by flow/run.tcl inside signoff, ran in parallel and kept going, and the
stock flow's makefile is not safe in parallel.

Fix
---

``make test`` starts the two runs as shell jobs and waits for both, and
flow/run.tcl clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow,
so a caller's make cannot reach it.
