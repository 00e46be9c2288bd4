Tail filter model bin
=====================

The first tail filter in ctia_ota used nfet_01v8 devices 0.42 um wide and 20 um long as its resistors. At ss_cold every bench holding the CTIA stopped with no operating point: ngspice's BSIM4 parameter check found a negative pclm in the model bin for that geometry at the ss corner and -40 C, and every node came out as nan.

The filter devices are now 0.5 um wide, where the bin is sound at every corner of the specification. The filter corner moves from about 6 kHz to 7 kHz.
