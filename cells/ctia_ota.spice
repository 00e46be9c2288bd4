.subckt ctia_ota VDD VSS INP INN OUT IB

* bias reference
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching at 5 uA
xpbias_sink pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, 0.24 V vdsat at 5 uA

* cascode gate bias
xncas_source ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=4 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ splits the 0.45 V start between sinks and cascodes, 56 mV or more each
xpcas_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, leaves the sources 0.1 V above vdsat
xpcas_sink pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode

* tail gate filter
* the tail copies pbias 22 times, and its current noise reaches IN through the
* gate capacitance of xinput_n, so pbias is filtered near 40 kHz (0.3 Mohm, 13 pF).
* It must settle within the three blank frames after reset. Its resistor is a
* channel whose gate drive is low while VDD ramps, so the time constant after
* power-up is longer than the small-signal 4 us
xfilter_r0 pbias VDD ptail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.3 Mohm; at w=0.42 the ss model bin has a negative pclm at -40 C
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
xsink_1 fold1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=8 nf=18 ad=13.05 as=13.05 pd=108 ps=108 $ 0.25 V vdsat hot for low gm, 720 um2 for flicker
xsink_2 fold2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=8 nf=18 ad=13.05 as=13.05 pd=108 ps=108 $ as xsink_1

* output load
* the wideband noise that the clamp freezes across Cs falls with the load on OUT
xload1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF unit, twelve set the noise bandwidth
xload2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
xload12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ as xload1
.ends
