chain noise at the highest gain, integrate and reset states
.include benches/fixture.spice
.include cells/ctia.spice
.csparam vdd={vdd}

* supplies and references
vdd VDD 0 {vdd}
xvref VREF 0 reference level=0.45
xvrefs VREFS 0 reference level=1.25
ibias IBIAS 0 5u
xbias VDD 0 IBIAS ib_ctia ib_gain ib_drv bias

* detector and ctia
iph photo 0 dc 0 ac 0
xpad photo IN VDD 0 det_pad
xctia VDD 0 IN VREF ctia_out ib_ctia rst_i cs0 cs1 cs2 cs3 ctia

* gain stage
xgain_ota VDD 0 VREFS gain_sum gain_out ib_gain gain_ota
xgain_net VDD 0 ctia_out gain_sum gain_out VREFS rst_s smp gb gc gain_net

* driver and adc
xdrv_ota VDD 0 VREF drv_sum OUT ib_drv drv_ota
xdrv_net VDD 0 gain_out drv_sum OUT rst_s drv_net
xadc OUT 0 adc

* dc paths across the feedback capacitors
* noiseless inductors, not 1 Tohm resistors: a few pA of switch, junction and
* pad leakage would move the operating points by volts
lhold IN ctia_out 1T
lhold_gain gain_sum gain_out 1T
lhold_drv drv_sum OUT 1T

* wire
cw_ctia ctia_out 0 20f
cw_gain gain_out 0 20f
cw_bias1 ib_ctia 0 10f
cw_bias2 ib_gain 0 10f
cw_bias3 ib_drv 0 10f

* logic pins, integrating at N = 1 and 4x
vrst_i rst_i_a 0 dc 0
vrst_s rst_s_a 0 dc 0
vsmp smp_a 0 dc {vdd}
vgb gb_a 0 dc {vdd}
vgc gc_a 0 dc {vdd}
vcs cs_a 0 dc 0
xpin1 rst_i_a rst_i VDD 0 logic_pin
xpin2 rst_s_a rst_s VDD 0 logic_pin
xpin3 smp_a smp VDD 0 logic_pin
xpin4 gb_a gb VDD 0 logic_pin
xpin5 gc_a gc VDD 0 logic_pin
xpin6 cs_a cs0 VDD 0 logic_pin
xpin7 cs_a cs1 VDD 0 logic_pin
xpin8 cs_a cs2 VDD 0 logic_pin
xpin9 cs_a cs3 VDD 0 logic_pin

.control

* the estimate holds every device of the chain and the bias, and the sampling
* kT/C enters through the spectrum: SMP is closed while the chain integrates,
* so the thermal noise of its switches and of gain_ota reaches OUT over their
* full bandwidth, and the window weights it as clamp plus sample. The ctia reset
* kT/C is taken apart in the reset state and reported beside it

* integrate state
op
echo level ctia_out $&v(ctia_out) 0.40 1.40
echo level in $&v(IN) 0.40 0.50
echo level gain_out $&v(gain_out) 0.30 1.30
echo level gain_sum $&v(gain_sum) 1.20 1.30
echo level drv_out $&v(OUT) 0.40 1.40
echo level drv_sum $&v(drv_sum) 0.40 0.50
destroy $curplot

* charge gain in band
alter iph ac = 1
ac dec 10 2k 50k
wrdata gain_integrate.dat v(OUT)
wrdata gain_ctia.dat v(ctia_out)
destroy $curplot

* noise gain of the ctia, from its reference input
alter iph ac = 0
alter v.xvref.vsrc ac = 1
ac dec 10 2k 50k
let ctia_gain = v(ctia_out)/v(VREF)
wrdata noise_gain.dat ctia_gain
destroy $curplot
alter v.xvref.vsrc ac = 0

noise v(OUT) iph dec 20 1 10G
setplot previous
wrdata noise_integrate.dat onoise_spectrum
destroy all

* reset state
alter vrst_i dc = vdd
op
echo level reset_in $&v(IN) 0.40 0.50
destroy $curplot
noise v(IN) iph dec 20 1 10G
echo reset_total $&onoise_total
destroy all
alter vrst_i dc = 0

* unused units disconnected instead of loading the output
alter c.xctia.xbank.xunit1.c1 = 1e-21
alter c.xctia.xbank.xunit2.c1 = 1e-21
alter c.xctia.xbank.xunit3.c1 = 1e-21
alter c.xctia.xbank.xunit4.c1 = 1e-21
alter c.xctia.xbank.xunit5.c1 = 1e-21
alter c.xctia.xbank.xunit6.c1 = 1e-21
alter c.xctia.xbank.xunit7.c1 = 1e-21
alter c.xctia.xbank.xunit8.c1 = 1e-21
alter c.xctia.xbank.xunit9.c1 = 1e-21
alter c.xctia.xbank.xunit10.c1 = 1e-21
alter c.xctia.xbank.xunit11.c1 = 1e-21
alter c.xctia.xbank.xunit12.c1 = 1e-21
alter c.xctia.xbank.xunit13.c1 = 1e-21
alter c.xctia.xbank.xunit14.c1 = 1e-21
alter c.xctia.xbank.xunit15.c1 = 1e-21
op
echo level bare_ctia_out $&v(ctia_out) 0.40 1.40
echo level bare_gain_out $&v(gain_out) 0.30 1.30
echo level bare_drv_out $&v(OUT) 0.40 1.40
destroy $curplot
alter iph ac = 1
ac dec 10 2k 50k
wrdata gain_bare.dat v(OUT)
destroy $curplot
alter iph ac = 0
noise v(OUT) iph dec 20 1 10G
setplot previous
wrdata noise_bare.dat onoise_spectrum
.endc
.end
