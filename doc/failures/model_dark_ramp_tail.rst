Model fit read the ctia's release tail as leakage
=================================================

In the first cut of the model bench, the fitted model held its lit fit frame at 1x (7 nA, code 0) 1.2 mV below the transistors once its dark frame was matched, so the gain stage's lag at 1x fitted as -43 ns and the bench stopped. The run was ``signoff sim signoff/readout.toml model --corner tt --samples 0`` on the working tree before the bench was first committed (d17b9f9).

The ctia's output settles its release step (15.4 mV at tt) with the same 286 ns lag that it shows behind a ramp. Each code's dark ramp was read 1.5 to 2.5 us after the release, where about 60 uV of that step was still arriving, so the dark slope was too steep and every code's capacitance came out 0.15 % high. The lowest of the five open-loop gain levels was read on the overdriven ramp 1.5 us after the release, inside the same tail, and gave 1690 where the code ramps imply about 2600.

The dark ramp is now read 2.5 to 3.5 us after the release and the lit one from 2 us after the light step, and the open-loop gain levels start 2.5 us after the release. The lag at 1x then fits as -1.2 ns, which the bench sets to zero, the fit frames are met within 0.04 mV, and err_pct is 0.072 % at tt.
