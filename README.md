# sukha-readout

A low-noise photocurrent readout channel for a SKY130 microcontroller. It reads an external InGaAs photodiode through a pad, integrates its current on a capacitive transimpedance amplifier (CTIA), amplifies the change by 1, 2 or 4 in a switched-capacitor stage that also holds it, and drives the held voltage into the 5 pF sampling capacitor of the on-chip ADC. It runs from one 1.71 to 1.89 V supply on sky130 1.8 V devices and cap_mim_m3_1 capacitors, and a SystemVerilog sequencer runs reset, integration and sampling.

The CTIA integrates on 1 to 16 units of 0.25 pF. The units that a gain code leaves out of the feedback path are switched onto the CTIA output as load, so the amplifier's noise bandwidth narrows as its gain rises. They are its only output load: ctia_ota carries no fixed capacitance. In the noise bench of the run behind the results table the read noise at the highest gain rose by 15.9 to 18.0 % over the corners with the unused units disconnected (project row switched_units_share, at least 12 %). The CTIA and gain-stage arrangement descends from the interface CTIA and sensitivity-adjustment stage of Lee, Park, Lee and Kim, "Design of a Prototype 64-Channel ROIC for SWIR Imaging Sensor Applications", Section II (Circuit Implementation).

```
 detector  pad            CTIA                     gain stage, S/H            driver             ADC
  1 pF ---[]--- IN --+--|-\ ctia_ota    Cs 4/8/16 u  |-\ gain_ota   Cin 4 u  |-\ drv_ota
                     |  |  >----+-------||-----+----|  >----+-----||----+---|  >----+--- OUT --/ -- 5 pF
          VREF ------)--|+/     |  int_bank    |    |+/     | Cfb 4 u  |   |+/     | Cf 4 u
                     |                         |   VREFS    |          |  VREF     |
                     +--N u ----+              +---||-------+          +---||------+
                        16-N u on the output as load
 IBIAS -- bias -- 5 uA into each OTA
 CLK RST_N CSEL[3:0] GSEL[1:0] -- readout_ctrl -- RST_I RST_S SMP CS[3:0] GB GC VALID     (u = 0.25 pF)
```

## Results

doc/datasheet.rst is the integrator's reference manual, with the pins, timing, operating conditions, electrical characteristics at every corner and the main curves. The table below gives the worst figure over the corners tt, ss_cold, ss_hot, ff_hot and ff_hot_low, and over the mismatch samples where a row has them, from spec/values.csv of `signoff run --only spec` on both configurations, on a clean clone of commit 4c81f1d after `make rtl layout` (2026-12-24). Its circuits, benches and sequencer are those of commit 8c878a1. The clean-clone `.ci/run` of commit b8fb481, which differs from 4c81f1d only in documents, the crossings script and the copied column limits, gave the same values.csv on both configurations and ended `SIGNOFF OPEN core` (only the items of signoff/pending) and `SIGNOFF PASS readout`. ctia_ota and int_bank are drawn and every bench simulates their extracted netlists; bias, gain_ota, gain_net, drv_ota and drv_net are schematics with estimated wire loads (signoff words every such verdict "on the schematic"). Read noise is an estimate from .noise in the two sampling states, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_noise, 0.25 pF and 4x | at most 400 e- | 347.4 e- | ff_hot |
| read_noise_stretch | at most 250 e- | 347.4 e-, missed (stretch, gates nothing) | ff_hot |
| switched_units_share (project row), rise of the read noise with the unused units disconnected | at least 12 % | 15.9 % | ss_cold and ff_hot_low |
| inl, 0.8 V at 0.25 pF and 1x | at most 0.2 %FS | 0.052 %FS | ss_hot |
| slope_match, 16 codes, 10 samples | at most 1 % | 0.784 % | ff_hot, sample 1 |
| stage_gain_match, held 1x 2x 4x, 10 samples | at most 1 % | 0.195 % | ss_hot, sample 2 |
| bias_error, 3 sigma of 30 samples | within 15 mV | -4.57 mV | ss_hot |
| settle, 0.8 V into 5 pF to 1 mV, with the ADC kicks | at most 250 ns | 210.3 ns | ff_hot_low |
| power | at most 1.4 mW | 1.089 mW | tt |
| function_tt, against 0.25 pF | within 2 % | -0.571 % | tt |
| function_corners, against a kit unit | within 2 % | -0.738 % | ff_hot |
| overload_carry (project row), first dark frame after 25 nA at N = 1 and 4x | at most 0.1 % | 0.077 % | ff_hot_low |
| ctia_stable, 112 states | at least 60 deg | 62.1 deg | ff_hot |
| gain_stable | at least 60 deg | 75.6 deg | ff_hot |
| driver_stable | at least 60 deg | 69.7 deg | ff_hot |
| model_agreement, 2.5, 5 and 10 nA at N = 1 and 1x | at most 1 % | 0.155 % | ss_hot |
| model_sweep_slope (project row), 48 settings on the fitted model | at most 1 % | 0.779 % | ff_hot, code 0 at 4x |
| model_sweep_inl (project row), 48 settings on the fitted model | at most 0.2 %FS | 0.0041 %FS | ss_hot |
| logic_tests | 0 failures | 0 | Icarus |
| logic_reset | 0 unknowns | 0 | Icarus |
| logic_setup, slow and fast, 5 % derate | at least 0 ns | 68.03 ns | OpenROAD flow |
| logic_hold, slow and fast, 5 % derate | at least 0 ns | 0.124 ns | OpenROAD flow |
| logic_routed | 0 violations | 0 | OpenROAD flow |
| ctia_ota_stable (signoff/core.toml) | at least 60 deg | 62.1 deg | ff_hot |
| int_bank_match (signoff/core.toml), 10 samples | at most 1 % | 0.528 % | tt, sample 1 |

