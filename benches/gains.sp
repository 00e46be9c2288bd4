gains: capacitor code slopes and held stage gains against kit units
.include benches/fixture.spice
.include cells/channel.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u

* photocurrent steps on at light, so a code run sees its dark ramp first
.param photo=10n light=4.5u sel0=0 sel1=0 sel2=0 sel3=0 selb=0 selc=0
iph PHOTO 0 pwl(0 0 {light} 0 {light+10n} {photo})
xpad PHOTO IN VDD 0 det_pad
xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel
xadc OUT 0 adc

* lone kit unit under the same current
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
iunit 0 unit pwl(0 0 {light} 0 {light+10n} 10n)
runit unit 0 1T

* frame pins as the sequencer drives them: ctia release, clamp 0.7 us later,
* smp opening 20 us after the clamp
vrsti rsti_a 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vrsts rsts_a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vsmp smp_a 0 pwl(0 {vdd} 21u {vdd} 21.001u 0)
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
save v(xchan.ctia_out) v(xchan.gain_out) v(unit) v(rst_s) v(smp)
echo "unit_current 10e-9" > gains.txt
echo "code_times 3e-6 4.5e-6 6.5e-6 8e-6" >> gains.txt

* every capacitor code at 1x: the dark ramp is read once the release step
* has settled, then light at 4.5 us ramps the ctia over about 0.53 to 0.6 V,
* read from 2 us after the step, when the ctia's own lag has built up
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let current = 10e-9 * (code + 1)
  alterparam sel0 = $&bit0
  alterparam sel1 = $&bit1
  alterparam sel2 = $&bit2
  alterparam sel3 = $&bit3
  alterparam photo = $&current
  alterparam light = 4.5e-6
  reset
  tran 5n 8u 0 40n
  meas tran da find v(xchan.ctia_out) at=3u > /dev/null
  meas tran db find v(xchan.ctia_out) at=4.5u > /dev/null
  meas tran la find v(xchan.ctia_out) at=6.5u > /dev/null
  meas tran lb find v(xchan.ctia_out) at=8u > /dev/null
  meas tran ua find v(unit) at=6.5u > /dev/null
  meas tran ub find v(unit) at=8u > /dev/null
  echo code $&code $&current $&da $&db $&la $&lb $&ua $&ub >> gains.txt
  setplot const
  destroy all
  let code = code + 1
end

* every stage gain at code 0: a dark frame, then a frame at full scale, with
* the photocurrent on from before the ctia release
alterparam sel0 = 0
alterparam sel1 = 0
alterparam sel2 = 0
alterparam sel3 = 0
alterparam light = 0.2e-6
let stage = 0
while stage < 3
  let gain = 2 ^ stage
  let bitb = stage >= 1
  let bitc = stage >= 2
  alterparam selb = $&bitb
  alterparam selc = $&bitc
  let frame = 0
  while frame < 2
    let current = frame * 10e-9 / gain
    alterparam photo = $&current
    reset
    tran 5n 22.5u 0 80n
    meas tran t_clamp when v(rst_s)=0.9 fall=1 > /dev/null
    meas tran t_sample when v(smp)=0.9 fall=1 > /dev/null
    meas tran clamp find v(xchan.ctia_out) when v(rst_s)=0.9 fall=1 > /dev/null
    meas tran sample find v(xchan.ctia_out) when v(smp)=0.9 fall=1 > /dev/null
    meas tran held find v(xchan.gain_out) at=22.4u > /dev/null
    echo stage $&gain $&frame $&t_clamp $&t_sample $&clamp $&sample $&held >> gains.txt
    setplot const
    destroy all
    let frame = frame + 1
  end
  let stage = stage + 1
end
.endc
.end
