stage: held 1x, 2x and 4x stage gains of the gain stage alone
.include benches/fixture.spice
.include cells/gain_stage.spice
.include cells/driver.spice

vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias
xmctia ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ctia output through 5 kohm, an estimate above its closed-loop output impedance
* ramping from the clamp to the sample by the full scale of the gain, or flat for the dark frame
.param swing=0 gb_bit=0 gc_bit=0
vctia ctia_src 0 pwl(0 0.5 1u 0.5 21u {0.5 + swing})
rctia ctia_src ctia_out 5k

xgain VDD 0 ctia_out gain_out VREFS ib_gain rst_s smp gb gc gain_stage
xdrv VDD 0 gain_out OUT VREF ib_drv rst_s driver
xadc OUT 0 adc

* frame pins as the sequencer drives them: clamp at 1 us, smp opening 20 us later
vrsts rsts_a 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vsmp smp_a 0 pwl(0 {vdd} 21u {vdd} 21.001u 0)
vgb gb_a 0 {gb_bit * vdd}
vgc gc_a 0 {gc_bit * vdd}
xp1 rsts_a rst_s VDD 0 logic_pin
xp2 smp_a smp VDD 0 logic_pin
xp3 gb_a gb VDD 0 logic_pin
xp4 gc_a gc VDD 0 logic_pin

.control
save v(ctia_out) v(gain_out) v(rst_s) v(smp)

* a dark and a full-scale frame at each gain
let stage = 0
while stage < 3
  let gain = 2 ^ stage
  let bitb = stage >= 1
  let bitc = stage >= 2
  alterparam gb_bit = $&bitb
  alterparam gc_bit = $&bitc
  let frame = 0
  while frame < 2
    let swing = frame * 0.8 / gain
    alterparam swing = $&swing
    reset
    tran 5n 22.5u 0 80n
    meas tran t_clamp when v(rst_s)=0.9 fall=1 > /dev/null
    meas tran t_sample when v(smp)=0.9 fall=1 > /dev/null
    meas tran clamp find v(ctia_out) when v(rst_s)=0.9 fall=1 > /dev/null
    meas tran sample find v(ctia_out) when v(smp)=0.9 fall=1 > /dev/null
    meas tran held find v(gain_out) at=22.4u > /dev/null
    echo stage $&gain $&frame $&t_clamp $&t_sample $&clamp $&sample $&held >> stage.txt
    setplot const
    destroy all
    let frame = frame + 1
  end
  let stage = stage + 1
end
.endc
.end
