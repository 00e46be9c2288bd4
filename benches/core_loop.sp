core loop: ctia loop gain with the drawn ota and bank, every code, integrating and in reset
.include benches/fixture.spice
.csparam vdd={vdd}

* supplies and references
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

* detector and ctia, broken at the ota output
xpad photo IN VDD 0 det_pad
xota VDD 0 VREF IN ota_out ib_ctia ctia_ota
vprobe ota_out ctia_out dc 0 ac 0
iprobe 0 ctia_out dc 0 ac 0
xbank VDD 0 IN ctia_out rst_i cs0 cs1 cs2 cs3 int_bank
lhold IN ctia_out 1T

* gain stage, whose sampling capacitors load the ctia
xgain_ota VDD 0 VREFS gain_sum gain_out ib_gain gain_ota
xgain_net VDD 0 ctia_out gain_sum gain_out VREFS rst_s smp gb gc gain_net
lhold_gain gain_sum gain_out 1T

* driver and adc
xdrv_ota VDD 0 VREF drv_sum OUT ib_drv drv_ota
xdrv_net VDD 0 gain_out drv_sum OUT rst_s drv_net
lhold_drv drv_sum OUT 1T
xadc OUT 0 adc

* wire
cw_ctia ctia_out 0 20f
cw_gain gain_out 0 20f

* logic pins
vrst_i rst_i_a 0 dc 0
vrst_s rst_s_a 0 dc 0
vsmp smp_a 0 dc 0
vcs0 cs0_a 0 dc 0
vcs1 cs1_a 0 dc 0
vcs2 cs2_a 0 dc 0
vcs3 cs3_a 0 dc 0
vgb gb_a 0 dc 0
vgc gc_a 0 dc 0
xpin1 rst_i_a rst_i VDD 0 logic_pin
xpin2 rst_s_a rst_s VDD 0 logic_pin
xpin3 smp_a smp VDD 0 logic_pin
xpin4 cs0_a cs0 VDD 0 logic_pin
xpin5 cs1_a cs1 VDD 0 logic_pin
xpin6 cs2_a cs2 VDD 0 logic_pin
xpin7 cs3_a cs3 VDD 0 logic_pin
xpin8 gb_a gb VDD 0 logic_pin
xpin9 gc_a gc VDD 0 logic_pin

.control
save v(ota_out) v(ctia_out) v(IN) v(gain_out) v(gain_sum) i(vprobe)
let high = vdd

* states: integrating at 1x and 4x, reset with smp closed at 4x, reset holding
compose gb_list values 0 1 1 0
compose gc_list values 0 1 1 0
compose reset_list values 0 0 1 1
compose hold_list values 0 0 0 1
let index = 0
foreach mode int1x int4x reset4x resethold
  alter vgb dc = gb_list[index]*high
  alter vgc dc = gc_list[index]*high
  alter vrst_i dc = reset_list[index]*high
  alter vrst_s dc = reset_list[index]*(1 - hold_list[index])*high
  alter vsmp dc = (1 - hold_list[index])*high
  let index = index + 1

  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let c = $code
    alter vcs0 dc = (c % 2)*high
    alter vcs1 dc = (floor(c/2) % 2)*high
    alter vcs2 dc = (floor(c/4) % 2)*high
    alter vcs3 dc = (floor(c/8) % 2)*high
    set state = {$mode}_code{$code}

    * levels
    op
    echo level ctia_out_{$state} $&v(ctia_out) 0.40 1.40
    echo level in_{$state} $&v(IN) 0.40 0.50
    echo level gain_sum_{$state} $&v(gain_sum) 1.20 1.30
    destroy $curplot

    * voltage injection
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 20 1k 1G
    let tv = -v(ota_out)/v(ctia_out)
    set voltage = $curplot

    * current injection
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 20 1k 1G
    let ti = -i(vprobe)/(i(vprobe) + 1)
    let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
    wrdata loop_{$state}.dat t
    destroy $curplot
    destroy $voltage
  end
end
.endc
.end
