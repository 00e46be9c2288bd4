inl: driver output ramp at 0.25 pF, 1x and then 4x
.include benches/fixture.spice
.csparam vdd={vdd}
.include cells/channel.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u

iph PHOTO 0 pwl(0 0 0.5u 0 0.51u 10n)
xpad PHOTO IN VDD 0 det_pad
xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel
xadc OUT 0 adc

* ctia released at 0.8 us, gain stage and driver 0.7 us later
vrsti rsti_a 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
vrsts rsts_a 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vhigh high_a 0 {vdd}
vlow low_a 0 0
xp1 rsti_a rst_i VDD 0 logic_pin
xp2 rsts_a rst_s VDD 0 logic_pin
xp3 high_a smp VDD 0 logic_pin
xp4 low_a cs0 VDD 0 logic_pin
xp5 low_a cs1 VDD 0 logic_pin
xp6 low_a cs2 VDD 0 logic_pin
xp7 low_a cs3 VDD 0 logic_pin
vgain gain_a 0 0
xp8 gain_a gb VDD 0 logic_pin
xp9 gain_a gc VDD 0 logic_pin

.control
save v(OUT)
tran 10n 25u 0 20n
linearize v(OUT)
wrdata inl_out.dat v(OUT)
destroy all

* 4x at a little over a quarter of the current, so that the swing after the
* 4x loop's lag has built up still spans 0.8 V with high MIM
alter vgain dc = $&vdd
alter @iph[pwl] = [ 0 0 0.5u 0 0.51u 2.75n ]
tran 10n 25u 0 20n
linearize v(OUT)
wrdata inl4_out.dat v(OUT)
.endc
.end
