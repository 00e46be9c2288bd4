Code slopes read inside the CTIA's own transients
=================================================

The first dark-subtracted code slopes in the gains bench read the dark ramp from 0.2 us after the release of RST_I and the lit ramp from 0.2 us after the photocurrent step. At tt (``signoff sim signoff/readout.toml gains --corner tt --samples 0``) code 0 read a dark ramp of 2.5 mV/us and a slope error of -1.31 %.

A scratch transient of code 0 at tt showed two settling processes. After the release the CTIA output rises by about 12 mV of charge injection with a time constant near 150 ns, so the first microsecond is not dark current. After the photocurrent step the CTIA takes about 0.6 us to build up its ramp lag, so a slope read from 0.2 us is low by the unfinished lag. The settled dark ramp is 10.5 uV/us at tt.

The dark ramp is now read from 1.5 to 3 us, which is 1 to 2.5 us after the release, and the lit ramp from 0.8 us to 2.3 us after the step at 3 us. With 20 nA a unit the lit ramp covers about 0.51 to 0.63 V, the bottom of the swing that 4x uses. Code 0 then reads -0.279 % at tt.

With the redesigned ctia_ota (12 pF at its output) the same windows failed slope_match in the first ``signoff run signoff/readout.toml`` of the merged channel: code 0 read -2.45 % at ff_hot, -2.13 % at ss_hot and -1.54 % at tt, while codes 1 to 15 stayed within 0.42 %. Its dark ramp at ff_hot (0.885 mV/us) was 3.3 times that of code 1 where twice is expected, so both windows still held the release step and the ramp lag. The closed-loop time constant at N = 1 had grown to about 0.3 us. Moving the windows alone to 2.5 to 4 us after the release and 2 us after the step at 20 nA gave -0.38 % at ff_hot, but the lit ramp then covered 0.63 to 0.77 V, above the bottom of the swing.

The dark ramp is now read from 3 to 4.5 us, the light steps on at 4.5 us at 10 nA a unit, and the lit ramp is read from 6.5 to 8 us, which covers about 0.53 to 0.6 V. Code 0 reads -0.312 % at tt, -0.202 % at ss_cold, -0.372 % at ss_hot and -0.502 % at ff_hot (``signoff sim signoff/readout.toml gains --corner CORNER --samples 0``).
