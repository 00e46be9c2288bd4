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

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
