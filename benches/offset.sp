detector bias error at the end of a 20 us window at N = 1
.include benches/fixture.spice
.include cells/ctia.spice
.include cells/gain_stage.spice
.include cells/driver.spice

* supplies and references
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

* detector at full scale
iph photo 0 10n
xpad photo IN VDD 0 det_pad

* chain at N = 1 and 1x
xctia VDD 0 IN VREF ctia_out ib_ctia rst_i 0 0 0 0 ctia
xgain VDD 0 ctia_out gain_out VREFS ib_gain rst_s smp 0 0 gain_stage
xdrv VDD 0 gain_out OUT VREF ib_drv rst_s driver
xadc OUT 0 adc

* wire
cw_ctia ctia_out 0 20f
cw_gain gain_out 0 20f
cw_bias1 ib_ctia 0 10f
cw_bias2 ib_gain 0 10f
cw_bias3 ib_drv 0 10f

* ctia reset released at 0.8 us, the window opens at 1.5 us
vrst_i rst_i_a 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
vrst_s rst_s_a 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vsmp smp_a 0 {vdd}
xpin1 rst_i_a rst_i VDD 0 logic_pin
xpin2 rst_s_a rst_s VDD 0 logic_pin
xpin3 smp_a smp VDD 0 logic_pin

.control
save v(IN) v(VREF)
tran 10n 21.5u
let last = length(time) - 1
let bias_err_mv = 1000*(v(IN)[last] - v(VREF)[last])
print bias_err_mv
.endc
.end
