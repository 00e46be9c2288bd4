Readout channel datasheet
=========================

The channel reads one external InGaAs photodiode for a SKY130 microcontroller and hands a held voltage to the on-chip ADC. A capacitive transimpedance amplifier (CTIA) integrates the photocurrent for 20 us on 1 to 16 units of 0.25 pF. A switched-capacitor stage of gain 1, 2 or 4 clamps the CTIA output at the start of the window, amplifies its change and holds it at the end. A class-A driver buffers the held voltage into the ADC's 5 pF. The integration units that a code leaves out of the feedback path are switched onto the CTIA output as load, so the CTIA's noise bandwidth narrows as its gain rises. The sequencer readout_ctrl runs reset, integration and sampling from a 10 MHz clock and flags each valid held output.

The channel runs from one 1.71 to 1.89 V supply on sky130 1.8 V devices and cap_mim_m3_1 capacitors. Its read noise at the highest gain is at most 400 e- rms with a 1 pF detector.

Block diagram
-------------

::

   detector  pad            CTIA                     gain stage, S/H            driver             ADC
    1 pF ---[]--- IN --+--|-\ ctia_ota    Cs 4/8/16 u  |-\ gain_ota   Cin 4 u  |-\ drv_ota
                       |  |  >----+-------||-----+----|  >----+-----||----+---|  >----+--- OUT --/ -- 5 pF
            VREF ------)--|+/     |  int_bank    |    |+/     | Cfb 4 u  |   |+/     | Cf 4 u
                       |                         |   VREFS    |          |  VREF     |
                       +--N u ----+              +---||-------+          +---||------+
                          16-N u on the output as load
   IBIAS -- bias -- one current for each OTA
   CLK RST_N CSEL[3:0] GSEL[1:0] -- readout_ctrl -- RST_I RST_S SMP CS[3:0] GB GC VALID     (u = 0.25 pF)

The photocurrent leaves IN, so the CTIA output rises from VREF, the inverting gain stage falls from VREFS and the inverting driver rises from VREF. The held output is

.. math::

   V_{OUT} - V_{REF} = \frac{G \, I \, T}{N \, C_u}, \qquad N = 1 + \mathrm{CS}, \quad G \in \{1, 2, 4\}, \quad T = 20\ \mu s, \quad C_u = 0.25\ \mathrm{pF}

which is 2.563 uV per electron at N = 1 and 4x. Full scale is 0.8 V of driver swing, which the nominal unit reaches at 10 nA at N = 1 and 1x and 160 nA at N = 16 and 1x.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - IN
     - analog in
     - detector, through the pad; the photocurrent leaves the pin, which the CTIA holds at VREF
   * - VREF
     - analog in
     - 0.45 V, reference of the CTIA and the driver
   * - VREFS
     - analog in
     - 1.25 V, reference of the gain stage
   * - IBIAS
     - analog
     - 5 uA drawn out of the pin by an external sink
   * - OUT
     - analog out
     - held output into the ADC's sampling capacitor, rising from VREF with signal
   * - RST_I
     - logic in
     - CTIA reset, high closes the reset switch
   * - RST_S
     - logic in
     - gain stage and driver reset, high closes
   * - SMP
     - logic in
     - sample switch, high tracks, low holds
   * - CS0 to CS3
     - logic in
     - integration code, N = 1 + CS units in feedback
   * - GB, GC
     - logic in
     - stage gain, 1x with neither, 2x with GB, 4x with both

The logic pins are driven by readout_ctrl through sky130_fd_sc_hd buffers. Its own ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz frame clock
   * - rst_n
     - in
     - active low, asserted asynchronously and released on the clock
   * - csel[3:0]
     - in
     - requested integration code
   * - gsel[1:0]
     - in
     - requested stage gain, 00 1x, 01 2x, 1x 4x
   * - rst_i, rst_s, smp, cs[3:0], gb, gc
     - out
     - to the channel pins of the same names
   * - valid
     - out
     - high while OUT holds a valid sample

Timing
------