Every row is met at every corner it is held at. signoff/core.toml stays open on the items of signoff/pending: the five rows of the blocks not yet drawn (gain_ota_stable, gain_net_match, drv_ota_stable, drv_net_settle, bias_power) and the planted fault bank_units_exchanged, which no check can catch because an exchange of two identical units between groups leaves the extracted netlist unchanged. Every planted fault of signoff/readout.toml was caught in that `.ci/run` of commit b8fb481.

The CTIA carries no fixed load. Its redesign aimed at 360 e- of read noise and 63 deg of CTIA phase margin at every corner. The read noise reaches 347.4 e- at worst. The phase margin missed its aim: 62.14 deg at ff_hot, worst at the 4 pF code integrating at 4x, after the attempts that doc/failures/ records. Longer NMOS cascodes gave 60.5 deg (ctia_cascode_length) and a pair of standard threshold 62.4 deg with its tail out of saturation at ss_cold (ctia_regular_pair). Cascodes of 0.75 um brought 64.2 deg (ctia_open_loop_gain), and the wider pcas diode that brought inl back under 0.2 %FS at 1.71 V and 85 C then took it to 62.1 deg, where a diode wider still gave 58.7 deg (ctia_output_headroom). The design kept meets 400 e- and every other row, the 60 deg row at every corner and crossing included.

The read noise by corner, with the figure for the unused units disconnected, the reset kT/C reported beside it and the breakdown by block, is in the datasheet. At ff_hot, the worst corner, the CTIA sinks make 232.4 e-, the CTIA input pair 175.4 e-, the gain stage 111.0 e-, the rest of the CTIA 93.5 e-, the pad 85.3 e-, the driver 62.4 e- and the bank's open select switches 54.2 e-.

The frame bench runs the whole channel under readout_ctrl in d_cosim: supply and references ramp together over 10 us, RST_N is released at 20 us, three blank frames pass, then a dark frame, a full-scale frame (10 nA, code 0, 1x), a dark frame, then at code 0 and 4x a dark frame, a lit frame (2.5 nA), an overload window (25 nA) and two dark frames, and last a dark and a lit frame at code 3 and 4x (6.25 nA). The ADC is a kit transmission gate driven from VALID and 5 pF, precharged between samples to the end of the range away from the next held output, so OUT takes the kick of every sample. The output is held at VALID's falling edge, and each lit frame is referred to the dark frame at the same code and gain. carry_pct (the second dark frame against the first, in percent of full scale) was 0.002 % at tt and 0.003 % at worst (ff_hot), overload_carry_pct 0.055 % at tt, and drift_mv (the last blank frame against the first valid dark frame) -0.007 mV at tt. doc/frame.png is drawn from the tt run.

