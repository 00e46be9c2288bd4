Pad diode to VDD
================

The first pad model used the kit's sky130_fd_pr__diode_pd2nw_05v5 from the pad to VDD. In a plain operating point at tt the simulation reported a singular matrix at the pad node and settled on a false point, with IN near 1.45 V and VREF at 0.39 V.

A DC sweep of that diode alone gave exactly zero current at every reverse bias and currents quantised in steps of 2^-15 A in forward bias, so the model loses its precision in ngspice 45 at realistic areas. The N+ to P-well diode (diode_pw2nd_05v5) behaved normally.

The pad's diode to VDD is now the P+ drain junction of an off pfet_01v8 with its gate, source and body at VDD, which is the same P+ to N-well junction with its area and perimeter given.
