CTIA: output cascode near triode at the start of the swing
==========================================================

With the CTIA output at its 0.45 V start, xcascode_n2 of ctia_ota was 27 mV from triode at ss_hot (87 mV at tt). A weak diode (xncas_diode, 1/4 um at 5 uA) set ncas, and hot it put the fold nodes at 0.343 V, well above the sinks' vdsat but too close to the output. The CTIA gain fell over 0.45 to 0.65 V, the swing used at 4x.

The sinks' vdsat and the cascodes' vdsat both rise with temperature and leave about 0.12 V of slack in 0.45 V at ss_hot and ff_hot_low. The ncas diode is now 1.15/4 um, which splits the slack between the two. The noise bench prints the saturation margin (vds minus vdsat) of the sinks and of both cascode pairs at the 0.45 V start as levels, voids the run when one is below 50 mV, and prints the least of each group as sink_margin_mv and cascode_margin_mv.

.. list-table::
   :header-rows: 1

   * - Corner
     - sink_margin_mv
     - cascode_margin_mv
   * - tt
     - 67.5
     - 120.5
   * - ss_cold
     - 73.0
     - 171.7
   * - ss_hot
     - 73.5
     - 63.9
   * - ff_hot
     - 57.1
     - 82.9
   * - ff_hot_low
     - 56.4
     - 84.9

Figures from ``signoff sim signoff/readout.toml noise --corner CORNER --samples 0`` at commit b5c2b6e. A scratch operating point of the first cut at ss_hot read 27 mV for xcascode_n2 and 130 mV for xsink_2.
