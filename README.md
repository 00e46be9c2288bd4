# sukha-readout

A low-noise photocurrent readout channel for a SKY130 microcontroller. It reads an external InGaAs photodiode through a pad, integrates its current on a capacitive transimpedance amplifier (CTIA), amplifies the change by 1, 2 or 4 in a switched-capacitor stage that also holds it, and drives the held voltage into the 5 pF sampling capacitor of the on-chip ADC. It runs from one 1.71 to 1.89 V supply on sky130 1.8 V devices and cap_mim_m3_1 capacitors, and a SystemVerilog sequencer runs reset, integration and sampling.

The CTIA integrates on 1 to 16 units of 0.25 pF. The units that a gain code leaves out of the feedback path are switched onto the CTIA output as load, so the amplifier's noise bandwidth narrows as its gain rises. They are its only output load: ctia_ota carries no fixed capacitance. In the noise bench of the run behind the results table the read noise at the highest gain rose by 15.3 to 17.5 % over the corners with the unused units disconnected (project row switched_units_share, at least 12 %). The CTIA and gain-stage arrangement descends from the interface CTIA and sensitivity-adjustment stage of Lee, Park, Lee and Kim, "Design of a Prototype 64-Channel ROIC for SWIR Imaging Sensor Applications", Section II (Circuit Implementation).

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

