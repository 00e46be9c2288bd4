.subckt drv_ota VDD VSS INP INN OUT IB

* bias from the 5 uA into IB
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 5 uA
xmbn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode
xmbp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos diode for the sources

* bias filter
* the output source copies the diodes thirty times, so their noise reaches OUT
* unless its gate is filtered
xfilter_r pb bias VSS sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm; a pfet here turns off at ss_cold
xfilter_c1 VDD bias sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, two put the filter pole near 0.8 MHz
xfilter_c2 VDD bias sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, two put the filter pole near 0.8 MHz

* tail 80 uA and output source 150 uA, fingers equal to the diode
* the tail takes the diode itself. On the filtered node it followed the kick that
* the output source's gate charge leaves after a railed hold, and moved the offset
* through the window; its noise is common to the pair
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 16 units, 80 uA, off the filter
xmo OUT bias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ 30 units, 150 uA slews 5 pF

* input pair
* lvt for tail headroom at 0.45 V. The bodies sit at VDD, so the body effect lifts the
* common source and gives the pair its drain margin above the nmos mirror.
xm1 d1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ short, little gate capacitance on the summing node
xm2 d2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ as xm1

* mirror load
* The kit's nfets make three to five times the thermal noise of 4kT gm, so the mirror
* is degenerated and most of its noise current is the resistors' 4kT/R. The lvt
* devices give the resistors their 0.1 V and keep d1 within 40 mV of d2: with
* the pair's drains level, the tail current's noise hardly moves the output.
xm3 d1 d1 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt, short for little capacitance on d1
xm4 d2 d1 s4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ as xm3
xr3 s3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.5 $ about 2.6 kohm
xr4 s4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.5 $ as xr3

* second stage
* 150 uA puts the output pole with 5 pF and cin far enough above the reset crossing
xm6 OUT d2 VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1.5 nf=15 ad=26.1 as=26.1 pd=188.7 ps=188.7 $ wide for gm, 150 uA

* miller compensation
* The zero resistor's noise reaches OUT almost unfiltered, so it is only as large
* as the reset margin needs. 3.8 pF holds the crossing with the pair's gm doubled.
xrz d2 z VSS sky130_fd_pr__res_high_po_1p41 l=6 $ about 1.7 kohm, zero above the crossing
xcc1 z OUT sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8 $ 1.9 pF
xcc2 z OUT sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8 $ 1.9 pF
.ends
