* bench models around the channel

* detector and pad
* the photocurrent source goes from PHOTO to VSS, so current leaves IN
.subckt det_pad PHOTO IN VDD VSS
cdet PHOTO VSS 1p
cpad PHOTO VSS 0.3p
xesdn VSS PHOTO sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
* the kit's pd2nw_05v5 diode gives no reverse current in ngspice 45 and stalls the
* operating point, so the p+/nwell junction to VDD is that of an off pfet drain
xesdp PHOTO VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=100 pd=40 as=3 ps=11
rpad PHOTO IN 10
.ends

* reference pin, 50 ohm and 100 nF
* settled from t = 0 unless rise=1 ramps it up from zero
.subckt reference OUT VSS level=0.45 rise=0 ramp=10u
vsrc src VSS dc {level} pwl(0 {level * (1 - rise)} {ramp} {level})
rsrc src OUT 50
cpin OUT VSS 100n
.ends

* logic pin, driven as the synthesised logic drives it
.subckt logic_pin A Y VDD VSS
rsrc A a1 1k
xbuf a1 VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_2
.ends

* adc sampling capacitor
.subckt adc IN VSS
cs IN VSS 5p
.ends

* sampling adc
* the capacitor is connected to IN while SAMPLE is high and is precharged to FAR
* between samples, so IN takes the charge of a conversion that ended at the far
* end of the range
.subckt adc_sampler IN SAMPLE FAR VDD VSS
xinv SAMPLE VSS VSS VDD VDD sample_n sky130_fd_sc_hd__inv_2
xsample_n IN SAMPLE cap VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_p IN sample_n cap VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcharge_n FAR sample_n cap VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcharge_p FAR SAMPLE cap VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cs cap VSS 5p
.ends

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