![frame bench at tt](doc/frame.png)

## Model and sweep

model/channel_model.sv is a real-number SystemVerilog model of the channel that runs in Icarus: the CTIA integrating on the fitted capacitance of each code with its level-dependent open-loop gain, lag, leakage, release step and swing limits, the clamp, the gain stage's held gain, lag and pedestals at 1x, 2x and 4x, and the driver. It reads its parameters from a text file of `name value` lines (`+params=FILE`, model/nominal.params by default), and a missing, unknown or garbled entry stops it. The model bench (model/fit.tcl, a command bench of signoff/readout.toml) simulates the channel's blocks at each corner through signoff's netlist, fits the parameters, runs the model and the transistor channel at 2.5, 5 and 10 nA at N = 1 and 1x and prints err_pct, then sweeps the fitted model over all 48 gain settings and prints the worst slope error and INL, which two project rows hold to the specification's 1 % and 0.2 %FS. `make sweep` runs it at every corner and writes every setting's figures to doc/sweep.rst (last run at commit 4c81f1d, worst slope error -0.779 % at ff_hot, code 0 at 4x), and doc/sweep.png plots them.

The sweep first read -1.40 % at code 0 and 4x at ff_hot_low. The CTIA's lag at code 0 had not built up when the clamp came 0.5 us after its release, and the 4x loop's held lag and finite gain added to it. RST_I is now released at cycle 18, 0.7 us before the clamp, and the 2x and 4x Cs groups carry trims of +0.2 % and +0.45 % (doc/failures/model_sweep_slope.rst, doc/failures/ctia_release_carry.rst, review finding M1). That lag of 331 ns came from the CTIA's former fixed load. Without it the model bench fits 84 to 113 ns at code 0, so the release at cycle 18 leaves about 0.2 % of it unbuilt at the clamp. The trims stay, because they answer the 2x and 4x loops' own held lag (51 to 90 ns at 4x) and finite gain, not the CTIA's lag.

## Sequencer and flow

rtl/readout_ctrl.sv is checked by three Icarus testbenches (doc/sequencer.rst): the frame table alone, the sequencer with the model behind it, which changes codes and gains at every cycle position and on the latching edges and checks every held output against G I T / (N C), and the reset test, which fails on any unknown output. Six planted slips in the sequencer (tests/faults/) are caught by logic_tests in signoff, and tests/logic.test applies them too. flow/run.tcl takes readout_ctrl through the stock OpenROAD flow on sky130hd with the slow and fast libraries, a 5 % derate and the constraints of flow/constraint.sdc, and prints the worst setup and hold slack and the routing and DRC violations.

## Layout

| Block | Area | Drawn by |
|---|---|---|
| int_bank | 12,229 um^2 | layout/int_bank.tcl: sixteen 0.25 pF units in a 4 x 4 array inside a dummy ring, the 8-unit group in the two inner columns and the groups of 1, 1, 2 and 4 about the same centroid, bottom plates on OUT, plate switches and select inverters beside the array |
| ctia_ota | 29,613 um^2 | layout/ctia_ota.tcl: input pair, sinks and sources each interdigitated about one centroid with dummies, the sinks' poly degeneration beside them, guard rings, no capacitor at the output |

Areas are the bounding boxes of the GDS that `make layout` wrote in the run of the results table. The scripts use Magic's device generators for the kit devices and draw the wires themselves. doc/int_bank.png and doc/ctia_ota.png are generated by doc/plot_layout.py from the built GDS.

![int_bank](doc/int_bank.png)

![ctia_ota](doc/ctia_ota.png)

