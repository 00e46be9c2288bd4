Integration bank: MIM unit counted twice by Magic
=================================================

The first extraction of the drawn int_bank, through ``signoff extract
signoff/core.toml int_bank``, put 13.6 fF of wiring capacitance between the
plates of the single unit of plate0 and 103 fF between plate3 and OUT, about
11.4 fF for each unit. ``signoff sim signoff/readout.toml gains --corner tt
--samples 0`` on that netlist read a slope error of 6.25 % (code 0 at -6.25 %,
codes 8 to 15 near -5.1 %) against 0.26 % on the schematic.

A lone kit unit, drawn alone and extracted with the same Magic options, carries
11.425 fF between its plates besides the device. The sky130A tech file treats
the MIM contact (mimcc) as metal4, so the overlap of the whole top plate
contact with the metal3 bottom plate (84 aF/um2 over 113 um2) and its fringe
are added as wiring. In silicon the capm plate between them is the top plate
node itself and shields metal4 from metal3, and the kit model of
cap_mim_m3_1 already holds the whole unit. IHP-Open-PDK issue 802 reports the
same fault for that kit's MIM, fixed there by giving the MIM layer a plane of
its own.

Both drawn cells are now signed off on their own extraction (``extracted`` in
signoff/core.toml and signoff/readout.toml). layout/pex.tcl extracts each
flattened layout and a lone unit of its MIM size in Magic, and
layout/pex_netlist.tcl takes the lone unit's plate coupling off the capacitor
between the two nets of each MIM device: 11.43 fF for the 0.25 pF units of
int_bank and 43.51 fF for the 1 pF load units of ctia_ota. Every other wiring
capacitance is kept, and signoff checks that the netlist matches the schematic
and holds at least half of Magic's capacitance (459 of 642 fF for int_bank).
