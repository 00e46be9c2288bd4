.subckt gain_ota VDD VSS INP INN OUT IB

* bias diode, 5 uA
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 5 uA

* bias filter for the output sink
* the sink copies the diode twenty times, so the diode's noise reaches OUT unless
* its gate is filtered well below the reset crossover. The pole stays near 0.3 MHz
* so that the kick an overload leaves on the sink's gate decays within the reset.
* The sink leaves deep triode when the output recovers from a rail, and its gate
* charge lands here, so the capacitor is large and the resistor short
xfilter_r IB VDD bias VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ short, the pole stays near 0.3 MHz with 8 pF
xfilter_c1 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c2 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c3 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c4 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c5 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c6 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c7 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight
xfilter_c8 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of eight

* tail, eighteen copies of the diode for 90 uA
* taken from the diode itself, not the filtered node: their gate charge moves with
* the tail after an overload, and the pair's gate charge on the summing node with it
xmt1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt5 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt6 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt7 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt8 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt9 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt10 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt11 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt12 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt13 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt14 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt15 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt16 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt17 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt18 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb

* input pair, wide for near weak inversion at 45 uA a side
xm1 first INP tail VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=17.4 pd=132 ps=132 $ wide, near weak inversion at 45 uA
xm2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=17.4 pd=132 ps=132 $ as xm1

* mirror load
* lvt, so the pair's drains sit near 1.2 V; a standard pfet puts them 0.06 V from triode at ss_cold
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ lvt, at the second stage's current density; four fingers to interleave with xm4
xm4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ as xm3

* second stage at the load's current density, 100 uA
xm5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ load current density, 100 uA

* output sink, twenty times the diode, long for gain down to 0.34 V
xms OUT bias VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ twenty times xmb

* miller compensation
* the reset noise frozen at the clamp goes as kT over the miller capacitor, so it
* is 9 pF, and the pair's doubled gm keeps the 4x loop's bandwidth and held lag.
* The 100 uA second stage keeps 60 deg with beta = 1 into the reset load, and
* about 1.3 kohm puts the zero in the left half plane
xrz first zero VSS sky130_fd_pr__res_high_po_0p35 l=0.8 $ about 1.3 kohm
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc5 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc6 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc7 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc8 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine
xcc9 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF of nine

.ends gain_ota
