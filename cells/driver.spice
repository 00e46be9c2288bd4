.subckt driver VDD VSS VIN OUT VREF IB RST
xota VDD VSS VREF sum OUT IB drv_ota
xnet VDD VSS VIN sum OUT RST drv_net
.ends
