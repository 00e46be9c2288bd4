.subckt bank VSS IN OUT SEL
xunit0 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
