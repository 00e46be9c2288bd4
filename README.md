# sukha-readout

A low-noise photocurrent readout channel for a SKY130 microcontroller. It reads an external InGaAs photodiode through a pad, integrates its current on a capacitive transimpedance amplifier (CTIA), amplifies the change by 1, 2 or 4 in a switched-capacitor stage that also holds it, and drives the held voltage into the 5 pF sampling capacitor of the on-chip ADC. It runs from one 1.71 to 1.89 V supply on sky130 1.8 V devices and cap_mim_m3_1 capacitors, and a SystemVerilog sequencer runs reset, integration and sampling.

The CTIA integrates on 1 to 16 units of 0.25 pF. The units that a gain code leaves out of the feedback path are switched onto the CTIA output as load, so the amplifier's noise bandwidth narrows as its gain rises. This is what lets the highest gain reach its noise limit. The CTIA and gain-stage arrangement descends from the interface CTIA and sensitivity-adjustment stage of Lee, Park, Lee and Kim, "Design of a Prototype 64-Channel ROIC for SWIR Imaging Sensor Applications", Section II (Circuit Implementation).

```
 detector  pad            CTIA                     gain stage, S/H            driver             ADC
  1 pF ---[]--- IN --+--|-\ ctia_ota    Cs 4/8/16 u  |-\ gain_ota   Cin 4 u  |-\ drv_ota
                     |  |  >----+-------||-----+----|  >----+-----||----+---|  >----+--- OUT -- 5 pF
          VREF ------)--|+/     |  int_bank    |    |+/     | Cfb 4 u  |   |+/     | Cf 4 u
                     |          |              |   VREFS    |          |  VREF     |
                     +--N u ----+              +---||-------+          +---||------+
                        16-N u on the output as load
 IBIAS -- bias -- 5 uA into each OTA
 CLK RST_N CSEL[3:0] GSEL[1:0] -- readout_ctrl -- RST_I RST_S SMP CS[3:0] GB GC VALID     (u = 0.25 pF)
```

## Results

Worst figure over the corners tt, ss_cold, ss_hot and ff_hot, and over the mismatch samples where a row has them, from spec/table.md of `.ci/run` on a clean clone of commit 47f9095 (2026-12-22; the run of commit 508a17b gave the same figures). Every figure is from the schematic with estimated wire loads; no block is drawn yet. Read noise is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_noise, 0.25 pF and 4x | at most 400 e- | 381.8 e- | ss_hot |
| read_noise_stretch | at most 250 e- | 381.8 e-, missed (stretch, gates nothing) | ss_hot |
| inl, 0.8 V at 0.25 pF and 1x | at most 0.2 %FS | 0.038 %FS | ss_hot |
| slope_match, 16 codes, 10 samples | at most 1 % | 0.257 % | tt, sample 5 |
| stage_gain_match, 1x 2x 4x, 10 samples | at most 1 % | 0.261 % | ss_hot, sample 10 |
| bias_error, 3 sigma of 30 samples | within 15 mV | -4.69 mV | ff_hot |
| settle, 0.8 V into 5 pF to 1 mV | at most 250 ns | 191.5 ns | ss_hot |
| power | at most 1.4 mW | 0.650 mW | tt |
| function_tt, against 0.25 pF | within 2 % | -0.81 % | tt |
| function_corners, against a kit unit | within 2 % | -1.05 % | ss_hot |
| ctia_stable, 112 states | at least 60 deg | 70.0 deg | ff_hot |
| gain_stable | at least 60 deg | 67.2 deg | ff_hot |
| driver_stable | at least 60 deg | 64.0 deg | ff_hot |
| logic_tests | 0 failures | 0 | Icarus |
| logic_reset | 0 unknowns | 0 | Icarus |
| model_agreement, logic_setup, logic_hold, logic_routed | | not measured, listed in signoff/pending | |

