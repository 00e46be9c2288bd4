.subckt drv_net VDD VSS VIN SUM OUT RST

* input capacitor
xci1 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* feedback capacitor
xcf1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset switch
xmr OUT RST SUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cw_sum SUM VSS 3f
cw_out OUT VSS 5f
.ends
