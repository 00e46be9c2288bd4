frame: whole channel under readout_ctrl
.include benches/fixture.spice
.include cells/channel.spice

* supplies and references ramp together
vdd VDD 0 pwl(0 0 10u {vdd})
xvref VREF 0 reference level=0.45 rise=1 ramp=10u
xvrefs VREFS 0 reference level=1.25 rise=1 ramp=10u
ibias IBIAS 0 pwl(0 0 10u 5u)

* detector: blank frames dark, a dark frame, full scale at code 0 and 1x, dark
* there, then at code 0 and 4x dark, lit, ten times full scale and two dark
* frames, and last dark and lit at code 3 and 4x; steps fall inside the ctia reset
.param full=10n lit4=2.5n lit3=6.25n over=25n
.param step1=109.15u step2=131.65u step3=176.65u step4=199.15u step5=221.65u step6=289.15u
.csparam full={full} lit4={lit4} lit3={lit3} over={over}
.csparam step1={step1} step2={step2} step3={step3} step4={step4} step5={step5} step6={step6}
iph PHOTO 0 pwl(0 0 {step1} 0 {step1+10n} {full} {step2} {full} {step2+10n} 0
+ {step3} 0 {step3+10n} {lit4} {step4} {lit4} {step4+10n} {over} {step5} {over} {step5+10n} 0
+ {step6} 0 {step6+10n} {lit3})
xpad PHOTO IN VDD 0 det_pad

* lone kit unit, charged by the full-scale current
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
iunit 0 unit pwl(0 0 1u 0 1.01u {full} 21u {full} 21.01u 0)
runit unit 0 1T

xchan VDD 0 IN VREF VREFS IBIAS OUT rst_i rst_s smp cs0 cs1 cs2 cs3 gb gc channel

* adc sampling while valid is high, its capacitor precharged between samples to
* the end of the range away from the next held output
vfar far 0 pwl(0 1.25 130.15u 1.25 130.16u 0.45 152.65u 0.45 152.66u 1.25
+ 197.65u 1.25 197.66u 0.45 242.65u 0.45 242.66u 1.25 310.15u 1.25 310.16u 0.45)
xp10 valid valid_pin VDD 0 logic_pin
xadc OUT valid_pin far VDD 0 adc_sampler

* sequencer inputs, 10 MHz clock
vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrstn rstn_a 0 pwl(0 0 20.02u 0 20.021u {vdd})
vcsel0 csel0_a 0 pwl(0 0 254.5u 0 254.501u {vdd})
vcsel1 csel1_a 0 pwl(0 0 254.5u 0 254.501u {vdd})
vcsel2 csel2_a 0 0
vcsel3 csel3_a 0 0
vgsel0 gsel0_a 0 0
vgsel1 gsel1_a 0 pwl(0 0 142u 0 142.001u {vdd})

ain [clk_a rstn_a csel3_a csel2_a csel1_a csel0_a gsel1_a gsel0_a]
+ [clk rst_n csel3 csel2 csel1 csel0 gsel1 gsel0] pins_in
.model pins_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10

actrl [clk rst_n csel3 csel2 csel1 csel0 gsel1 gsel0]
+ [rst_i_d rst_s_d smp_d cs3_d cs2_d cs1_d cs0_d gb_d gc_d valid_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]

aout [rst_i_d rst_s_d smp_d cs3_d cs2_d cs1_d cs0_d gb_d gc_d valid_d]
+ [rst_i_a rst_s_a smp_a cs3_a cs2_a cs1_a cs0_a gb_a gc_a valid] pins_out
.model pins_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

xp1 rst_i_a rst_i VDD 0 logic_pin
xp2 rst_s_a rst_s VDD 0 logic_pin
xp3 smp_a smp VDD 0 logic_pin
xp4 cs0_a cs0 VDD 0 logic_pin
xp5 cs1_a cs1 VDD 0 logic_pin
xp6 cs2_a cs2 VDD 0 logic_pin
xp7 cs3_a cs3 VDD 0 logic_pin
xp8 gb_a gb VDD 0 logic_pin
xp9 gc_a gc VDD 0 logic_pin

.control
save v(OUT) v(IN) v(unit) v(smp) v(rst_s) v(rst_i) v(valid) v(cs0) v(gc) v(xchan.ctia_out) v(xchan.gain_out) i(vdd) v(PHOTO)
tran 5n 313.1u 0 20n