Both blocks are signed off on the project's own extraction (`extracted` in signoff/core.toml and signoff/readout.toml), which signoff checks against the schematic and against Magic's total capacitance. layout/pex_netlist.tcl takes Magic's flat netlist and removes, once for each MIM device, the plate-to-plate coupling that Magic gives a lone kit unit (11.4 fF for a 0.25 pF unit), because the sky130A extraction counts the top-plate contact over the bottom plate as wiring beside a model that already holds the whole unit. On Magic's netlist as it stands, slope_match read 6.25 % at tt. Every other wiring capacitance is kept, and devices and inner nets take their schematic names so that the benches can probe them. doc/failures/int_bank_mim_extraction.rst has the details.

## Crossings

`make crossings` runs every analog bench once, on the nominal sample, at the four crossings of the specification's ranges that the locked corners leave out (ss, -40 C, 1.71 V, passives low; ff, -40 C, 1.89 V, passives low; tt, 85 C, 1.71 V, passives high; tt, -40 C, 1.89 V, passives low), outside CI. doc/crossings.rst is written by it and records the run of commit 3d525be, on the channel without the CTIA's fixed load, where every row held at every corner was met, the project's own rows included. The worst figures there were 336.1 e- of read noise, 0.050 %FS of inl, 195.0 ns of settling and 0.074 % of overload_carry at tt, 85 C, 1.71 V with passives high, and 60.62 deg of CTIA phase margin at ff, -40 C, 1.89 V with passives low (reset holding, code 15). The switched units' share there was at least 16.1 %.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | analog in | detector, through the pad; held at VREF |
| VREF | analog in | 0.45 V, CTIA and driver reference |
| VREFS | analog in | 1.25 V, gain stage reference |
| IBIAS | analog | 5 uA drawn out of the pin |
| OUT | analog out | held output into the ADC's 5 pF, rising from VREF with signal |
| RST_I | logic in | CTIA reset, high closes |
| RST_S | logic in | gain stage and driver reset, high closes |
| SMP | logic in | sample switch, high tracks, low holds |
| CS0 to CS3 | logic in | integration code: N = 1 + CS units of 0.25 pF in feedback |
| GB, GC | logic in | stage gain: 1x with neither, 2x with GB, 4x with both |

readout_ctrl takes clk (10 MHz), rst_n (asserted asynchronously, released on the clock), csel[3:0] and gsel[1:0] (00 1x, 01 2x, 1x 4x), and drives the logic pins above and valid.

| Cycle | Event |
|---|---|
| 0 | SMP opens; the gain stage holds the window just ended |
| 1 | RST_I asserted; the shadow register takes the synchronised CSEL and GSEL if they were equal on two successive cycles, and CS takes its code |
| 4 to 13 | VALID high, from the fourth frame after reset |
| 15 | RST_S asserted, SMP closed, GB and GC take the shadow's gain |
| 18 | RST_I released, 0.7 us before the clamp |
| 25 | RST_S released; the 200-cycle window starts |

## Bench CPU time

CPU seconds (user and system) of one run at tt, from `/usr/bin/time signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` on a clean clone of commit 4c81f1d with the layouts built, four benches at a time on 8 cores, each including about 1 s of signoff's own start-up. The flow bench was timed with `/usr/bin/time signoff sim signoff/readout.toml flow` in the same batch (87 s of wall time). The frame bench has grown from 185 s since it gained the overload window and its two dark frames. `signoff run --only spec` of the same clone took 154 s on signoff/core.toml and 1,124 s on signoff/readout.toml on 8 cores. The whole `.ci/run` of commit b8fb481 took 33 min 11 s on 8 cores, over the 30 minutes that CI aims at (29 min 2 s at commit 8c878a1). Most of the rise is the frame bench, whose overload frames raised it from 185 to 282 s of CPU at tt, and which runs at five corners.

| Bench | Configuration | CPU at tt | Runs in CI |
|---|---|---|---|
| frame | readout | 282 s | 5 |
| flow | readout | 114 s | 1 |
| ctia_loop | readout | 113 s | 5 |
| model | readout | 94 s | 5, and 5 more under the seven-unit fault |
| core_loop | core | 58 s | 5 |
| gains | readout | 58 s | 40 |
| bank | core | 34 s (with the gain stage as load) | 10, and 10 more under the seven-unit fault |
| noise | readout | 34 s | 5 |
| inl | readout | 10.6 s | 5 |
| gain_loop | readout | 10.5 s | 5, and 5 more under its planted fault |
| offset | readout | 8.8 s | 120 |
| logic | readout | 5.2 s | 1, and six more under the planted sequencer slips |
| settle | readout | 4.1 s | 5 |
| driver_loop | readout | 2.5 s | 5 |

