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

* tail 40 uA and output source 150 uA, fingers equal to the diode
xmt tail bias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 8 units, 40 uA
xmo OUT bias VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ 30 units, 150 uA slews 5 pF

* input pair
* lvt for tail headroom at 0.45 V. The bodies sit at VDD, so the body effect lifts the
* common source and gives the pair its drain margin above the nmos mirror.
xm1 d1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ lvt, wide for gm and matching
xm2 d2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ as xm1

* mirror load
* narrow and long, so its gm and its noise stay below the pair's. It runs denser than
* the second stage, which costs a millivolt or two of offset at the output
xm3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gm for low noise
xm4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm3

* second stage
* 150 uA puts the output pole with 5 pF and cin far enough above the reset crossing
xm6 OUT d2 VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1.5 nf=15 ad=26.1 as=26.1 pd=188.7 ps=188.7 $ wide for gm, 150 uA

* miller compensation
* about 4 kohm puts the zero in the left half plane, above the crossing
xrz d2 z VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ about 4 kohm
xcc z OUT sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8 $ 1.9 pF for the noise and the slew budget

* wire
cw_tail tail VSS 3f
cw_d2 d2 VSS 3f
cw_out OUT VSS 5f
.ends