* frame times from the sequencer's own edges
meas tran t_blank when v(smp)=0.9 fall=3 > /dev/null
meas tran t_dark_a when v(smp)=0.9 fall=4 > /dev/null
meas tran t_full when v(smp)=0.9 fall=5 > /dev/null
meas tran t_dark_b when v(smp)=0.9 fall=6 > /dev/null
meas tran t_dark4 when v(smp)=0.9 fall=7 > /dev/null
meas tran t_lit4 when v(smp)=0.9 fall=8 > /dev/null
meas tran t_over when v(smp)=0.9 fall=9 > /dev/null
meas tran t_dark_over when v(smp)=0.9 fall=10 > /dev/null
meas tran t_dark_over2 when v(smp)=0.9 fall=11 > /dev/null
meas tran t_dark3 when v(smp)=0.9 fall=12 > /dev/null
meas tran t_lit3 when v(smp)=0.9 fall=13 > /dev/null
meas tran w_full when v(rst_s)=0.9 fall=5 > /dev/null
meas tran w_lit4 when v(rst_s)=0.9 fall=8 > /dev/null
meas tran w_lit3 when v(rst_s)=0.9 fall=13 > /dev/null
meas tran w_over when v(rst_s)=0.9 fall=9 > /dev/null
meas tran v_full_fall when v(valid)=0.9 fall=2 > /dev/null
meas tran v_lit4_fall when v(valid)=0.9 fall=5 > /dev/null
meas tran v_lit3_fall when v(valid)=0.9 fall=10 > /dev/null
meas tran v_first_rise when v(valid)=0.9 rise=1 > /dev/null
meas tran smp_first when v(smp)=0.9 fall=1 > /dev/null
meas tran rsts_first when v(rst_s)=0.9 fall=1 > /dev/null
meas tran rsti_first when v(rst_i)=0.9 fall=1 > /dev/null
meas tran rsti_rise when v(rst_i)=0.9 rise=1 from=30u > /dev/null
meas tran rsts_rise when v(rst_s)=0.9 rise=1 from=30u > /dev/null

* held outputs at the adc's hold
let t_blank_hold = t_blank + 1.4e-6
meas tran held_blank find v(OUT) at=$&t_blank_hold > /dev/null
meas tran held_dark_a find v(OUT) when v(valid)=0.9 fall=1 > /dev/null
meas tran held_full find v(OUT) when v(valid)=0.9 fall=2 > /dev/null
meas tran held_dark_b find v(OUT) when v(valid)=0.9 fall=3 > /dev/null
meas tran held_dark4 find v(OUT) when v(valid)=0.9 fall=4 > /dev/null
meas tran held_lit4 find v(OUT) when v(valid)=0.9 fall=5 > /dev/null
meas tran held_over find v(OUT) when v(valid)=0.9 fall=6 > /dev/null
meas tran held_dark_over find v(OUT) when v(valid)=0.9 fall=7 > /dev/null
meas tran held_dark_over2 find v(OUT) when v(valid)=0.9 fall=8 > /dev/null
meas tran held_dark3 find v(OUT) when v(valid)=0.9 fall=9 > /dev/null
meas tran held_lit3 find v(OUT) when v(valid)=0.9 fall=10 > /dev/null

* lone unit slope over 16 us
meas tran unit_a find v(unit) at=3u > /dev/null
meas tran unit_b find v(unit) at=19u > /dev/null

* supply power over the full-scale frame
meas tran supply avg i(vdd) from=t_dark_a to=t_full > /dev/null

echo frame_times $&t_blank $&t_dark_a $&t_full $&t_dark_b $&t_dark4 $&t_lit4 $&t_over $&t_dark_over $&t_dark_over2 $&t_dark3 $&t_lit3 > frame.txt
echo windows $&w_full $&w_lit4 $&w_lit3 $&w_over >> frame.txt
echo valid_times $&v_full_fall $&v_lit4_fall $&v_lit3_fall $&v_first_rise >> frame.txt
echo sequence $&smp_first $&rsti_rise $&rsts_rise $&rsti_first $&rsts_first >> frame.txt
echo held $&held_blank $&held_dark_a $&held_full $&held_dark_b $&held_dark4 $&held_lit4 $&held_over $&held_dark_over $&held_dark_over2 $&held_dark3 $&held_lit3 >> frame.txt
echo unit $&unit_a $&unit_b >> frame.txt
echo supply $&supply >> frame.txt
echo stimulus $&full $&lit4 $&lit3 $&step1 $&step2 $&step3 $&step4 $&step5 $&step6 $&over >> frame.txt
wrdata frame_wave.dat v(OUT) v(smp) v(rst_i) v(rst_s) v(valid) v(xchan.ctia_out) v(xchan.gain_out)
.endc
.end
