driver settling into the adc
.include benches/fixture.spice
.include cells/driver.spice

* supplies and references
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

* loads standing in for the other two otas
xmctia ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgain ib_gain ib_gain 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset released at 1 us
vrst rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xrst rst_drive rst VDD 0 logic_pin

* input steps through 5 kohm, an estimate above the gain stage output impedance;
* the last one comes while the adc is open
vin vin_src 0 pwl(0 1.25 1.5u 1.25 1.51u 0.45 3.5u 0.45 3.51u 1.25 7.1u 1.25 7.11u 0.45)
rin vin_src vin 5k

xdrv VDD 0 vin out VREF ib_drv rst driver

* adc tracks through both steps, then samples twice from the far end of the range
vsample sample_drive 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd})
xsample sample_drive sample VDD 0 logic_pin
vfar far 0 pwl(0 1.25 6.5u 1.25 6.51u 0.45)
xadc out sample far VDD 0 adc_sampler

.control
tran 0.2n 9u 0 0.5n
wrdata settle.dat v(out)
echo edges 1.5e-6 3.5e-6 5.5e-6
echo kicks 6e-6 7e-6 8e-6 9e-6
.endc
.end
