.subckt ctia_ota VDD VSS INP INN OUT IB

* bias reference
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2, its flicker reaches the tail and the sinks below the filters
xpbias_sink pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit, 0.24 V vdsat at 5 uA

* sink gate bias
* the sinks copy two tail units, so the folded branch current (sinks less half
* the tail) follows the tail. Their gate takes the filtered ptail because pbias
* noise above the mirror pole no longer cancels between the two sinks
xnbias_source nbias ptail VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ 2 units, 10 uA
xnbias_diode nbias nbias nbias_deg VSS sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=4.06 pd=32 ps=32 $ 6.5 times less than a sink

* diode degeneration
* thirteen units against the sinks' two, so the ratio holds over temperature
xnbias_deg1 nbias_deg nbias_deg1 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ sink resistor unit, 300 ohm
xnbias_deg2 nbias_deg1 nbias_deg2 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg3 nbias_deg2 nbias_deg3 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg4 nbias_deg3 nbias_deg4 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg5 nbias_deg4 nbias_deg5 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg6 nbias_deg5 nbias_deg6 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg7 nbias_deg6 nbias_deg7 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg8 nbias_deg7 nbias_deg8 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg9 nbias_deg8 nbias_deg9 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg10 nbias_deg9 nbias_deg10 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg11 nbias_deg10 nbias_deg11 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg12 nbias_deg11 nbias_deg12 VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xnbias_deg13 nbias_deg12 VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1

* cascode gate bias
xncas_source ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit
xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=4 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ splits the 0.45 V start between sinks and cascodes
xpcas_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the former width, so the sources keep less vds and the output reaches 1.3 V at 1.71 V and 85 C; at 4 um the 4 pF code fell to 58.7 deg
xpcas_sink pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode

* tail gate filter
* the tail copies pbias 21 times, and its current noise reaches IN through the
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
xtail tail ptail VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=2 nf=21 ad=12.76 as=12.76 pd=96 ps=96 $ 21 units, 103 uA; a 22nd costs 3 deg at the 4 pF code
xinput_p fold1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.6 nf=20 ad=29 as=29 pd=220 ps=220 $ wide, near weak inversion so its gm is well above the sinks'; lvt for tail headroom, body on source. Its drain conductance sets the fold node resistance and falls fast with length, but each 0.1 um adds about 60 fF on IN
xinput_n fold2 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.6 nf=20 ad=29 as=29 pd=220 ps=220 $ as xinput_p

* folded cascode
* the output mirror is the pmos pair on top, so the sinks' large gates sit on a
* bias node and put no pole in the signal path. OUT carries no fixed load: the
* 4 pF code keeps its margin without one
xsource_1 top1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ lvt, keeps the mirror node above the fold cascodes at ss_cold
xsource_2 top2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10 ps=10 $ as xsource_1
xcascode_p1 mirror pcas top1 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ 0.11 V vdsat for the 1.39 V swing
xcascode_p2 OUT pcas top2 VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ as xcascode_p1
xcascode_n1 mirror ncas fold1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.75 nf=4 ad=2.32 as=2.32 pd=20 ps=20 $ l=0.75 for output resistance; at l=1 the 4 pF code kept 62.8 deg at ff_hot, at l=2 the fold pole cost 5 deg
xcascode_n2 OUT ncas fold2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.75 nf=4 ad=2.32 as=2.32 pd=20 ps=20 $ as xcascode_n1
xsink_1 fold1 nbias deg1 VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=8 ad=26.4 as=26.4 pd=190 ps=190 $ 62 uA; 0.13 V vdsat under 36 mV of degeneration; longer sinks load the fold nodes and cost phase at the 4 pF code
xsink_2 fold2 nbias deg2 VSS sky130_fd_pr__nfet_01v8 w=182 l=4 nf=8 ad=26.4 as=26.4 pd=190 ps=190 $ as xsink_1

* sink degeneration
* 600 ohm under each sink: the resistor makes less noise than the same drop
* spent on vdsat and cuts the sinks' flicker
xsink_deg_1a deg1 deg1m VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xsink_deg_1b deg1m VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xsink_deg_2a deg2 deg2m VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
xsink_deg_2b deg2m VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.4 $ as xnbias_deg1
.ends
