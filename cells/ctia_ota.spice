.subckt ctia_ota VDD VSS INP INN OUT IB

* bias reference
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching at 5 uA
xpbias_sink pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, 0.24 V vdsat at 5 uA

* cascode gate bias
xncas_source ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, puts the fold nodes near 0.29 V
xpcas_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, leaves the sources 0.1 V above vdsat
xpcas_sink pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode

* tail gate filter
* the tail copies pbias 22 times, and its current noise reaches IN through the
* gate capacitance of xinput_n, so pbias is filtered near 20 kHz (0.6 Mohm, 13 pF).
* its 8 us time constant must settle within the three blank frames after reset
xfilter_r0 pbias VDD f1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.3 Mohm; at w=0.42 the ss model bin has a negative pclm at -40 C
xfilter_r1 f1 VDD ptail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xfilter_r0
xfilter_c0 VDD ptail VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ 3.3 pF of inverted gate
xfilter_c1 VDD ptail VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ as xfilter_c0
xfilter_c2 VDD ptail VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ as xfilter_c0
xfilter_c3 VDD ptail VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ as xfilter_c0

* input pair
xtail tail ptail VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=2 nf=22 ad=12.76 as=12.76 pd=100 ps=100 $ 22 units, 108 uA
xinput_p fold1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=14.5 pd=110 ps=110 $ 100 um2 for flicker, body on source for tail headroom
xinput_n fold2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=14.5 pd=110 ps=110 $ as xinput_p

* folded cascode
xsource_1 top1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ 2 units, 10 uA keeps the sink current low
xsource_2 top2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ as xsource_1
xcascode_p1 mirror pcas top1 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ 0.11 V vdsat for the 1.39 V swing
xcascode_p2 OUT pcas top2 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ as xcascode_p1
xcascode_n1 mirror ncas fold1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20 ps=20 $ short, keeps the fold pole high
xcascode_n2 OUT ncas fold2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20 ps=20 $ as xcascode_n1
xsink_1 fold1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=4 nf=13 ad=7.54 as=7.54 pd=60 ps=60 $ 0.18 V vdsat, long for flicker, gates set the mirror pole
xsink_2 fold2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=4 nf=13 ad=7.54 as=7.54 pd=60 ps=60 $ as xsink_1

* wire
cw_out OUT VSS 5f
cw_mirror mirror VSS 3f
cw_fold1 fold1 VSS 2f
cw_fold2 fold2 VSS 2f
.ends
