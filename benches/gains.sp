gains: capacitor code slopes and stage gains against kit units
.include benches/fixture.spice
.include cells/channel.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u

.param photo=25n sel0=0 sel1=0 sel2=0 sel3=0 selb=0 selc=0
iph PHOTO 0 pwl(0 0 0.9u 0 0.91u {photo})
xpad PHOTO IN VDD 0 det_pad
xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel
xadc OUT 0 adc

* lone kit unit under the same current
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
iunit 0 unit dc 0 pwl(0 0 0.9u 0 0.91u 25n)
runit unit 0 1T

* both resets open 1 us and 1.5 us into each run
vrsti rsti_a 0 pulse({vdd} 0 1u 1n 1n 10u 20u)
vrsts rsts_a 0 pulse({vdd} 0 1.5u 1n 1n 10u 20u)
vsmp smp_a 0 {vdd}
vcs0 cs0_a 0 {sel0 * vdd}
vcs1 cs1_a 0 {sel1 * vdd}
vcs2 cs2_a 0 {sel2 * vdd}
vcs3 cs3_a 0 {sel3 * vdd}
vgb gb_a 0 {selb * vdd}
vgc gc_a 0 {selc * vdd}
xp1 rsti_a rst_i VDD 0 logic_pin
xp2 rsts_a rst_s VDD 0 logic_pin
xp3 smp_a smp VDD 0 logic_pin
xp4 cs0_a cs0 VDD 0 logic_pin
xp5 cs1_a cs1 VDD 0 logic_pin
xp6 cs2_a cs2 VDD 0 logic_pin
xp7 cs3_a cs3 VDD 0 logic_pin
xp8 gb_a gb VDD 0 logic_pin
xp9 gc_a gc VDD 0 logic_pin

.control
save v(xchan.ctia_out) v(xchan.gain_out) v(unit)
echo "unit_current 25e-9" > gains.txt

* every capacitor code at 1x, 0.4 V of ctia ramp in 4 us
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let current = 25e-9 * (code + 1)
  alterparam sel0 = $&bit0
  alterparam sel1 = $&bit1
  alterparam sel2 = $&bit2
  alterparam sel3 = $&bit3
  alterparam photo = $&current
  reset
  tran 5n 5u 0 10n
  meas tran a find v(xchan.ctia_out) at=2u > /dev/null
  meas tran b find v(xchan.ctia_out) at=4.5u > /dev/null
  meas tran ua find v(unit) at=2u > /dev/null
  meas tran ub find v(unit) at=4.5u > /dev/null
  echo code $&code $&current $&a $&b $&ua $&ub >> gains.txt
  setplot const
  destroy all
  let code = code + 1
end

* every stage gain at code 0, 0.5 V of gain stage ramp in 2 us, a microsecond after release
alterparam sel0 = 0
alterparam sel1 = 0
alterparam sel2 = 0
alterparam sel3 = 0
let stage = 0
while stage < 3
  let gain = 2 ^ stage
  let current = 60e-9 / gain
  let bitb = stage >= 1
  let bitc = stage >= 2
  alterparam selb = $&bitb
  alterparam selc = $&bitc
  alterparam photo = $&current
  reset
  tran 5n 5u 0 10n
  meas tran ca find v(xchan.ctia_out) at=2.5u > /dev/null
  meas tran cb find v(xchan.ctia_out) at=4.5u > /dev/null
  meas tran ga find v(xchan.gain_out) at=2.5u > /dev/null
  meas tran gb find v(xchan.gain_out) at=4.5u > /dev/null
  echo stage $&gain $&ca $&cb $&ga $&gb >> gains.txt
  setplot const
  destroy all
  let stage = stage + 1
end
.endc
.end
