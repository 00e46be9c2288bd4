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

* input steps through 5 kohm, an estimate above the gain stage output impedance
vin vin_src 0 pwl(0 1.25 1.5u 1.25 1.51u 0.45 3.5u 0.45 3.51u 1.25)
rin vin_src vin 5k

xdrv VDD 0 vin out VREF ib_drv rst driver
xadc out 0 adc

.control
tran 0.2n 5.5u 0 0.5n
wrdata settle.dat v(out)
echo edges 1.5e-6 3.5e-6 5.5e-6
.endc
.end