doc/datasheet.rst is the integrator's reference manual, with the pins, timing, operating conditions, electrical characteristics at every corner and the main curves. The table below gives the worst figure over the corners tt, ss_cold, ss_hot, ff_hot and ff_hot_low, and over the mismatch samples where a row has them, from spec/values.csv of `signoff run --only spec` on both configurations, run side by side on a clean clone of commit 13af276 after `make rtl layout` (2026-12-24). Every leaf of the channel is drawn, and every bench simulated its extraction (gain_ota and drv_net on signoff's own, the other five on the project's). signoff words every verdict of signoff/readout.toml "on the schematic", because that configuration is of kind models, and the only cells it names as simulated from a SPICE netlist are the kit's sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_2 that drive the logic pins and the ADC switch in the benches. Later commits changed the layout scripts without changing a shape (the GDS of every leaf XORs empty against that run's), the settle post's kick check, as the next paragraph says, and the bench of gain_net_match, which now runs the gains deck. The clean-clone `.ci/run` of commit c01d06e gave the same figures on both configurations (the worst of every row below and the noise bench's figure at every corner compared), with the settle figures at every corner, gain_net_match from its new bench, and the flow's figures, which the `.ci/run` of commit b841522 had not given because the OpenROAD flow stopped there under the make flags that reached it (doc/failures/make_test_flow_jobs.rst). Both rows come from the run of c01d06e in the table. Read noise is an estimate from .noise in the two sampling states, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_noise, 0.25 pF and 4x | at most 400 e- | 346.6 e- | ff_hot |
| read_noise_stretch | at most 250 e- | 346.6 e-, missed (stretch, gates nothing) | ff_hot |
| switched_units_share (project row), rise of the read noise with the unused units disconnected | at least 12 % | 15.3 % | ss_cold |
| inl, 0.8 V at 0.25 pF and 1x | at most 0.2 %FS | 0.052 %FS | ff_hot_low |
| slope_match, 16 codes, 10 samples | at most 1 % | 0.709 % | ff_hot, sample 9 |
| stage_gain_match, held 1x 2x 4x, 10 samples | at most 1 % | 0.233 % | ff_hot, sample 5 |
| bias_error, 3 sigma of 30 samples | within 15 mV | -3.97 mV | ss_hot |
| settle, 0.8 V into 5 pF to 1 mV, with the ADC kicks | at most 250 ns | 210.0 ns | ff_hot_low |
| power | at most 1.4 mW | 1.088 mW | tt |
| function_tt, against 0.25 pF | within 2 % | -0.697 % | tt |
| function_corners, against a kit unit | within 2 % | -0.886 % | ff_hot |
| overload_carry (project row), first dark frame after 25 nA at N = 1 and 4x | at most 0.1 % | 0.089 % | ff_hot_low |
| ctia_stable, 112 states | at least 60 deg | 62.1 deg | ff_hot |
| gain_stable | at least 60 deg | 72.9 deg | ff_hot |
| driver_stable | at least 60 deg | 67.6 deg | ff_hot |
| model_agreement, 2.5, 5 and 10 nA at N = 1 and 1x | at most 1 % | 0.170 % | ss_hot |
| model_sweep_slope (project row), 48 settings on the fitted model | at most 1 % | 0.877 % | ff_hot, code 0 at 2x |
| model_sweep_inl (project row), 48 settings on the fitted model | at most 0.2 %FS | 0.0041 %FS | ss_hot |
| logic_tests | 0 failures | 0 | Icarus |
| logic_reset | 0 unknowns | 0 | Icarus |
| logic_setup, slow and fast, 5 % derate | at least 0 ns | 68.03 ns | OpenROAD flow |
| logic_hold, slow and fast, 5 % derate | at least 0 ns | 0.124 ns | OpenROAD flow |
| logic_routed | 0 violations | 0 | OpenROAD flow |
| ctia_ota_stable (signoff/core.toml) | at least 60 deg | 62.1 deg | ff_hot |
| int_bank_match (signoff/core.toml), 10 samples | at most 1 % | 0.453 % | tt, sample 5 |
| gain_ota_stable (signoff/core.toml) | at least 60 deg | 72.9 deg | ff_hot |
| gain_net_match (signoff/core.toml), 10 samples | at most 1 % | 0.210 % | tt, sample 5 |
| drv_ota_stable (signoff/core.toml) | at least 60 deg | 67.6 deg | ff_hot |
| drv_net_settle (signoff/core.toml) | at most 250 ns | 210.0 ns | ff_hot_low |
| bias_power (signoff/core.toml), from a 6 us transient | at most 1.4 mW | 1.094 mW | tt |

In the spec run of commit 13af276 the settle bench of both configurations gave no value at ss_cold: the post's check that the ADC's kick had happened asked for 0.3 V, and the extracted driver held the up kick to 0.2996 V there. The check now asks for 0.2 V (doc/failures/settle_kick_check.rst), and the `.ci/run` of commit c01d06e reads 162.96 ns at ss_cold. Every row is met at every corner it is held at. All seven rows of signoff/core.toml were met, each on its leaf drawn with every other leaf drawn too, and that `.ci/run` ended `SIGNOFF OPEN core` on the planted fault below alone, with the other three layout faults caught (bank_group_seven_units, bank_unit_miswired and gain_unit_miswired), and caught all eight planted faults of signoff/readout.toml. signoff/pending keeps the planted fault bank_units_exchanged, which no check can catch because an exchange of two identical units between groups leaves the extracted netlist unchanged, and two rows of the project's own that start with 'tool:', for the extractions of gain_ota and drv_net that signoff refuses (Layout).

The layouts cost up to 0.15 % of held gain and a few degrees of margin against the schematics of commit 4c81f1d: function_tt moved from -0.571 to -0.697 % and function_corners from -0.738 to -0.886 %, mostly through the gain stage's 1x gain and the driver's gain (the model bench fits 0.99898 against 0.99938 and 0.99896 against 0.99962 at tt), gain_stable lost 2.7 deg at ff_hot and driver_stable 2.1 deg, and overload_carry rose from 0.077 to 0.089 % at ff_hot_low through the wiring of gain_ota's sink.

The CTIA carries no fixed load. Its redesign aimed at 360 e- of read noise and 63 deg of CTIA phase margin at every corner. The read noise reaches 346.6 e- at worst on the extracted channel. The phase margin missed its aim: 62.09 deg at ff_hot on the extracted channel (62.14 deg on the schematics of the other blocks), worst at the 4 pF code integrating at 4x, after the attempts that doc/failures/ records. Longer NMOS cascodes gave 60.5 deg (ctia_cascode_length) and a pair of standard threshold 62.4 deg with its tail out of saturation at ss_cold (ctia_regular_pair). Cascodes of 0.75 um brought 64.2 deg (ctia_open_loop_gain), and the wider pcas diode that brought inl back under 0.2 %FS at 1.71 V and 85 C then took it to 62.1 deg, where a diode wider still gave 58.7 deg (ctia_output_headroom). The design kept meets 400 e- and every other row, the 60 deg row at every corner and crossing included.

The read noise by corner, with the figure for the unused units disconnected, the reset kT/C reported beside it and the breakdown by block, is in the datasheet. At ff_hot, the worst corner, the CTIA sinks make 230.7 e-, the CTIA input pair 174.1 e-, the gain stage 115.0 e-, the rest of the CTIA 93.0 e-, the pad 85.3 e-, the driver 61.7 e- and the bank's open select switches 53.7 e-.

The frame bench runs the whole channel under readout_ctrl in d_cosim: supply and references ramp together over 10 us, RST_N is released at 20 us, three blank frames pass, then a dark frame, a full-scale frame (10 nA, code 0, 1x), a dark frame, then at code 0 and 4x a dark frame, a lit frame (2.5 nA), an overload window (25 nA) and two dark frames, and last a dark and a lit frame at code 3 and 4x (6.25 nA). The ADC is a kit transmission gate driven from VALID and 5 pF, precharged between samples to the end of the range away from the next held output, so OUT takes the kick of every sample. The output is held at VALID's falling edge, and each lit frame is referred to the dark frame at the same code and gain. carry_pct (the second dark frame against the first, in percent of full scale) was 0.005 % at tt and 0.007 % at worst (ff_hot_low), overload_carry_pct 0.065 % at tt, and drift_mv (the last blank frame against the first valid dark frame) -0.005 mV at tt. doc/frame.png is drawn from the tt run.

![frame bench at tt](doc/frame.png)

## Model and sweep

model/channel_model.sv is a real-number SystemVerilog model of the channel that runs in Icarus: the CTIA integrating on the fitted capacitance of each code with its level-dependent open-loop gain, lag, leakage, release step and swing limits, the clamp, the gain stage's held gain, lag and pedestals at 1x, 2x and 4x, and the driver. It reads its parameters from a text file of `name value` lines (`+params=FILE`, model/nominal.params by default), and a missing, unknown or garbled entry stops it. The model bench (model/fit.tcl, a command bench of signoff/readout.toml) simulates the channel's blocks at each corner through signoff's netlist, fits the parameters, runs the model and the transistor channel at 2.5, 5 and 10 nA at N = 1 and 1x and prints err_pct, then sweeps the fitted model over all 48 gain settings and prints the worst slope error and INL, which two project rows hold to the specification's 1 % and 0.2 %FS. `make sweep` runs it at every corner and writes every setting's figures to doc/sweep.rst (last run at commit f41fc2d on the extracted channel, worst slope error -0.877 % at ff_hot, code 0 at 2x), and doc/sweep.png plots them. On the schematics of commit 4c81f1d the worst was -0.779 % at ff_hot, code 0 at 4x. The fits of the two runs at tt differ mostly in the held gain of the gain stage at 1x (0.99898 against 0.99938) and in the driver's gain (0.99896 against 0.99962), which the wiring of the drawn gain_net and drv_net lowers.

The sweep first read -1.40 % at code 0 and 4x at ff_hot_low. The CTIA's lag at code 0 had not built up when the clamp came 0.5 us after its release, and the 4x loop's held lag and finite gain added to it. RST_I is now released at cycle 18, 0.7 us before the clamp, and the 2x and 4x Cs groups carry trims of +0.2 % and +0.45 % (doc/failures/model_sweep_slope.rst, doc/failures/ctia_release_carry.rst, review finding M1). That lag of 331 ns came from the CTIA's former fixed load. Without it the model bench fits 84 to 113 ns at code 0, so the release at cycle 18 leaves about 0.2 % of it unbuilt at the clamp. The trims stay, because they answer the 2x and 4x loops' own held lag (51 to 90 ns at 4x) and finite gain, not the CTIA's lag.

The trims were set on the schematic, so they were checked again on the extracted gain_net, with every other leaf extracted too. The gains bench on the nominal sample at every corner (`signoff sim signoff/readout.toml gains --samples 0` at commit f41fc2d) read these held stage errors:

| Corner | 1x | 2x | 4x |
|---|---|---|---|
| tt | -0.152 % | -0.039 % | +0.109 % |
| ss_cold | -0.150 % | -0.029 % | +0.144 % |
| ss_hot | -0.166 % | -0.052 % | +0.071 % |
| ff_hot | -0.178 % | -0.093 % | +0.038 % |
| ff_hot_low | -0.185 % | -0.068 % | +0.039 % |

On the schematic at tt they were -0.110, +0.009 and +0.106 %. The extraction lowers all three by about 0.04 %, mostly through 1.0 fF between SUM and OUT, which adds to Cfb, and raises 4x again through 3.7 fF between top_c and VIN. The trims exist so that code 0 holds the same slope at 2x and 4x as at 1x. In the sweep above it does: at ff_hot, the worst corner, code 0 reads -0.871, -0.877 and -0.854 % at 1x, 2x and 4x. Smaller trims would leave 2x and 4x lower than 1x and larger ones higher, so the trims stay at 4 and 14 fF. The common part of the error has no trim, since group a alone sets 1x.

## Sequencer and flow

rtl/readout_ctrl.sv is checked by three Icarus testbenches (doc/sequencer.rst): the frame table alone, the sequencer with the model behind it, which changes codes and gains at every cycle position and on the latching edges and checks every held output against G I T / (N C), and the reset test, which fails on any unknown output. Six planted slips in the sequencer (tests/faults/) are caught by logic_tests in signoff, and tests/logic.test applies them too. flow/run.tcl takes readout_ctrl through the stock OpenROAD flow on sky130hd with the slow and fast libraries, a 5 % derate and the constraints of flow/constraint.sdc, and prints the worst setup and hold slack and the routing and DRC violations.

## Layout

Every leaf of the channel is drawn by a short Magic script, layout/CELL.tcl, over layout/draw.tcl (boxes, vias, pins, device cells, the capacitor arrays and their dummy rings) and layout/rows.tcl (rows of interdigitated transistors with their lines and trunks), with the kit's device generators for the devices and the wires drawn by the scripts. signoff/core.toml (kind analog) holds each leaf to zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, an extraction and one row of its own, and every bench of both configurations simulates the extracted leaves.

| Block | Area | Drawn as |
|---|---|---|
| int_bank | 12,229 um^2 | sixteen 0.25 pF units in a 4 x 4 array inside a dummy ring, the 8-unit group in the two inner columns and the groups of 1, 1, 2 and 4 about the same centroid, bottom plates on OUT, plate switches and select inverters beside the array |
| ctia_ota | 29,613 um^2 | input pair, sinks and sources each interdigitated about one centroid with dummies, the sinks' poly degeneration beside them, guard rings, no capacitor at the output |
| gain_net | 31,128 um^2 | the Cs groups of 4, 4 and 8 units and the 4 Cfb units in one 5 x 4 array inside a 7 x 6 dummy ring, Cfb down the middle column, group c beside it and groups a and b in the outer columns about one centroid; Cs bottom plates on VIN joined in metal2 under the plates, Cfb bottom plates on OUT; SUM and the top plates leave over the dummies with a VSS shield between the c column's VIN contacts and Cfb; trims above their groups; switch bands beside the array and the local logic in rows below it, the hold-off parts in the last row |
| gain_ota | 31,226 um^2 | load and second-stage row, input pair as 14 interdigitated fingers with dummies, tail row with the diode between two runs of nine copies closed by dummies, zero resistor, filter transistor and sink, then the Miller array (3 x 3) and the filter array (4 x 2) of 1 pF units; a VSS trunk between the sink's filtered gate and OUT |
| drv_net | 6,604 um^2 | the 4 Cin and 4 Cf units in rows VIN, OUT, OUT, VIN inside a ring of 16 dummies, about one centroid; SUM joins the top plates in the row gaps and crosses no VIN or OUT wiring; reset switch beside the array |
| drv_ota | 15,302 um^2 | input pair as two-finger units A B B A with dummies on the tail, PMOS row of tail, diode and output source with dummy fingers, NMOS mirror halves A B B A around their degeneration resistors, Miller and filter capacitors as side-by-side pairs, the filter resistor as four straight 25 um segments in series; wide OUT lines and trunk |
| bias | 2,174 um^2 | the four upper units two to a device, back to back on VDD, in the order of the CTIA, diode, gain-stage and driver copies, each cascode a device of its own closed by dummies |

The seven leaves cover 128,276 um^2, the sum of their bounding boxes from the GDS that `make layout` writes. The channel's own floorplan and the wiring between its leaves are not drawn, so that sum is a lower bound of the channel's area. The bias block is not in common centroid: four single-finger units in a row cannot share one centroid, and the cascodes cannot be interdigitated because their sources are on different nets. doc/CELL.png is generated by doc/plot_layout.py from the built GDS of each leaf.

| int_bank | ctia_ota | gain_net | gain_ota |
|---|---|---|---|
| ![int_bank](doc/int_bank.png) | ![ctia_ota](doc/ctia_ota.png) | ![gain_net](doc/gain_net.png) | ![gain_ota](doc/gain_ota.png) |

| drv_net | drv_ota | bias |
|---|---|---|
| ![drv_net](doc/drv_net.png) | ![drv_ota](doc/drv_ota.png) | ![bias](doc/bias.png) |

The drawn leaves are signed off on the project's own extraction where signoff takes it (`extracted` in signoff/core.toml and signoff/readout.toml): int_bank, ctia_ota, gain_net, drv_ota and bias. layout/pex.tcl extracts each cell flat in Magic, with a lone kit unit of every MIM size in it, and layout/pex_netlist.tcl removes, once for each MIM device, the plate-to-plate coupling that Magic gives a lone unit of its size (11.4 fF for a 0.25 pF unit, 43.5 fF for a 1 pF unit), because the sky130A extraction counts the top-plate contact over the bottom plate as wiring beside a model that already holds the whole unit. On Magic's netlist as it stands, slope_match read 6.25 % at tt. Every other wiring capacitance is kept, and devices and inner nets take their schematic names so that the benches can probe them. doc/failures/int_bank_mim_extraction.rst has the details.

signoff refuses the project's extraction of gain_ota and drv_net, which are mostly MIM units, because with the double count taken off they hold less than half of the capacitance that Magic finds (479.6 of 1,221 fF and 56.1 of 147.5 fF). Both are therefore simulated on signoff's own extraction, which keeps the double count: gain_ota's Miller and filter capacitors carry about 4.4 % too much, and drv_net's Cin and Cf each about 46 fF too much, which leaves the driver's gain Cin/Cf unchanged. signoff/pending lists both under 'tool:'. As the own check that stands in, the decks that `signoff sim` wrote at commit 13af276 were rerun in plain ngspice with the project's netlist of the refused leaf put into their cells.spice, and the bench's post read the result. This check is not part of CI.

| Bench | Corner | Leaf | signoff's extraction | project's extraction |
|---|---|---|---|---|
| gain_loop | tt | gain_ota | 88.76 deg | 88.69 deg |
| gain_loop | ff_hot | gain_ota | 72.86 deg | 71.90 deg |
| frame, overload_carry | ff_hot_low | gain_ota | 0.0890 % | 0.0831 % |
| settle | tt | drv_net | 154.24 ns | 156.78 ns |
| settle | ff_hot_low | drv_net | 209.97 ns | 202.22 ns |
| driver_loop | tt | drv_net | 74.19 deg | 73.67 deg |

## Crossings

`make crossings` runs every analog bench once, on the nominal sample, at the four crossings of the specification's ranges that the locked corners leave out (ss, -40 C, 1.71 V, passives low; ff, -40 C, 1.89 V, passives low; tt, 85 C, 1.71 V, passives high; tt, -40 C, 1.89 V, passives low), outside CI. doc/crossings.rst is written by it and records the run of commit 13af276 on the extracted channel. Two runs gave no figures there, and the record lists both. The settle bench at ss, -40 C stopped at the post's kick check of that commit (an up kick of 0.2885 V against 0.3 V), and the post of the final commit, run again on that run's data, reads 126.22 ns. The noise bench at tt, 85 C, 1.71 V stopped in ngspice: its held-gain transient ends with 'timestep too small' at node ibias at the RST_S release, under the compatibility mode hsa that signoff sets. The same deck runs through with the transient's gear method in a scratch copy, where it reads 335.4 e- of read noise and a switched units' share of 15.6 %. This stays open (doc/failures/noise_crossing_timestep.rst). Every other held row was met at every crossing. The worst figures there were 0.051 %FS of inl, 195.3 ns of settling and 0.087 % of overload_carry at tt, 85 C, 1.71 V with passives high, 60.91 deg of CTIA phase margin at ff, -40 C, 1.89 V with passives low, and 66.3 deg of driver phase margin at ss, -40 C, 1.71 V. The switched units' share there was at least 17.3 % where the noise bench ran.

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

CPU seconds (user and system) of one run at tt, from `/usr/bin/time signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` on commit 4827e96 with the layouts built, four benches at a time on 8 cores (the frame bench of commit f41fc2d, with the same circuits, alone). Each figure includes signoff's own start-up, in which `signoff sim` extracts the seven drawn leaves, about 13 s of CPU; `signoff run` extracts them once for all its benches. The model bench runs its eight fit decks side by side, so its 116 s of CPU take 60 s of wall time. The flow bench was timed with `/usr/bin/time signoff sim signoff/readout.toml flow` in the first batch of the same session.

| Bench | Configuration | CPU at tt | Runs in CI |
|---|---|---|---|
| frame | readout | 377 s | 5 |
| flow | readout | 132 s | 1 |
| model | readout | 116 s | 5, and 5 more under the seven-unit fault |
| ctia_loop | readout | 115 s | 5 |
| core_loop | core | 69 s | 5 |
| noise | readout | 48 s | 5 |
| gains | readout | 43 s | 40 |
| stage_core, the gains deck | core | 43 s | 10 |
| bank | core | 42 s | 10, and 10 more under the seven-unit fault |
| gain_core_loop | core | 26 s | 5 |
| inl | readout | 24 s | 5 |
| gain_loop | readout | 23 s | 5, and 5 more under its planted fault |
| offset | readout | 21.5 s | 120 |
| bias_core | core | 20 s | 1 |
| driver_core_loop | core | 17.5 s | 5 |
| driver_loop | readout | 17 s | 5 |
| driver_core | core | 16 s | 5 |
| settle | readout | 15 s | 5 |
| logic | readout | 7.3 s | 1, and six more under the planted sequencer slips |

The extracted leaves first made every bench two to four times slower, because Magic extracts each finger of a transistor as a device of its own. layout/pex_netlist.tcl now joins the fingers of each transistor back into one multi-finger instance, as the schematic writes it, which took the five leaves on the project's extraction from 499 device instances to 276, MIM units and resistors included. gain_ota and drv_net, on signoff's own extraction, keep their fingers. The gains deck steps at most 40 ns on its code ramps and 80 ns in its frames (10 and 20 ns before), which moved no figure by more than 0.002 % at tt. `make test` runs the two configurations at once, so that the fault runs of each, which keep few cores busy, overlap the benches of the other. In the clean-clone `.ci/run` of commit c01d06e on 8 cores (2026-12-24), the two configurations ran side by side: signoff/core.toml took 32 s of drc, 259 s of spec and 144 s of faults, and signoff/readout.toml 660 s of spec and 129 s of faults, with the flow bench among them, and the whole `.ci/run`, package installation included, took 14 min 0 s. The clean-clone `.ci/run` of commit b841522, whose flow bench stopped early (doc/failures/make_test_flow_jobs.rst), had taken 25 min 23 s with 1,179 s of readout spec; what else ran on the machine then was not recorded. The `.ci/run` of commit b8fb481, before the leaves were drawn, took 33 min 11 s.

## Layout of the project

cells/ holds one block a file (leaves bias, ctia_ota, int_bank, gain_ota, gain_net, drv_ota and drv_net, which signoff lists as cells, and the parents ctia, gain_stage, driver and channel), layout/ the Magic scripts of the seven leaves, their shared procs and the extraction, benches/ the ngspice decks with their Tcl post-processing and benches/lib/measure.tcl, rtl/ the sequencer, model/ the real-number model, its nominal parameters, the model bench and the sweep's report writer, flow/ the OpenROAD flow's configuration, constraints and script, tests/ the unit tests, the logic testbenches and the planted faults, signoff/ the two configurations (readout.toml of kind models, core.toml of kind analog), the locked limits (column.limits.toml among them, for the column of sixteen channels that is not built yet) and the pending list, crossings/ the configuration and script of the crossings, and doc/ the datasheet (doc/datasheet.rst) with its plots and their generators, the sequencer reference (doc/sequencer.rst), the sweep record (doc/sweep.rst), the review table (doc/design_review.rst), the crossings record and one note for each design failure met (doc/failures/, indexed in doc/failures.rst).

## Commands

| Command | Does |
|---|---|
| `make` | builds the sequencer and the layouts and runs the whole channel at the typical corner under it (the frame bench), then prints the held outputs |
| `make layout` | draws the seven leaves in Magic, checks their DRC and writes their extracted netlists into build/layout |
| `make test` | unit tests of the measurement, extraction, model and flow code and the sequencer's planted slips, sequencer lint, the layouts, then `signoff run` on every configuration in signoff/, all at once |
| `make crossings` | every analog bench at the four crossings, written to doc/crossings.rst (outside CI) |
| `make sweep` | the model bench at every corner, one after another, and every gain setting's slope error and INL written to doc/sweep.rst (outside CI) |
| `make flow` | readout_ctrl through the stock OpenROAD flow into build/flow, printing its slack and violations |
| `tclsh doc/plot_frame.tcl build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.dat` | redraws doc/frame.png from the last frame run |
| `tclsh doc/plot_noise.tcl RUN/noise/ff_hot/post.log ff_hot` | redraws doc/noise.png from a noise run |
| `tclsh doc/plot_transfer.tcl RUN/inl/tt tt` | redraws doc/transfer.png from an inl run |
| `tclsh doc/plot_settle.tcl RUN/settle/tt tt` | redraws doc/settle.png from a settle run |
| `tclsh doc/plot_sweep.tcl build/sweep` | redraws doc/sweep.png after `make sweep` |
| `$PYTHON_EXE doc/plot_layout.py build/layout/CELL.gds doc/CELL.png` | redraws a layout picture |

RUN stands for a run's spec folder, such as build/signoff/readout/spec after `make test`. The plots in doc/ were drawn from the run of the results table, except doc/sweep.png (the `make sweep` run of commit f41fc2d, with the same circuits) and the layout pictures (the GDS of `make layout`).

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
