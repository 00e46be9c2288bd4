.subckt gain_ota VDD VSS INP INN OUT IB

* bias diode, 5 uA
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 5 uA

* tail, three copies of the diode for 15 uA
xmt1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb

* input pair, wide for near weak inversion at 7.5 uA a side
xm1 first INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, near weak inversion at 7.5 uA
xm2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xm1

* mirror load
* lvt, so the pair's drains sit near 1.2 V; a standard pfet puts them 0.06 V from triode at ss_cold
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt for the pair drain margin
xm4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xm3

* second stage at the load's current density, 40 uA
xm5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ load current density, 40 uA

* output sink, eight diode copies, long for gain down to 0.34 V
xms1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xms8 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb

* miller compensation
* 4 pF sets 60 deg with beta = 1 into the 5.3 pF of reset at 4x; 3 kohm puts the zero in the left half plane
xrz first zero VSS sky130_fd_pr__res_high_po_0p35 l=2 $ about 3 kohm
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, four make the miller capacitor
xcc2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, four make the miller capacitor
xcc3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, four make the miller capacitor
xcc4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, four make the miller capacitor

* wire
cw_first first VSS 3f
cw_out OUT VSS 5f

.ends gain_ota
