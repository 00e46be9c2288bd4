Code slopes read inside the CTIA's own transients
=================================================

The first dark-subtracted code slopes in the gains bench read the dark ramp from 0.2 us after the release of RST_I and the lit ramp from 0.2 us after the photocurrent step. At tt (``signoff sim signoff/readout.toml gains --corner tt --samples 0``) code 0 read a dark ramp of 2.5 mV/us and a slope error of -1.31 %.

A scratch transient of code 0 at tt showed two settling processes. After the release the CTIA output rises by about 12 mV of charge injection with a time constant near 150 ns, so the first microsecond is not dark current. After the photocurrent step the CTIA takes about 0.6 us to build up its ramp lag, so a slope read from 0.2 us is low by the unfinished lag. The settled dark ramp is 10.5 uV/us at tt.

The dark ramp is now read from 1.5 to 3 us, which is 1 to 2.5 us after the release, and the lit ramp from 0.8 us to 2.3 us after the step at 3 us. With 20 nA a unit the lit ramp covers about 0.51 to 0.63 V, the bottom of the swing that 4x uses. Code 0 then reads -0.279 % at tt.
