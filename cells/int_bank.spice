.subckt int_bank VDD VSS IN OUT RST CS0 CS1 CS2 CS3

* reset
xreset IN RST OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 300 ohm, its pole with 2 pF on IN well above the reset loop crossover

* select phases
xinv0_p csb0 CS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, codes change only in reset
xinv0_n csb0 CS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xinv0
xinv1_p csb1 CS1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv0
xinv1_n csb1 CS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xinv0
xinv2_p csb2 CS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv0
xinv2_n csb2 CS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xinv0
xinv3_p csb3 CS3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv0
xinv3_n csb3 CS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xinv0

* plate switches
* a deselected plate goes to VSS, so its units load OUT. The select switches are
* 0.5 um long because at 0.15 um their leakage from IN reaches 200 pA at ff_hot
xselect0 IN CS0 plate0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, 3.6 kohm, so every group has its series pole near 175 MHz
xpark0 plate0 csb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit
xselect1 IN CS1 plate1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um long against leakage, width in step with the group
xpark1 plate1 csb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width in step with the group
xselect2 IN CS2 plate2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um long against leakage, width in step with the group
xpark2 plate2 csb2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width in step with the group
xselect3 IN CS3 plate3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ 0.5 um long against leakage, width in step with the group
xpark3 plate3 csb3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ width in step with the group

* fixed unit
xunit0 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit

* group of one
xunit1 plate0 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit

* group of two
xunit2 plate1 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit3 plate1 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit

* group of four
xunit4 plate2 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit5 plate2 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit6 plate2 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit7 plate2 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit

* group of eight
xunit8 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit9 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit10 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit11 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit12 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit13 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit14 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
xunit15 plate3 OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit
.ends
