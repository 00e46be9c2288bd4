Overload ghost in the gain stage
================================

A window at ten times the 4x full scale (25 nA at code 0 and 4x) moved the next dark frame by +3.75 mV at tt (0.47 % of full scale). The figure is the held output of the first dark frame after the overload against the dark frame before it, from the frame bench with the overload frames added, ``signoff sim signoff/readout.toml frame --corner tt`` on commit 88bcec9 with only the bench changed. The second dark frame was back within 0.01 mV.

Through the overload the gain stage output sits at 0 V, so the output sink xms of gain_ota is in deep triode for the whole window and its gate charge changes. The gate sits on the filtered bias node (0.4 to 0.7 Mohm and 2 pF), which recharges during the window. When RST_S rises and the output jumps back to 1.25 V, the gate charge returns and kicks the node up by 27 mV (0.695 to 0.722 V at tt), and it decays with a time constant of about 1.5 us, through the clamp and into the window. The tail copies shared that node, so the tail current and the tail node voltage drifted by 13 mV after the clamp. The pair's gate charge belongs to the summing node's island, so the drift reached the held output through Cgs over Cf.

The tail copies were moved to the bias diode itself. In a scratch overload bench (code 0 and 4x from the start, one 25 nA window, two dark frames, on a copy of 88bcec9) the carry then read -5.87 mV at tt, of the other sign. With the tail fixed, a second effect showed. After a railed hold the gain OTA takes about 0.25 us to bring its output back to VREFS, and the sampling capacitors, which join the summing node at RST_S, coupled that recovery into the CTIA in reset. At the CTIA release (cycle 18) IN was still 2.6 mV above its settled level, and the CTIA integrated the difference. In a normal full-scale frame the kick has settled by then.

gain_net now keeps the sampling capacitors tied to VREFS for about 0.5 us after RST rises (a starved inverter into 0.7 pF). The stage recovers while only its feedback capacitor is on the summing node, and the CTIA never sees the recovery. With the hold-off the same scratch bench read -0.24 mV at tt, but -1.08 mV (0.135 %) at ss_cold, where the kick on the sink's filtered gate decayed too slowly. The filter resistor was shortened from 20 um to 6 um of channel, which puts the filter pole near 0.3 MHz, and the scratch bench then read +0.41 mV at ss_cold. The noise bench gives 1.4 e- more gain-stage noise at ff_hot_low for the shorter filter.
