Sequencer
=========

readout_ctrl (rtl/readout_ctrl.sv) runs the channel's frame from the 10 MHz clock. A frame is 225 cycles (22.5 us), and the integration window runs from the release of RST_S at cycle 25 to the opening of SMP at cycle 0 of the next frame, exactly 200 cycles (20 us). Every output is a flip-flop.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz frame clock
   * - rst_n
     - in
     - reset, asserted low asynchronously, released through two flip-flops
   * - csel[3:0]
     - in
     - requested code, N = 1 + csel units of 0.25 pF
   * - gsel[1:0]
     - in
     - requested stage gain: 00 1x, 01 2x, 10 and 11 4x
   * - rst_i
     - out
     - CTIA reset
   * - rst_s
     - out
     - gain stage and driver reset
   * - smp
     - out
     - gain stage tracking when high, holding when low
   * - cs[3:0]
     - out
     - integration bank code
   * - gb, gc
     - out
     - stage gain, G = 1 + gb + 2 gc
   * - valid
     - out
     - held output ready for the ADC, which samples at its falling edge

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - SMP opens and the gain stage holds the window just ended
   * - 1
     - RST_I asserted, the shadow register loads, CS takes its code
   * - 4 to 13
     - VALID high (it falls 100 ns before RST_S)
   * - 15
     - RST_S asserted, SMP closed, GB and GC take the shadow's gain
   * - 18
     - RST_I released
   * - 25
     - RST_S released, the window starts

RST_I is released 0.7 us before RST_S, so that the CTIA's lag behind the ramp has mostly built up when the clamp is taken. The lag is longest at code 0, where the loop has its least feedback factor. While the CTIA carried a fixed output load it was 331 ns at ff_hot_low, and a release only 0.5 us ahead left about a fifth of it inside the window, -0.37 % of the code 0 slope. Without that load the model bench fits 84 to 113 ns over the corners (``signoff run --only spec`` of commit 4c81f1d), so the release at cycle 18 leaves about 0.2 % of it. RST_I must not be released before cycle 18, because RST_S at cycle 15 kicks the CTIA in reset through the sampling capacitors by up to 20 mV after a full-scale frame, and the kick takes 0.3 us to settle. A release at cycle 16 carried 0.09 to 0.62 % of full scale into the next frame (frame bench, carry_pct).

CSEL and GSEL pass through a two-flop synchroniser. At cycle 1 the shadow register loads the word taken at the edges that start cycles 223 and 224, and only if the two samples are equal. Otherwise it keeps its word, so a frame always runs one whole requested word. CS follows the shadow at cycle 1 and GB and GC at cycle 15, while each stage is in reset.

In reset every output is in its reset state (RST_I, RST_S and SMP high, VALID, CS, GB and GC low). The frame counter restarts at cycle 15, so SMP first opens 212 clock edges after RST_N rises, and VALID stays low in the three frames that follow. A VALID fall forced by RST_N ends no frame, because RST_S is asserted at the same instant, and the ADC result taken at it must be discarded.

Verification
------------

benches/logic.tcl compiles and runs three Icarus benches (``iverilog -g2012``) and is the logic command bench of signoff/readout.toml. It prints ``failures = N`` as the sum of the first two benches' failures (row logic_tests) and ``unknowns = N`` from the third (row logic_reset). A missing source or parameter file, a compile error, a bench that stops, or a figure line missing or repeated makes it exit non-zero.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checks
   * - tests/logic/readout_ctrl_tb.sv
     - the frame table alone, codes written at cycles 8 and 15 and on the latching edge, words toggled every cycle, a reset in mid-frame
   * - tests/logic/channel_tb.sv
     - the frame table and the held output with model/channel_model.sv behind the sequencer, described below
   * - tests/logic/reset_tb.sv
     - no unknown output from the first instant of reset, with unknown select pins

channel_tb connects every sequencer output to the model's pin of the same name and reads the nominal parameters (model/nominal.params). It keeps its own cycle and frame count from the release of RST_N, checks RST_I, RST_S, SMP and VALID against the frame table at every cycle, and checks that CS moves only at cycle 1 and GB and GC only at cycle 15. The photocurrent is set at cycle 10, while the CTIA is in reset, to a random level between 50 and 750 mV of output, and every thirteenth window is dark.

The pins change once a frame at every cycle position, both exactly on the clock edge and 37 ns after it. They also change 0.05, 0.25 and 0.6 ns either side of the edges that start cycles 223, 224, 0, 1, 14, 15 and 16, and bit by bit over 0.8 ns across each of those edges. Words that never hold for two cycles are toggled across the shadow load twice, and RST_N falls at 15 cycle positions, on the edge, 0.3 ns either side of it, 0.05 ns after it or mid-cycle, with the pins moving while it is held. The bench fails if any cycle position saw no change on an edge or between edges.

Each new word differs from the last in code and in gain, and the four ways of combining their codes and gains give G / N values at least 2 % apart, so a mixed setting shows in the held output. A pin that moves within 1 ns of an edge may be taken old or new there, bit by bit. From the samples around the edges of cycles 223 and 224 the bench forms the set of words that the shadow may load, which is the previous word whenever the two samples can differ, and it fails if CS, GB and GC are not one word of that set.

The ADC reads OUT at every falling edge of VALID, and the bench fails on a valid frame without such a read. The read must equal VREF + G I T / (N C) for the word loaded for that window, with VREF = 0.45 V, T = 20 us and C = 0.25 pF, within 0.1 % of the signal plus 20 uV. The nominal model meets it with an error below 1e-11 of the signal. It is broken by the smallest error the bench must catch, a window one cycle short (0.5 %), and by a code one off (at least 6.25 %, at N = 15 against 16), a gain twice or half the request, and a mixed setting (at least 2 %).

Note that a word whose bits move within 1 ns of both the cycle 223 and cycle 224 edges can be taken bit by bit alike at both and loaded mixed. The bench accepts such a word, and pins that settle within a clock cycle never produce one.

Results
-------

From ``signoff sim signoff/readout.toml logic`` of commit ac0e96b (the bench has no corners and signoff reports it at tt):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
   * - readout_ctrl_tb
     - 0 failures
   * - channel_tb
     - 0 failures, 551 held outputs read, largest error 6.4e-10 % of the signal, 17 loads where the pins allowed two or more words
   * - reset_tb
     - 0 unknowns in 805 clock edges

tests/logic.test applies each planted bug below to a copy of rtl/ and checks that logic.tcl reports failures, and for the four that change the held output that channel_tb's read fails on its own. It also checks that units 0.5 % large fail every lit read and units 0.05 % large pass, and that a missing model or parameter file, a garbled parameter file, a compile error and a missing figure line fail. The figures below are from ``tclsh benches/logic.tcl`` on patched copies of commit ac0e96b.

.. list-table::
   :header-rows: 1

   * - Patch in tests/faults/
     - Bug
     - failures
     - held outputs off
   * - rst_s_before_rst_i
     - RST_I released at cycle 26, a cycle after RST_S
     - 5573
     - 508 of 551
   * - logic_gain_doubled
     - 2x requests run at 4x
     - 322
     - 144 of 551
   * - logic_code_off_by_one
     - CS one above the code
     - 1127
     - 508 of 551
   * - logic_mixed_setting
     - GB and GC from the synchroniser
     - 121
     - 51 of 551
   * - logic_window_short
     - RST_S released at cycle 26
     - 1139
     - 508 of 551
   * - logic_unfiltered_select
     - no stability check on the shadow
     - 23
     - 7 of 551

The 43 reads that stay within the tolerance under the code, window and 4x faults are the dark windows, which no setting moves.