## Layout of the project

cells/ holds one block a file (leaves bias, ctia_ota, int_bank, gain_ota, gain_net, drv_ota and drv_net, which signoff lists as cells, and the parents ctia, gain_stage, driver and channel), layout/ the Magic scripts of the drawn blocks and the extraction, benches/ the ngspice decks with their Tcl post-processing and benches/lib/measure.tcl, rtl/ the sequencer, model/ the real-number model, its nominal parameters, the model bench and the sweep's report writer, flow/ the OpenROAD flow's configuration, constraints and script, tests/ the unit tests, the logic testbenches and the planted faults, signoff/ the two configurations (readout.toml of kind models, core.toml of kind analog), the locked limits (column.limits.toml among them, for the column of sixteen channels that is not built yet) and the pending list, crossings/ the configuration and script of the crossings, and doc/ the datasheet (doc/datasheet.rst) with its plots and their generators, the sequencer reference (doc/sequencer.rst), the sweep record (doc/sweep.rst), the review table (doc/design_review.rst), the crossings record and one note for each design failure met (doc/failures/, indexed in doc/failures.rst).

## Commands

| Command | Does |
|---|---|
| `make` | builds the sequencer and the layouts and runs the whole channel at the typical corner under it (the frame bench), then prints the held outputs |
| `make layout` | draws int_bank and ctia_ota in Magic, checks their DRC and writes their extracted netlists into build/layout |
| `make test` | unit tests of the measurement, extraction, model and flow code and the sequencer's planted slips, sequencer lint, the layouts, then `signoff run` on every configuration in signoff/ |
| `make crossings` | every analog bench at the four crossings, written to doc/crossings.rst (outside CI) |
| `make sweep` | the model bench at every corner, one after another, and every gain setting's slope error and INL written to doc/sweep.rst (outside CI) |
| `make flow` | readout_ctrl through the stock OpenROAD flow into build/flow, printing its slack and violations |
| `tclsh doc/plot_frame.tcl build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.dat` | redraws doc/frame.png from the last frame run |
| `tclsh doc/plot_noise.tcl RUN/noise/ff_hot/post.log ff_hot` | redraws doc/noise.png from a noise run |
| `tclsh doc/plot_transfer.tcl RUN/inl/tt tt` | redraws doc/transfer.png from an inl run |
| `tclsh doc/plot_settle.tcl RUN/settle/tt tt` | redraws doc/settle.png from a settle run |
| `tclsh doc/plot_sweep.tcl build/sweep` | redraws doc/sweep.png after `make sweep` |
| `$PYTHON_EXE doc/plot_layout.py build/layout/CELL.gds doc/CELL.png` | redraws a layout picture |

RUN stands for a run's spec folder, such as build/signoff/readout/spec after `make test`. The plots in doc/ were drawn from the run of the results table, except doc/sweep.png (the `make sweep` run of commit 4c81f1d) and the layout pictures (the GDS of `make layout`).

`make test` is what CI runs (`.ci/run`), and it prints signoff/pending at the end.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and mismatch sample and judges each row of the specification, and on the drawn core also DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer inside the frame run (ivlng), the model, and the sequencer's testbenches |
| Yosys 0.69 and OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) | the sequencer's synthesis, place and route, and timing at the slow and fast corners |
| Verilator 5 | lint of the sequencer |
| Magic 8.3 and Netgen 1.5 | the layout scripts, extraction and LVS |
| KLayout 0.30 | DRC inside signoff, and the layout pictures through its Python module |
| Tcl 8.6 with tcltest | bench post-processing, the extraction correction and their tests |
| ImageMagick 7 | the datasheet's plots |
| patch | the planted faults in tests/logic.test |

The sky130A PDK is expected under $PDK_ROOT.
