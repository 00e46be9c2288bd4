Reference start value
=====================

The first bench reference model had a level and a separate start value, both defaulting to 0.45 V. Decks that set only level=1.25 for VREFS left its start at 0.45 V, so VREFS rose through 50 ohm and 100 nF with a 5 us time constant during the run. The gains bench then read a stage gain error of 224 % at tt, because the gain stage's summing node sat near 0.5 V.

The reference now takes a rise flag instead of a start voltage. It is settled at its level from t = 0 unless rise=1, which only the frame bench sets, to ramp it with VDD.
