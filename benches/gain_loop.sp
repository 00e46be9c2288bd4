gain stage loop gain over 1x, 2x, 4x tracking, hold and reset
.include benches/fixture.spice
.include cells/ctia.spice

.csparam vdd={vdd}

* supplies, references and bias
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

* logic pins, the ctia at code 0 and reset with the stage
vcs cs_drive 0 dc 0
vrst rst_drive 0 dc 0
vsmp smp_drive 0 dc 0
vgb gb_drive 0 dc 0
vgc gc_drive 0 dc 0
xcs0 cs_drive cs0 VDD 0 logic_pin
xcs1 cs_drive cs1 VDD 0 logic_pin
xcs2 cs_drive cs2 VDD 0 logic_pin
xcs3 cs_drive cs3 VDD 0 logic_pin
xrst rst_drive rst VDD 0 logic_pin
xsmp smp_drive smp VDD 0 logic_pin
xgb gb_drive gb VDD 0 logic_pin
xgc gc_drive gc VDD 0 logic_pin

* detector and ctia
xpad photo IN VDD 0 det_pad
xctia VDD 0 IN VREF ctia_out ib_ctia rst cs0 cs1 cs2 cs3 ctia

* gain stage, broken at the ota output
xota VDD 0 VREFS sum ota_out ib_gain gain_ota
vtian ota_out out dc 0 ac 0
itian 0 out dc 0 ac 0
xnet VDD 0 ctia_out sum out VREFS rst smp gb gc gain_net

* driver and adc
xdota VDD 0 VREF dsum dout ib_drv drv_ota
xdnet VDD 0 out dsum dout rst drv_net
xadc dout 0 adc

* dc paths across the feedback capacitors
* inductors, since junction leakage through 1 Tohm moves the outputs by volts at 85 C
lctia IN ctia_out 1T
lgain sum out 1T
ldriver dsum dout 1T

* wire
cw_ctia ctia_out 0 20f
cw_gain out 0 20f

.control
save out ota_out sum dout ctia_out vtian#branch
compose reset_list values 0 0 0 0 1 1
compose track_list values 1 1 1 0 1 1
compose gain_b_list values 0 1 1 1 0 1
compose gain_c_list values 0 0 1 1 0 1
let index = 0
foreach state track_1x track_2x track_4x hold_4x reset_1x reset_4x
  alter vrst dc = reset_list[index]*vdd
  alter vsmp dc = track_list[index]*vdd
  alter vgb dc = gain_b_list[index]*vdd
  alter vgc dc = gain_c_list[index]*vdd
  let index = index + 1

  * levels
  op
  let level_ctia = v(ctia_out)
  let level_sum = v(sum)
  let level_gain = v(out)
  let level_driver = v(dout)
  echo level ctia_out_$state $&level_ctia 0.40 1.40
  echo level gain_sum_$state $&level_sum 1.10 1.40
  echo level gain_out_$state $&level_gain 0.30 1.30
  echo level driver_out_$state $&level_driver 0.40 1.40

  * voltage injection
  alter @vtian[acmag] = 1
  alter @itian[acmag] = 0
  ac dec 40 10 10g
  let tv = -v(ota_out)/v(out)
  set voltage_run = $curplot

  * current injection
  alter @vtian[acmag] = 0
  alter @itian[acmag] = 1
  ac dec 40 10 10g
  * the loop side takes the ota's current plus the injected 1 A
  let ti = -i(vtian)/(i(vtian) + 1)

  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  wrdata loop_{$state}.dat t
end
.endc
.end
