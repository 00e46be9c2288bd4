CTIA: low open-loop gain in the first cut
=========================================

The first ctia_ota had 65 dB of DC gain at mid-swing and 51 dB at 0.45 V,
against the 80 dB and 70 dB that the INL budget assumed. The pair was
0.5 um long (gds 35 uS each), the sinks sat 57 mV above vdsat, and at an
output of 0.45 V the output NMOS cascode was in triode.

The pair is now 100/1 um, the sinks are twice as wide (0.18 V vdsat) and the
cascode bias puts the fold nodes at 0.29 V. A DC sweep at tt gives 74 dB at
mid-swing, 63.5 dB at 0.45 V and 72 dB at 1.3 V. Referred to the inl bench
(N = 1, 1x, 0.8 V), the curvature of IN against OUT is about 0.02 % of full
scale from this DC sweep alone, which fits the CTIA's 0.03 % share.
