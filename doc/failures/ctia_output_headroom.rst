CTIA: output headroom at 1.71 V and 85 C
========================================

With the CTIA's fixed load removed and its open-loop gain restored, ``make test`` of commit b7ebf44 read inl_pct = 0.2599 %FS at ss_hot and 0.2613 %FS at ff_hot_low, against 0.2 %FS, with 0.020 to 0.035 %FS at the other corners. The 1x ramp takes the CTIA output from 0.45 V to about 1.28 V, and at 1.71 V and 85 C xcascode_p2 left saturation above about 1.2 V, because the weak pcas diode (1/2 um at 5 uA) gave the lvt sources more drain voltage than they need. The redesign had run inl only at tt and ff_hot, both at 1.89 V.

The pcas diode was widened. On the schematic, ``signoff sim signoff/readout.toml inl --corner ff_hot_low,ss_hot,ss_cold --schematic`` read 0.0475, 0.0471 and 0.0088 %FS at 2/2 um and 0.021, 0.023 and 0.008 %FS at 4/2 um. On the extraction 4/2 um put the 4 pF code at 58.7 deg at ff_hot (ctia_loop), below the 60 deg row, so 2/2 um was kept: inl 0.0187, 0.052, 0.0328 and 0.0499 %FS and ctia_loop 65.1, 67.0, 62.1 and 65.6 deg at tt, ss_hot, ff_hot and ff_hot_low.
