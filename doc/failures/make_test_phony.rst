make test: the configurations not run
=====================================

The clean-clone ``.ci/run`` of commit dfd1bf8 ended with exit 0 after 112 s.
``make test`` had built and tested everything, then printed "Nothing to be done
for 'signoff-core'" and the same for signoff-readout, and ``signoff run`` never
ran.

Cause
-----

Commit f41fc2d made ``make test`` run the configurations at once through a
pattern rule ``signoff-%`` and declared the targets phony. make looks for no
implicit rule of a phony target, so the pattern never applied, and a target
with no rule and no file counts as done.

Fix
---

``make test`` removes each configuration's report.json before the runs and
fails unless every one was written again. The runs themselves are now shell
jobs (make_test_flow_jobs).
