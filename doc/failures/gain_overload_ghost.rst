Overload ghost in the gain stage
================================

A window at ten times the 4x full scale (25 nA at code 0 and 4x) moved the next dark frame by +3.75 mV at tt (0.47 % of full scale). The figure is the held output of the first dark frame after the overload against the dark frame before it, from the frame bench with the overload frames added, ``signoff sim signoff/readout.toml frame --corner tt`` on commit 88bcec9 with only the bench changed. The second dark frame was back within 0.01 mV.

Through the overload the gain stage output sits at 0 V, so the output sink xms of gain_ota is in deep triode for the whole window and its gate charge changes. The gate sits on the filtered bias node (0.4 to 0.7 Mohm and 2 pF), which recharges during the window. When RST_S rises and the output jumps back to 1.25 V, the gate charge returns and kicks the node up by 27 mV (0.695 to 0.722 V at tt), and it decays with a time constant of about 1.5 us, through the clamp and into the window. The tail copies shared that node, so the tail current and the tail node voltage drifted by 13 mV after the clamp. The pair's gate charge belongs to the summing node's island, so the drift reached the held output through Cgs over Cf.

The tail copies were moved to the bias diode itself. In a scratch overload bench (code 0 and 4x from the start, one 25 nA window, two dark frames, on a copy of 88bcec9) the carry then read -5.87 mV at tt, of the other sign. With the tail fixed, a second effect showed. After a railed hold the gain OTA takes about 0.25 us to bring its output back to VREFS, and the sampling capacitors, which join the summing node at RST_S, coupled that recovery into the CTIA in reset. At the CTIA release (cycle 18) IN was still 2.6 mV above its settled level, and the CTIA integrated the difference. In a normal full-scale frame the kick has settled by then.

gain_net now keeps the sampling capacitors tied to VREFS for about 0.5 us after RST rises (a starved inverter into 0.7 pF). The stage recovers while only its feedback capacitor is on the summing node, and the CTIA never sees the recovery. With the hold-off the same scratch bench read -0.24 mV at tt, but -1.08 mV (0.135 %) at ss_cold, where the kick on the sink's filtered gate decayed too slowly. The filter resistor was shortened from 20 um to 6 um of channel, which puts the filter pole near 0.3 MHz, and the scratch bench then read +0.41 mV at ss_cold. The noise bench gives 1.4 e- more gain-stage noise at ff_hot_low for the shorter filter.

The scratch bench at ss_hot then read +0.97 mV (0.12 % of full scale), and a filter resistor of 2 um gave +0.98 mV, so the filter was left at 6 um. At ss_hot the remaining shift splits into about 0.4 mV from the gain stage in the first 1.3 us after the clamp and about 0.36 mV that appears only at the driver output, which sat at its upper rail through the overloaded hold. In the committed frame bench, where the overloaded window follows the lit frame at code 0 and 4x, overload_carry_pct reads 0.1174 % at tt, 0.0588 % at ss_cold, 0.1382 % at ss_hot and 0.1901 % at ff_hot_low (``signoff sim signoff/readout.toml frame --corner CORNER`` on commit 3b7c740), against 0.47 % at tt before. The row of at most 0.1 % is not met yet.

A 100 nA window at 4x stops ngspice with a timestep too small at node photo (tt, 16 us into the window, with IN and PHOTO at -0.100 V and the CTIA output railed at 1.80 V) with or without these changes. With the pad model's pw2nd_05v5 diode removed in a scratch copy, the same window simulates past that point, so the stop is the bench pad's diode turning on. The 100 nA window is not in the frame bench.