The last line of that run was `SIGNOFF OPEN`: every open item is in signoff/pending, and nothing is signed off. The logic bench checks the sequencer on its own (frame phases, the synchroniser and shadow register, VALID and reset). The bench around the model, the model itself, the OpenROAD flow and the layout of ctia_ota and int_bank are not built yet.

The unused units' load on the CTIA output is worth little in this first cut. At tt the read noise is 339.4 e- with them and 356.3 e- with them disconnected, and the reset kT/C reported beside it is 923.5 e- (`signoff sim signoff/readout.toml noise --corner tt` at commit 508a17b). The gain stage's 16 Cs units always load the CTIA output as well, so the bank adds at most 3.75 pF to the 4 pF that is there at every code.

The frame bench runs the whole channel under readout_ctrl in d_cosim: supply and references ramp together over 10 us, RST_N is released at 20 us, three blank frames pass, then a full-scale frame (10 nA, code 0, 1x), a dark frame, a dark frame at code 3 and 4x, and a lit frame there (6.25 nA). The output is held at VALID's falling edge. Each lit frame's held output is referred to the dark frame at the same code and gain, so the SMP pedestal (about 1 mV at 1x and 4 mV at 4x at tt, from the scratch transient in doc/failures/gain_net_sample_charge.rst) counts as offset, not gain. carry_pct is what the dark frame keeps of the full-scale one: 0.03 % at tt in `make` at commit 47f9095, where the held outputs were 0.4594 V blank, 1.2563 V full scale and 0.4596 V dark. doc/frame.png is drawn from that run.

![frame bench at tt](doc/frame.png)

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
| 20 | RST_I released |
| 25 | RST_S released; the 200-cycle window starts |

## Bench CPU time

CPU seconds of one run at tt, from `/usr/bin/time signoff sim signoff/readout.toml BENCH --corner tt --samples 0` at commit 508a17b, each including about 1 s of signoff's own start-up. CI runs every bench at four corners, offset with 30 mismatch samples and gains with 10 at each corner. The whole `.ci/run` of commit 47f9095 took 4 min 19 s of wall time and 30 min 41 s of CPU on 8 cores, against the 30 minutes of wall time that CI aims at.

| Bench | CPU at tt | Runs in CI |
|---|---|---|
| frame | 80 s | 4 |
| ctia_loop | 76 s | 4 |
| gains | 19 s | 40 |
| gain_loop | 6.2 s | 4 |
| offset | 5.7 s | 120 |
| noise | 4.5 s | 4 |
| settle | 4.1 s | 4 |
| inl | 3.4 s | 4 |
| driver_loop | 2.7 s | 4 |
| logic | 1.4 s | 1, and once more under its planted fault |

## Layout of the project

cells/ holds one block a file (leaves bias, ctia_ota, int_bank, gain_ota, gain_net, drv_ota and drv_net, which signoff lists as cells, and the parents ctia, gain_stage, driver and channel), benches/ the ngspice decks with their Tcl post-processing and benches/lib/measure.tcl, rtl/ the sequencer, tests/ the unit tests, the logic testbenches and the planted faults, signoff/ the configuration, the locked limits and the pending list, and doc/ the review table (doc/design_review.rst) and one note for each design failure met (doc/failures/, indexed in doc/failures.rst).

## Commands

| Command | Does |
|---|---|
| `make` | builds the sequencer and runs the whole channel at the typical corner under it (the frame bench), then prints the held outputs |
| `make test` | unit tests of the measurement code, sequencer lint, then `signoff run signoff/readout.toml` |
| `tclsh doc/plot_frame.tcl build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.dat` | redraws doc/frame.png from the last frame run |

`make test` is what CI runs (`.ci/run`), and it prints signoff/pending at the end.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and mismatch sample and judges each row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer inside the frame run (ivlng) |
| Verilator 5 | lint of the sequencer |
| Tcl 8.6 with tcltest | bench post-processing and its tests |
| ImageMagick 7 | doc/frame.png |

The sky130A PDK is expected under $PDK_ROOT.
