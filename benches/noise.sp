chain noise at the highest gain, clamp and sample states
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
* ilit is zero until the ctia reset of the held-gain run, so no operating point
* puts photocurrent into the dc paths below
iph photo 0 dc 0 ac 0
ilit photo 0 dc 0 pwl(0 0 1u 0 1.01u 1.25n)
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

* logic pins
* dc levels hold the integrate state at N = 1 and 4x; the waveforms run one
* window as the sequencer does: ctia release, clamp 0.7 us later, sample 20 us later
vrst_i rst_i_a 0 dc 0 pwl(0 {vdd} 1.8u {vdd} 1.801u 0)
vrst_s rst_s_a 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
vsmp smp_a 0 dc {vdd} pwl(0 {vdd} 22.5u {vdd} 22.501u 0)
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

* clamp probe
* the island of gain_sum and the sampling plates keeps its charge from the clamp,
* Q/Cf = sum of Cs_k/Cf (top_k - ctia_out) + (gain_sum - gain_out) + Cp/Cf gain_sum,
* and the driver's summing node keeps
* Q'/Cf' = Cin/Cf' (drv_sum - gain_out) + (drv_sum - OUT) + Cp'/Cf' drv_sum.
* The held output moves by Cin/Cf' Q/Cf - Q'/Cf'. Observers only, they load nothing.
* Groups b and c carry their trim capacitors (3.9 and 14.1 fF against 1002 fF of cfb)
eclamp1 clamp1 0 xgain_net.top_a ctia_out 1
eclamp2 clamp2 clamp1 xgain_net.top_b ctia_out 1.0039
eclamp3 clamp3 clamp2 xgain_net.top_c ctia_out 2.0141
eclamp4 clamp4 clamp3 gain_sum gain_out 1
eclamp5 clamp5 clamp4 gain_sum 0 0
eclamp6 clamp6 clamp5 gain_out drv_sum 1
eclamp7 clamp7 clamp6 OUT drv_sum 1
eclamp8 clamp clamp7 0 drv_sum 0
rclamp clamp 0 1meg noisy=0

.control
set wr_vecnames
set wr_singlescale

* integrate state, where the sample is taken
op
echo level ctia_out $&v(ctia_out) 0.40 1.40
echo level in $&v(IN) 0.40 0.50
echo level gain_out $&v(gain_out) 0.30 1.30
echo level gain_sum $&v(gain_sum) 1.20 1.30
echo level drv_out $&v(OUT) 0.40 1.40
echo level drv_sum $&v(drv_sum) 0.40 0.50

* saturation margin of the ctia's folded branches with its output at the start
let margin = @m.xctia.xota.xsink_1.msky130_fd_pr__nfet_01v8[vds] - @m.xctia.xota.xsink_1.msky130_fd_pr__nfet_01v8[vdsat]
echo level sink_1_margin $&margin 0.05 1.80
let margin = @m.xctia.xota.xsink_2.msky130_fd_pr__nfet_01v8[vds] - @m.xctia.xota.xsink_2.msky130_fd_pr__nfet_01v8[vdsat]
echo level sink_2_margin $&margin 0.05 1.80
let margin = @m.xctia.xota.xcascode_n1.msky130_fd_pr__nfet_01v8[vds] - @m.xctia.xota.xcascode_n1.msky130_fd_pr__nfet_01v8[vdsat]
echo level cascode_n1_margin $&margin 0.05 1.80
let margin = @m.xctia.xota.xcascode_n2.msky130_fd_pr__nfet_01v8[vds] - @m.xctia.xota.xcascode_n2.msky130_fd_pr__nfet_01v8[vdsat]
echo level cascode_n2_margin $&margin 0.05 1.80
let margin = @m.xctia.xota.xcascode_p1.msky130_fd_pr__pfet_01v8[vds] - @m.xctia.xota.xcascode_p1.msky130_fd_pr__pfet_01v8[vdsat]
echo level cascode_p1_margin $&margin 0.05 1.80
let margin = @m.xctia.xota.xcascode_p2.msky130_fd_pr__pfet_01v8[vds] - @m.xctia.xota.xcascode_p2.msky130_fd_pr__pfet_01v8[vdsat]
echo level cascode_p2_margin $&margin 0.05 1.80
destroy $curplot

* parasitic capacitance of the two summing nodes
* in band, gain_out/VREFS = (1 + Cs/Cf + Cp/Cf) k and -gain_out/ctia_out = Cs/Cf k with
* one loop factor k, so their ratio gives Cp/Cf with Cs/Cf = 4 from the unit count;
* the driver's Cp'/Cf' follows in the same way from VREF, with Cin/Cf' = 1
alter iph ac = 1
ac lin 1 10k 10k
let stage = -real(v(gain_out) / v(ctia_out))
let driver = -real(v(OUT) / v(gain_out))
set stage = "$&stage"
set driver = "$&driver"
let ctia_cf = 1 / (mag(v(ctia_out)) * 2 * pi * 1e4)
echo ctia_cf $&ctia_cf
destroy $curplot
alter iph ac = 0
alter v.xvrefs.vsrc ac = 1
ac lin 1 10k 10k
let sum_cp = 4 * real(v(gain_out) / v(VREFS)) / $stage - 5
set sum_cp = "$&sum_cp"
destroy $curplot
alter v.xvrefs.vsrc ac = 0
alter v.xvref.vsrc ac = 1
ac lin 1 10k 10k
let drv_cp = real((v(OUT) / $driver + v(gain_out)) / v(VREF)) - 2
set drv_cp = "$&drv_cp"
destroy $curplot
alter v.xvref.vsrc ac = 0
echo parasitic $sum_cp $drv_cp
alter eclamp5 gain = $sum_cp
alter eclamp8 gain = $drv_cp

