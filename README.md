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
