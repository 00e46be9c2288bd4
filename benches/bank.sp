bank: feedback capacitance of every code against a kit unit
.include benches/fixture.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

.param photo=25n sel0=0 sel1=0 sel2=0 sel3=0
iph PHOTO 0 pwl(0 0 0.9u 0 0.91u {photo})
xpad PHOTO IN VDD 0 det_pad
xota VDD 0 VREF IN ctia_out ib_ctia ctia_ota
xbank VDD 0 IN ctia_out rst_i cs0 cs1 cs2 cs3 int_bank
cw_ctia ctia_out 0 20f

* gain stage at 1x and driver, the ctia's own load
xgain_ota VDD 0 VREFS gain_sum gain_out ib_gain gain_ota
xgain_net VDD 0 ctia_out gain_sum gain_out VREFS rst_s smp 0 0 gain_net
xdrv_ota VDD 0 VREF drv_sum OUT ib_drv drv_ota
xdrv_net VDD 0 gain_out drv_sum OUT rst_s drv_net
xadc OUT 0 adc
cw_gain gain_out 0 20f

* lone kit unit under the same current
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
iunit 0 unit dc 0 pwl(0 0 0.9u 0 0.91u 25n)
runit unit 0 1T

vrsti rsti_a 0 pulse({vdd} 0 1u 1n 1n 10u 20u)
vrsts rsts_a 0 pulse({vdd} 0 1.5u 1n 1n 10u 20u)
vsmp smp_a 0 {vdd}
xp2 rsts_a rst_s VDD 0 logic_pin
xp3 smp_a smp VDD 0 logic_pin
vcs0 cs0_a 0 {sel0 * vdd}
vcs1 cs1_a 0 {sel1 * vdd}
vcs2 cs2_a 0 {sel2 * vdd}
vcs3 cs3_a 0 {sel3 * vdd}
xp1 rsti_a rst_i VDD 0 logic_pin
xp4 cs0_a cs0 VDD 0 logic_pin
xp5 cs1_a cs1 VDD 0 logic_pin
xp6 cs2_a cs2 VDD 0 logic_pin
xp7 cs3_a cs3 VDD 0 logic_pin

.control
save v(ctia_out) v(unit)
echo "unit_current 25e-9" > bank.txt

* every code, 0.2 V of ramp read from 1.5 us after the release, once the
* loaded ctia's lag has built up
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
  meas tran a find v(ctia_out) at=2.5u > /dev/null
  meas tran b find v(ctia_out) at=4.5u > /dev/null
  meas tran ua find v(unit) at=2.5u > /dev/null
  meas tran ub find v(unit) at=4.5u > /dev/null
  echo code $&code $&current $&a $&b $&ua $&ub >> bank.txt
  setplot const
  destroy all
  let code = code + 1
end
.endc
.end
