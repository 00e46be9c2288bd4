Extracted netlists: probes of inner devices
===========================================

With the drawn ctia_ota and int_bank in signoff/readout.toml, ``signoff sim
signoff/readout.toml noise --corner tt`` stopped with "no such device or model
name m.xctia.xota.xsink_1.msky130_fd_pr__nfet_01v8", and then with the same
error for c.xctia.xbank.xunit1.c1. The noise bench reads vds and vdsat of the
sinks and cascodes for its saturation margins and turns the unused bank units
off for the bare figure, by instance name. Magic numbers the extracted devices
(X0, X1 and so on) and names inner nets by their position.

Every inner net of both layouts now carries a label with its schematic name,
and layout/pex_netlist.tcl gives each extracted device the schematic name of
the instance it matches (same model, gate, body, length and the other two
nets). Fingers beyond the first take the name with a count (xsink_1_2), and a
finger whose drain and source came out exchanged is turned round, so that vds
keeps its sign. The first run after this read a sink margin of -463 mV, from a
finger turned round, before that last step. The noise bench now reads 353.9 e-
at tt on both extracted cells, with a sink margin of 67.5 mV.
