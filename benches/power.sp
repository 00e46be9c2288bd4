power: channel supply power from a transient, reset then integrating
.include benches/fixture.spice
.include cells/channel.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u

* half scale at code 0 and 1x
iph PHOTO 0 5n
xpad PHOTO IN VDD 0 det_pad
xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel
xadc OUT 0 adc

* frame pins as the sequencer drives them: ctia release, clamp 0.7 us later, tracking
vrsti rsti_a 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vrsts rsts_a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vsmp smp_a 0 {vdd}
vlow low_a 0 0
xp1 rsti_a rst_i VDD 0 logic_pin
xp2 rsts_a rst_s VDD 0 logic_pin
xp3 smp_a smp VDD 0 logic_pin
xp4 low_a cs0 VDD 0 logic_pin
xp5 low_a cs1 VDD 0 logic_pin
xp6 low_a cs2 VDD 0 logic_pin
xp7 low_a cs3 VDD 0 logic_pin
xp8 low_a gb VDD 0 logic_pin
xp9 low_a gc VDD 0 logic_pin

.control
save v(VDD) i(vdd)
tran 5n 6u 0 20n
meas tran supply avg i(vdd) from=2u to=6u
meas tran level find v(VDD) at=4u
let power_mw = -supply * level * 1e3
print power_mw
.endc
.end
