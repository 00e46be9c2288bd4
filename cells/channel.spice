.include cells/ctia.spice
.include cells/gain_stage.spice
.include cells/driver.spice

.subckt channel VDD VSS IN VREF VREFS IBIAS OUT RST_I RST_S SMP CS0 CS1 CS2 CS3 GB GC
xbias VDD VSS IBIAS ib_ctia ib_gain ib_drv bias
xctia VDD VSS IN VREF ctia_out ib_ctia RST_I CS0 CS1 CS2 CS3 ctia
xgain VDD VSS ctia_out gain_out VREFS ib_gain RST_S SMP GB GC gain_stage
xdrv VDD VSS gain_out OUT VREF ib_drv RST_S driver

* wire
cw_ctia ctia_out VSS 20f
cw_gain gain_out VSS 20f
cw_bias1 ib_ctia VSS 10f
cw_bias2 ib_gain VSS 10f
cw_bias3 ib_drv VSS 10f
.ends
