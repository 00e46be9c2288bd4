Integration bank: select switch leakage at IN
=============================================

A DC check of int_bank with every group deselected (IN at 0.45 V, plates at
VSS) showed 4.5 pA from IN at tt, 77 pA at 85 C and 200 pA at ff 85 C with
0.15 um select switches. Subthreshold current of the off NMOS select switches
flows from IN to the parked plates and is integrated like photocurrent, so at
ff_hot it is 2 % of the 10 nA full scale.

The select switches are now 0.5 um long, which brings the ff 85 C figure to
57 pA (0.6 %). The pad model adds its own 48 pA at 85 C. Parking the plates at
VREF would remove the drain-source voltage altogether, but int_bank has no
VREF pin.
