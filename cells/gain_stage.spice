.subckt gain_stage VDD VSS VIN OUT VREFS IB RST SMP GB GC
xota VDD VSS VREFS SUM OUT IB gain_ota
xnet VDD VSS VIN SUM OUT VREFS RST SMP GB GC gain_net
.ends gain_stage
