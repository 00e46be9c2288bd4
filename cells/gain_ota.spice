.subckt gain_ota VDD VSS INP INN OUT IB

* bias diode, 5 uA
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 5 uA

* bias filter
* the sink copies the diode twenty times, so the diode's noise reaches OUT unless
* the copies' gates are filtered well below the reset crossover
xfilter_r IB VDD bias VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.4 to 0.7 Mohm over the corners
xfilter_c1 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, two put the filter pole below 200 kHz
xfilter_c2 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, two put the filter pole below 200 kHz

* tail, nine copies of the diode for 45 uA
xmt1 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt2 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt3 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt4 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt5 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt6 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt7 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt8 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb
xmt9 tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmb

* input pair, wide for near weak inversion at 22.5 uA a side
xm1 first INP tail VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=8.7 as=8.7 pd=66 ps=66 $ wide, near weak inversion at 22.5 uA
xm2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=8.7 as=8.7 pd=66 ps=66 $ as xm1

* mirror load
* lvt, so the pair's drains sit near 1.2 V; a standard pfet puts them 0.06 V from triode at ss_cold
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ lvt for the pair drain margin
xm4 first mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xm3

* second stage at the load's current density, 100 uA
xm5 OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ load current density, 100 uA

* output sink, twenty times the diode, long for gain down to 0.34 V
xms OUT bias VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=92 ps=92 $ twenty times xmb

* miller compensation
* the pair's gm over 4.5 pF gives the 4x loop the bandwidth that keeps its lag
* small when smp opens, and the 100 uA second stage keeps 60 deg with beta = 1
* into the reset load. The capacitor is large because the reset noise frozen at
* the clamp goes as kT over it. 2 kohm puts the zero in the left half plane
xrz first zero VSS sky130_fd_pr__res_high_po_0p35 l=1.2 $ about 2 kohm
xcc1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, with xcc5 the 4.5 pF miller capacitor
xcc2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, with xcc5 the 4.5 pF miller capacitor
xcc3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, with xcc5 the 4.5 pF miller capacitor
xcc4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pF, with xcc5 the 4.5 pF miller capacitor
xcc5 zero OUT sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF

* wire
cw_first first VSS 3f
cw_out OUT VSS 5f

.ends gain_ota