* sample
noise v(OUT) iph dec 20 1 10G 1
setplot previous
wrdata sample.dat all
destroy all

* clamp state: gain stage and driver in reset, Cs across the ctia output
alter vrst_s dc = $&vdd
op
echo level clamp_ctia_out $&v(ctia_out) 0.40 1.40
echo level clamp_gain_out $&v(gain_out) 1.20 1.30
echo level clamp_drv_out $&v(OUT) 0.40 0.50
destroy $curplot
noise v(clamp) iph dec 20 1 10G 1
setplot previous
wrdata clamp.dat all
destroy all
alter vrst_s dc = 0

* ctia reset, for its kT/C beside the figure
alter vrst_i dc = $&vdd
op
echo level reset_in $&v(IN) 0.40 0.50
destroy $curplot
noise v(IN) iph dec 20 1 10G
echo reset_total $&onoise_total
destroy all
alter vrst_i dc = 0

* noise gain of the integrating ctia from its reference, for the input node
alter v.xvref.vsrc ac = 1
ac lin 1 10k 10k
let ctia_noise_gain = mag(v(ctia_out) / v(VREF))
echo ctia_noise_gain $&ctia_noise_gain
destroy $curplot
alter v.xvref.vsrc ac = 0

* held gain: one window lit, then dark
* the operating point takes the dc levels, so they are set to the waveforms' start.
* At 1 TH the dc paths stall the timestep at the ctia release; 10 MH passes
* under 1 pA by the end of the window, 0.03 % of the lit charge
alter vrst_i dc = $&vdd
alter vrst_s dc = $&vdd
alter lhold = 1e7
alter lhold_gain = 1e7
alter lhold_drv = 1e7
tran 5n 24u 0 20n
meas tran clamp_time when v(rst_s)=0.9 fall=1 > /dev/null
meas tran sample_time when v(smp)=0.9 fall=1 > /dev/null
meas tran held_lit find v(OUT) at=23.9u > /dev/null
set window = "$&clamp_time $&sample_time $&held_lit"
destroy $curplot
alter @ilit[pwl] = [ 0 0 1u 0 1.01u 0 ]
tran 5n 24u 0 20n
meas tran held_dark find v(OUT) at=23.9u > /dev/null
set dark = "$&held_dark"
destroy $curplot
alter @ilit[pwl] = [ 0 0 1u 0 1.01u 1.25n ]
echo held $window $dark 1.25e-9
alter vrst_i dc = 0
alter vrst_s dc = 0
alter lhold = 1e12
alter lhold_gain = 1e12
alter lhold_drv = 1e12

* transfer from each reference pin, for the white density that the read noise
* allows there; the pin's own filter is taken out so the pin moves by one volt
unset wr_vecnames
alter r.xvref.rsrc = 1e-3
alter c.xvref.cpin = 1e-18
alter v.xvref.vsrc ac = 1
ac dec 20 1 10G
let gain = mag(v(OUT))
wrdata vref_sample.dat gain
destroy $curplot
alter vrst_s dc = $&vdd
ac dec 20 1 10G
let gain = mag(v(clamp))
wrdata vref_clamp.dat gain
destroy $curplot
alter vrst_s dc = 0
alter v.xvref.vsrc ac = 0
alter r.xvref.rsrc = 50
alter c.xvref.cpin = 100n

alter r.xvrefs.rsrc = 1e-3
alter c.xvrefs.cpin = 1e-18
alter v.xvrefs.vsrc ac = 1
ac dec 20 1 10G
let gain = mag(v(OUT))
wrdata vrefs_sample.dat gain
destroy $curplot
alter vrst_s dc = $&vdd
ac dec 20 1 10G
let gain = mag(v(clamp))
wrdata vrefs_clamp.dat gain
destroy $curplot
alter vrst_s dc = 0
alter v.xvrefs.vsrc ac = 0
alter r.xvrefs.rsrc = 50
alter c.xvrefs.cpin = 100n
set wr_vecnames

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
noise v(OUT) iph dec 20 1 10G 1
setplot previous
wrdata bare_sample.dat all
destroy all
alter vrst_s dc = $&vdd
op
echo level bare_clamp_gain_out $&v(gain_out) 1.20 1.30
destroy $curplot
noise v(clamp) iph dec 20 1 10G 1
setplot previous
wrdata bare_clamp.dat all
.endc
.end