A frame is 225 clock cycles (22.5 us at 10 MHz). The gain stage and the driver are released 0.7 us after the CTIA, so the clamp removes the CTIA's reset step and most of its kT/C, and the CTIA's lag behind the ramp has mostly built up before the window starts. The window runs exactly 200 cycles from the release of RST_S to the opening of SMP.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Event
   * - 0
     - SMP opens and the gain stage holds the window just ended
   * - 1
     - RST_I asserted; the shadow register takes CSEL and GSEL if the synchronised word was equal on two successive cycles, and CS takes its code
   * - 4 to 13
     - VALID high
   * - 15
     - RST_S asserted, SMP closed, GB and GC take the shadow's gain
   * - 18
     - RST_I released, the CTIA integrates
   * - 25
     - RST_S released, the window starts
   * - 225
     - next frame, cycle 0

The ADC must sample while VALID is high. VALID rises 400 ns after SMP opens and falls 100 ns before RST_S, and the output is held from cycle 0 to cycle 15, so an ADC that connects its capacitor at VALID's rising edge and opens it at the falling edge has 1 us for its own settling. The driver settles the kick of a 5 pF capacitor precharged to the far end of the range within the settle figure below. CSEL and GSEL may change at any time. A change takes effect in the frame after the next cycle 1 at which it has been stable for two cycles, and a frame never mixes two settings. VALID stays low for the first three frames after rst_n is released, which lets references with a 5 us time constant settle to 1 uV. A VALID fall forced by rst_n ends no frame, and an ADC result taken at it must be discarded. doc/sequencer.rst describes the sequencer and its testbenches.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Condition
     - Range
     - Note
   * - VDD
     - 1.71 to 1.89 V
     -
   * - temperature
     - -40 to 85 C
     -
   * - VREF, VREFS
     - 0.45 V, 1.25 V
     - each from a source of 50 ohm with 100 nF at the pin, as simulated
   * - IBIAS
     - 5 uA
     - drawn out of the pin
   * - clock
     - 10 MHz
     - the window is 200 cycles, so the gain scales with the period
   * - detector
     - 1 pF
     - through a pad of 0.3 pF with two ESD diodes and 10 ohm
   * - ADC load
     - 5 pF
     - sampling capacitor behind a switch
   * - photocurrent
     - 0 to 0.8 V x N C_u / (G T)
     - leaving IN; 10 nA x N / G with the nominal 0.25 pF unit and 12.5 % less with the low MIM unit. Above 0.8 V at OUT the output compresses at ss, 85 C and 1.71 V.

Electrical characteristics
--------------------------

