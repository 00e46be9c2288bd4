.subckt drv_net VDD VSS VIN SUM OUT RST

* input capacitor
xci1 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cin of 4 units
xci2 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cin of 4 units
xci3 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cin of 4 units
xci4 SUM VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cin of 4 units

* feedback capacitor
xcf1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cf equal to cin
xcf2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cf equal to cin
xcf3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cf equal to cin
xcf4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cf equal to cin

* reset switch
xmr OUT RST SUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, nmos conducts at 0.45 V

.ends
