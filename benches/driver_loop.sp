driver loop gain with the gain stage ahead and the adc behind
.include benches/fixture.spice

* supplies and references
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias
xmctia ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ctia output, through its own output impedance
vctia ctia_src 0 0.45
rctia ctia_src ctia_out 5k

* gain stage, as leaves so that its summing node can take a dc path
* the dc paths are 100 Mohm because the switch junctions leak picoamps into the summing
* nodes, which would rail the otas through 1 Tohm
xgota VDD 0 VREFS gain_sum gain_out ib_gain gain_ota
xgnet VDD 0 ctia_out gain_sum gain_out VREFS rst smp gb gc gain_net
rdc_gain gain_sum gain_out 100meg noisy=0

* driver, broken at its ota output
xdota VDD 0 VREF drv_sum drv_ota_out ib_drv drv_ota
vinj out drv_ota_out dc 0 ac 0
iinj 0 out dc 0 ac 0
xdnet VDD 0 gain_out drv_sum out rst drv_net
rdc_drv drv_sum out 100meg noisy=0
xadc out 0 adc

* control pins
vrst rst_drive 0 {vdd}
vsmp smp_drive 0 {vdd}
vgb gb_drive 0 {vdd}
vgc gc_drive 0 {vdd}
xrst rst_drive rst VDD 0 logic_pin
xsmp smp_drive smp VDD 0 logic_pin
xgb gb_drive gb VDD 0 logic_pin
xgc gc_drive gc VDD 0 logic_pin

.control
save out drv_ota_out drv_sum gain_out gain_sum vinj#branch

* reset, gain stage tracking at 4x
op
let level_out = v(drv_ota_out)
let level_sum = v(drv_sum)
let level_gain = v(gain_out)
echo level drv_out_reset $&level_out 0.40 1.40
echo level drv_sum_reset $&level_sum 0.35 0.55
echo level gain_out_reset $&level_gain 0.30 1.30
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 10g
let tv = -v(drv_ota_out)/v(out)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ti = i(vinj)/(1 - i(vinj))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_reset.dat t

* amplifying, gain stage tracking at 4x
alter vrst dc=0
op
let level_out = v(drv_ota_out)
let level_sum = v(drv_sum)
let level_gain = v(gain_out)
echo level drv_out_track $&level_out 0.40 1.40
echo level drv_sum_track $&level_sum 0.35 0.55
echo level gain_out_track $&level_gain 0.30 1.30
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 10g
let tv = -v(drv_ota_out)/v(out)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ti = i(vinj)/(1 - i(vinj))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_track.dat t

* amplifying, gain stage holding
alter vsmp dc=0
op
let level_out = v(drv_ota_out)
let level_sum = v(drv_sum)
let level_gain = v(gain_out)
echo level drv_out_hold $&level_out 0.40 1.40
echo level drv_sum_hold $&level_sum 0.35 0.55
echo level gain_out_hold $&level_gain 0.30 1.30
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 10g
let tv = -v(drv_ota_out)/v(out)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let ti = i(vinj)/(1 - i(vinj))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_hold.dat t

.endc
.end