The figures below are from ``signoff run --only spec`` of commit 13af276 on both configurations at the five locked corners, on a clean clone after ``make rtl layout`` (2026-12-24), with every leaf simulated from its extracted layout (gain_ota and drv_net from signoff's own extraction). The settle figures come from the clean-clone ``.ci/run`` of commit c01d06e, whose other figures are the same, because the kick check of the post in the earlier run stopped it at ss_cold (doc/failures/settle_kick_check.rst). Typical is tt. Worst is the worst corner and, for the rows with mismatch samples, the worst sample, whose typical figure is the worst of the samples at tt. The source column says whether a figure comes from the transistors (extracted layout), the fitted model or the logic flow.

.. list-table::
   :header-rows: 1
   :widths: 25 23 11 17 11 13

   * - Parameter
     - Conditions
     - Typical
     - Worst
     - Limit
     - Source
   * - read noise, input-referred
     - 0.25 pF, 4x, 1 pF detector
     - 292.6 e-
     - 346.6 e- (ff_hot)
     - 400 e-
     - transistors, .noise estimate
   * - read noise, unused units disconnected
     - as above, for comparison
     - 343.7 e-
     - 406.3 e- (ff_hot)
     -
     - transistors, .noise estimate
   * - rise of the read noise with the units disconnected (switched_units_share)
     - as above
     - 17.5 %
     - 15.3 % (ss_cold)
     - at least 12 %
     - transistors, .noise estimate
   * - CTIA reset kT/C, removed by the clamp
     - as above
     - 830.4 e-
     - 932.2 e- (ff_hot)
     -
     - transistors, .noise estimate
   * - conversion gain
     - 0.25 pF, 4x
     - 2.548 uV/e-
     -
     - 2.563 uV/e- nominal
     - transistors
   * - held gain against 0.25 pF (function_tt)
     - N = 1 at 1x and 4x, N = 4 at 4x
     - -0.697 %
     -
     - 2 %
     - transistors
   * - held gain against the kit unit (function_corners)
     - as above
     - -0.699 %
     - -0.886 % (ff_hot)
     - 2 %
     - transistors
   * - code slope against N kit units (slope_match)
     - 16 codes, 10 samples
     - 0.543 % (sample 5)
     - 0.709 % (ff_hot, sample 9)
     - 1 %
     - transistors
   * - held stage gain (stage_gain_match)
     - 1x, 2x, 4x, 10 samples
     - 0.210 % (sample 5)
     - 0.233 % (ff_hot, sample 5)
     - 1 %
     - transistors
   * - held slope of every setting (model_sweep_slope)
     - 16 codes at 1x, 2x, 4x
     - 0.703 %
     - 0.877 % (ff_hot)
     - 1 %
     - fitted model
   * - INL at 1x (inl)
     - 0.25 pF, 10 nA ramp, 0.8 V
     - 0.019 %FS
     - 0.052 %FS (ff_hot_low)
     - 0.2 %FS
     - transistors
   * - INL at 4x
     - 0.25 pF, 2.75 nA ramp, 0.8 V
     - 0.021 %FS
     - 0.047 %FS (ss_hot)
     -
     - transistors
   * - INL of every setting (model_sweep_inl)
     - held outputs, 0.8 V
     - 0.002 %FS
     - 0.004 %FS (ss_hot)
     - 0.2 %FS
     - fitted model
   * - carry of a full-scale frame into the next
     - dark after full scale, 1x
     - 0.005 %FS
     - 0.007 %FS (ff_hot_low)
     -
     - transistors
   * - carry of an overload (overload_carry)
     - dark after 25 nA at N = 1, 4x
     - 0.065 %FS
     - 0.089 %FS (ff_hot_low)
     - 0.1 %FS
     - transistors
   * - detector bias error, IN - VREF (bias_error)
     - 3 sigma of 30 samples
     - -3.87 to +2.82 mV
     - -3.97 mV (ss_hot)
     - 15 mV
     - transistors
   * - driver settling to 1 mV (settle)
     - 0.8 V into 5 pF, ADC kick
     - 154.2 ns
     - 210.0 ns (ff_hot_low)
     - 250 ns
     - transistors
   * - supply power (power)
     - frame average
     - 1.088 mW
     - 1.147 mW (ff_hot)
     - 1.4 mW at tt
     - transistors
   * - CTIA phase margin (ctia_stable)
     - every code, gain and state
     - 65.0 deg
     - 62.1 deg (ff_hot)
     - 60 deg
     - transistors
   * - gain stage phase margin (gain_stable)
     - 1x, 2x, 4x and reset
     - 88.8 deg
     - 72.9 deg (ff_hot)
     - 60 deg
     - transistors
   * - driver phase margin (driver_stable)
     - into 5 pF, every state
     - 74.2 deg
     - 67.6 deg (ff_hot)
     - 60 deg
     - transistors
   * - model against transistors (model_agreement)
     - 2.5, 5, 10 nA at N = 1, 1x
     - 0.105 %
     - 0.170 % (ss_hot)
     - 1 %
     - fitted model and transistors

Power at the corners other than tt is printed by the frame bench and held to no row. The bias error is the mean less and plus three standard deviations over the 30 mismatch samples at each corner.

The conversion gain at tt is the held gain that the noise bench measures at 0.25 pF and 4x. The frame bench's lit frame at code 0 and 4x reads 0.533 % below the nominal 2.563 uV/e- at tt.

Noise
-----

Read noise is referred to the input at 0.25 pF and 4x, the highest gain. ngspice has no periodic noise analysis, so it is an estimate from .noise in the two states that freeze noise: the clamp (RST_S released while the CTIA integrates) and the sample (SMP opening while the gain stage tracks). Below 100 kHz, where the two events are correlated, the output spectrum takes the window weight 4 sin^2(pi f T) with T = 20 us, and above it the two events' variances add. The CTIA reset kT/C is removed by the clamp and is reported beside the figure. The noise of the gain-stage and driver resets frozen at the clamp counts in it.

The unused integration units are the CTIA's only output load. ctia_ota carries no fixed capacitance, so at 0.25 pF the fifteen unused units (3.75 pF) set the CTIA's noise bandwidth. The noise bench runs each state a second time with the unused units disconnected, for comparison. The rise is the technique's share, held by the project row switched_units_share to at least 12 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - read noise
     - unused units disconnected
     - rise
     - CTIA reset kT/C, excluded
     - CTIA lag at code 0
     - reset kT/C left in the window, estimate
   * - tt
     - 292.6 e-
     - 343.7 e-
     - 17.5 %
     - 830.4 e-
     - 99.3 ns
     - 0.7 e-
   * - ss_cold
     - 244.6 e-
     - 282.1 e-
     - 15.3 %
     - 708.3 e-
     - 84.7 ns
     - 0.2 e-
   * - ss_hot
     - 331.2 e-
     - 382.4 e-
     - 15.5 %
     - 914.2 e-
     - 112.5 ns
     - 1.8 e-
   * - ff_hot
     - 346.6 e-
     - 406.3 e-
     - 17.2 %
     - 932.2 e-
     - 111.3 ns
     - 1.7 e-
   * - ff_hot_low
     - 340.7 e-
     - 393.7 e-
     - 15.5 %
     - 895.0 e-
     - 114.3 ns
     - 2.0 e-

The clamp removes the CTIA reset kT/C only as far as the CTIA has settled from its release when the clamp is taken. The charge still on IN then moves onto the feedback capacitor inside the window. The last column estimates that part as the reset kT/C times exp(-0.7 us / tau), with tau the CTIA's lag at code 0 fitted by the model bench at the same corner. It is at most 2.0 e-, so the read noise would not change at the precision given if it were counted. Neither .noise state can see it, and it is not counted in the read noise row.

.. image:: noise.png

The plot shows the breakdown by block at ff_hot, the worst corner, from the noise bench of the same run. At ff_hot the CTIA sinks make 230.7 e-, the CTIA input pair 174.1 e-, the gain stage 115.0 e-, the rest of the CTIA 93.0 e-, the pad 85.3 e-, the driver 61.7 e- and the bank's open select switches 53.7 e-. The unused units narrow the CTIA's bandwidth, so they lower only the CTIA's share. The gain stage's share rises with the load (94.5 e- with the units disconnected). The pad's ESD diode and the bank's open select switches, whose leakage noise grows with temperature, do not move.

Detector and references
-----------------------

The read noise holds for the detector that the benches simulate: 1 pF with a noiseless shunt and no dark current, through a pad whose P+ junction makes no shot noise. A real detector adds its own terms in quadrature over the 20 us window. A shunt resistance R adds sqrt(2 k T_d T / R) / q electrons, about 88 e- for 1 Gohm at 85 C. A dark current I_d adds its shot noise sqrt(I_d T / q), about 112 e- for 0.1 nA. These are hand estimates and were not simulated.

VREF and VREFS are noiseless in the benches. The noise bench measures the transfer from each pin to the output in both states and prints the read noise that 1 nV/rtHz of white noise at the pin would add (vref_e_per_nv, vrefs_e_per_nv). The white density that each pin may carry alone before the read noise reaches 400 e- is sqrt(400^2 - read_noise^2) / e_per_nv.

.. list-table::
   :header-rows: 1

   * - Corner
     - read noise for 1 nV/rtHz at VREF
     - at VREFS
     - white density allowed at VREF alone
     - at VREFS alone
   * - tt
     - 23.75 e-
     - 8.78 e-
     - 11.5 nV/rtHz
     - 31.1 nV/rtHz
   * - ss_cold
     - 25.69 e-
     - 9.72 e-
     - 12.3 nV/rtHz
     - 32.6 nV/rtHz
   * - ss_hot
     - 23.07 e-
     - 8.57 e-
     - 9.7 nV/rtHz
     - 26.2 nV/rtHz
   * - ff_hot
     - 22.31 e-
     - 8.27 e-
     - 8.9 nV/rtHz
     - 24.1 nV/rtHz
   * - ff_hot_low
     - 22.57 e-
     - 8.89 e-
     - 9.3 nV/rtHz
     - 23.6 nV/rtHz

VREF and VREFS with at most 8 nV/rtHz of white noise each at the pins keep the read noise under 400 e- at every corner (395.4 e- at ff_hot, adding the three in quadrature). VREF reaches the output with the CTIA's noise gain over its whole bandwidth, so its allowance is the tighter one. The bench's own sources, 50 ohm with 100 nF at the pin, add 3.6 e- at ff_hot. Flicker noise of the references was not characterised.

Absolute gain
-------------

The conversion gain is set by the MIM capacitance, whose corners move the unit by about +13.4 % (high, 283.5 fF) and -12.5 % (low, 218.7 fF) from 0.25 pF. The absolute gain therefore moves by about -11.8 % at the high corner and +14.3 % at the low corner, and the channel needs a system gain calibration if its absolute response matters. The rows function_corners, slope_match, stage_gain_match and the model sweep measure the chain against a lone kit unit simulated in the same deck, so they judge the design's ratios and losses at every corner. function_tt alone is held against the nominal 0.25 pF.

Linearity and the gain settings
-------------------------------

.. image:: transfer.png

The inl bench ramps the whole channel at 0.25 pF, at 1x with 10 nA and at 4x with 2.75 nA, and fits a line to the first 0.8 V of driver swing. At 4x the fit starts 1 us after the gain stage's release, because the 4x loop's tracking lag builds up over that time and no held sample sees it.

The 48 gain settings (16 codes at 1x, 2x and 4x) are characterised on the real-number model, model/channel_model.sv, which the model bench fits at each corner to transistor runs of the channel's blocks (model/fit.tcl). The bench then compares the model with the transistor channel at 2.5, 5 and 10 nA (N = 1, 1x) and runs the sweep. doc/sweep.rst holds every setting's figures at every corner.

.. image:: sweep.png

Over all 48 settings the fitted model's held slope lies within 0.877 % of G T / (N C_kit) (ff_hot, code 0 at 2x) and its INL within 0.004 %FS, from the model bench of the same run. doc/sweep.rst and doc/sweep.png come from the ``make sweep`` run of commit f41fc2d, with the same circuits, whose figures differ by at most 0.0004 %. The worst setting is code 0, where the CTIA's feedback factor is least, so its finite gain weighs most.

The 2x and 4x Cs groups carry trims of +0.2 % and +0.45 % against the gain that their tracking loops lose to finite gain and to the lag frozen when SMP opens (54 to 94 ns at 4x over the corners, fitted by the model bench). The trims are right for a steady photocurrent. A light pulse that ends before SMP opens leaves the tracking loop with no lag, so it reads up to 0.2 % high at 2x and 0.45 % high at 4x. The 1x gain has no trim.

Output and settling
-------------------

.. image:: settle.png

The settle bench steps the driver's input by 0.8 V both ways into the 5 pF load, then connects a sampling capacitor precharged to the far end of the range, as a sampling ADC does at the start of VALID, and measures the time to 1 mV after each event.

.. image:: frame.png

The frame bench runs the whole channel under readout_ctrl (in ngspice's d_cosim) from a supply and reference ramp: three blank frames, a dark frame, a full-scale frame (10 nA, code 0, 1x), a dark frame, then at code 0 and 4x a dark frame, a lit frame (2.5 nA), an overload window (25 nA, ten times full scale) and two dark frames, and last a dark and a lit frame at code 3 and 4x (6.25 nA), with the ADC's switch and capacitor at OUT. At tt the dark frame after full scale moves by 0.005 % of full scale (carry_pct) and the first dark frame after the overload by 0.065 % (overload_carry), and the second dark frame after it is back within 0.0001 % (within 0.0004 % at every corner).

Sequencer implementation
------------------------

readout_ctrl is synthesisable SystemVerilog (rtl/readout_ctrl.sv) and goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.tcl, flow/config.mk, flow/constraint.sdc), repaired and timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate. Its inputs are given 30 ns of the 100 ns period for the pad side and its outputs 20 ns for the buffers at the analog pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - worst setup slack, slow and fast corners
     - 68.03 ns
     - 0 ns
   * - worst hold slack, slow and fast corners
     - 0.124 ns
     - 0 ns
   * - routing and DRC violations
     - 0
     - 0
   * - self-checking testbench failures (logic_tests)
     - 0
     - 0
   * - unknown outputs after reset (logic_reset)
     - 0
     - 0

The figures are from the flow and logic benches of the same run. The routed block has 213 cells, 70 taps and 43 flip-flops among them, in a core of 5,140 um^2 at 41 % utilisation (the flow's own report in the same run). The flow's own LVS step fails as installed and was not run, and the routed block is not merged with the analog layout.

Layout
------

Every leaf of the channel is drawn by a Magic script (layout/CELL.tcl over layout/draw.tcl and layout/rows.tcl) and every bench simulates the extracted leaves. gain_ota and drv_net are simulated on signoff's own extraction, which keeps Magic's double count of the MIM plate coupling, because signoff refuses the project's extraction of those two (README, Layout). The channel's own floorplan and the wiring between the leaves are not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Drawn as
   * - int_bank
     - 12,229 um^2
     - sixteen 0.25 pF units in a 4 x 4 array inside a dummy ring, the groups of 1, 1, 2, 4 and 8 about one centroid, bottom plates on OUT
   * - ctia_ota
     - 29,613 um^2
     - input pair, sinks and sources interdigitated with dummies, guard rings, no capacitor at the output
   * - gain_net
     - 31,128 um^2
     - Cs groups of 4, 4 and 8 units and 4 Cfb units in one array about a common centroid inside a dummy ring, Cs bottom plates on VIN and Cfb bottom plates on OUT, trims above their groups, switches and local logic beside and below
   * - gain_ota
     - 31,226 um^2
     - pair and load interdigitated with dummies, tail copies about their diode, Miller and filter MIM arrays
   * - drv_net
     - 6,604 um^2
     - Cin and Cf units interleaved about one centroid inside a dummy ring, reset switch beside
   * - drv_ota
     - 15,302 um^2
     - pair, mirror halves and PMOS copies each in A B B A order with dummies, Miller and filter MIM pairs, filter resistor in four segments
   * - bias
     - 2,174 um^2
     - the four upper units on one strip, each cascode with its dummies
   * - channel
     - 128,276 um^2
     - sum of the seven leaves, a lower bound

Areas are the bounding boxes of the GDS that ``make layout`` writes. In the spec run of commit 13af276 signoff/core.toml read ctia_ota_stable 62.09 deg (ff_hot), int_bank_match 0.453 % (tt, sample 5), gain_ota_stable 72.86 deg (ff_hot), drv_ota_stable 67.62 deg (ff_hot) and bias_power 1.094 mW (tt), each on its own leaf drawn and the others drawn too. The ``.ci/run`` of commit c01d06e read the same, with drv_net_settle 209.97 ns (ff_hot_low) and gain_net_match 0.210 % (tt, sample 5), the latter from the gains deck that its bench runs since. DRC, LVS and extraction of all seven leaves passed in that ``.ci/run``. Its layout scripts are those of commit b841522, whose layouts XOR empty against those of commit 13af276.

.. image:: int_bank.png
   :alt: int_bank

.. image:: ctia_ota.png
   :alt: ctia_ota

.. image:: gain_net.png
   :alt: gain_net

.. image:: gain_ota.png
   :alt: gain_ota

.. image:: drv_net.png
   :alt: drv_net

.. image:: drv_ota.png
   :alt: drv_ota

.. image:: bias.png
   :alt: bias

Not characterised
-----------------

- The leaves are drawn and extracted one by one. No layout of the whole channel exists, so the wiring between the leaves is not extracted, and the routed sequencer is not merged with it. gain_ota and drv_net are simulated with the MIM plate coupling that Magic counts twice.
- Matching is judged on 10 mismatch samples at four corners for the code slopes and stage gains, and on 30 for the bias error. No larger Monte Carlo run was made.
- Read noise is an estimate from .noise in two states. The detector's shunt and dark current, the reset kT/C left in the window and the ADC's own kT/C are outside the figure, as stated above.
- The 48 gain settings are characterised on the fitted model. On transistors the benches cover N = 1 at 1x and 4x (inl, frame), N = 4 at 4x (frame) and every code's slope at the ramp (gains).
- Overload was simulated at 25 nA, ten times full scale at N = 1 and 4x, only. A 100 nA window at 4x stops ngspice when IN falls onto the bench pad's ESD diode, so it was not characterised. Overload at 1x and 2x and a gain change right after an overload were not simulated. Charge that saturates the CTIA before the clamp is lost to the window, so by a hand estimate at ss_cold an input above about 29 times full scale at 1x reads dark, and the ADC cannot tell a very bright input from a dark one.
- Supply rejection, the response to noise on VDD, and start-up from a supply ramp faster than 10 us were not characterised.
- Only the five locked corners and the four crossings of ``make crossings`` were simulated. At the crossings (doc/crossings.rst, the run of commit 13af276) every held row was met where its bench ran, with the least CTIA phase margin, 60.91 deg, at ff, -40 C, 1.89 V with passives low. The noise bench did not run through at tt, 85 C, 1.71 V (ngspice stopped its held-gain transient), and a scratch copy with the gear method read 335.4 e- there. The settle figure at ss, -40 C, 1.71 V, 126.22 ns, is the final post run again on that run's data.
