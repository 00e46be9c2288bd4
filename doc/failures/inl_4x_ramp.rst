INL of the 4x ramp
==================

The inl bench's first 4x ramp (2.5 nA at 0.25 pF, fitted from 2.0 us like the 1x ramp) read inl_4x_pct = 0.2014 %FS at tt, against 0.0119 %FS at 1x, in ``signoff sim signoff/readout.toml inl --corner tt`` of the working tree after commit cd75035. The residual from the fitted line was -1.6 mV at 2.0 us and under 0.15 mV from 3 us on. The 4x loop's tracking lag builds up over the first microsecond after the gain stage's release, and that step sat inside the fit. No held sample sees it, because SMP opens 20 us after the release.

The 4x fit now starts at 3.0 us, and its figure fell to 0.0125 %FS at tt. The ``signoff run`` of commit cd75035 then found the 4x ramp short of 0.8 V at ss_cold: high MIM and the later start left 0.776 V. The 4x current was raised to 2.75 nA, which spans 0.8 V at every corner. inl_4x_pct reads 0.0052 to 0.0263 %FS over the corners in the run of commit 07bfa48. The 1x ramp and the inl row are unchanged.
