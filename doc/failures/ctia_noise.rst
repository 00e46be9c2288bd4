CTIA: read noise above the limit at tt
======================================

The first noise run at tt gave read_noise_e = 406.6 against 400. A breakdown
of the .noise contributions through the same 20 us window showed the NMOS
sinks of the folded cascode at the top (142 e- thermal and 123 e- flicker
each), then the ctia_ota bias reference (IB diode, pbias branch and the bias
block, about 134 e- together) and the driver's mirror flicker (159 e-).

The bias reference reached the output through the tail: pbias noise is copied
18 times into the tail current, moves the tail node by i/(2 gm), and the gate
capacitance of xinput_n couples that onto IN, where the feedback integrates
it. The tail gate is now fed through a 2.2 Mohm, 13 pF filter (about 6 kHz),
the tail was raised to 108 uA and the folded branches lowered to 10 uA, so
the pair's gm rose while the sink current stayed at 64 uA. The same run now
gives 335.6 e-. The sinks remain the largest CTIA term, and the driver's
flicker is the largest outside it.
