.subckt gain_ota VDD VSS INP INN OUT IB

* bias diode, 5 uA
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 5 uA

* tail, six copies of the diode for 30 uA
xmt1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt5 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt6 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb

* input pair, wide for near weak inversion at 15 uA a side
xm1 first INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=5.8 pd=44 ps=44 $ wide, near weak inversion at 15 uA
xm2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=5.8 pd=44 ps=44 $ as xm1

* mirror load
* lvt, so the pair's drains sit near 1.2 V; a standard pfet puts them 0.06 V from triode at ss_cold
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt for the pair drain margin
xm4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xm3

* second stage at the load's current density, 100 uA
xm5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ load current density, 100 uA

* output sink, twenty times the diode, long for gain down to 0.34 V
xms OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ twenty times xmb

* miller compensation
* 3 pF gives the 4x loop the bandwidth that keeps its lag small when smp opens,
* and the 100 uA second stage keeps 60 deg with beta = 1 into the reset load;
* 2 kohm puts the zero in the left half plane
xrz first zero VSS sky130_fd_pr__res_high_po_0p35 l=1.2 $ about 2 kohm
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, three make the miller capacitor
xcc2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, three make the miller capacitor
xcc3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, three make the miller capacitor

* wire
cw_first first VSS 3f
cw_out OUT VSS 5f

.ends gain_ota
