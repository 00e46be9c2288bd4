.subckt gain_net VDD VSS VIN SUM OUT VREFS RST SMP GB GC

* sampling capacitors, bottom plates on VIN
* group a, always selected
xca1 top_a VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xca2 top_a VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xca3 top_a VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xca4 top_a VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit

* group b
xcb1 top_b VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcb2 top_b VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcb3 top_b VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcb4 top_b VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcb_trim top_b VIN sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25 $ 4 fF, +0.2 % at 2x against the 2x loop's held lag and finite gain (-0.2 to -0.26 %)

* group c
xcc1 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc2 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc3 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc4 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc5 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc6 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc7 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc8 top_c VIN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit
xcc_trim top_c VIN sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, with xcb_trim +0.45 % at 4x against the 4x loop's held lag and finite gain (-0.4 to -0.54 %)

* feedback capacitor, bottom plates on the driven output
xcf1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cfb of 4 units
xcf2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cfb of 4 units
xcf3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cfb of 4 units
xcf4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ unit, cfb of 4 units

* reset
* wide, so its pole with the 4 pF of sampling capacitors stays far above the crossover
xinv_rst rst_n RST VDD VSS gain_net_inv $ local phase
xreset SUM rst_n OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, pole far above the crossover

* sampling hold-off
* the sampling capacitors stay tied to VREFS for about 0.4 to 0.6 us after RST
* rises, so the stage comes out of a railed hold with only cfb on its summing
* node and the ctia in reset never sees the recovery. The hold-off must end well
* before RST falls at the clamp, 1 us after it rose
xhold_slow rst_slow_n RST VDD VSS gain_net_starved $ slow fall after rst rises
xc_hold rst_slow_n VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 $ 0.7 pF, sets the hold-off with xhold_slow
xhold_late rst_late rst_slow_n VDD VSS gain_net_inv $ squares the slow edge
xhold_late_n rst_late_n rst_late VDD VSS gain_net_inv $ local phase
xsettled settled RST rst_late_n VDD VSS gain_net_nand $ low during the hold-off

* group phases
xnand_a select_n_a SMP settled VDD VSS gain_net_nand $ group select
xnand_b select_n_b SMP GB settled VDD VSS gain_net_nand3 $ group select
xnand_c select_n_c SMP GC settled VDD VSS gain_net_nand3 $ group select
xphase_a select_n_a sample_a tie_a VDD VSS gain_net_phase $ break-before-make
xphase_b select_n_b sample_b tie_b VDD VSS gain_net_phase $ break-before-make
xphase_c select_n_c sample_c tie_c VDD VSS gain_net_phase $ break-before-make

* sample switches
* narrow, because their channel charge lands on the feedback capacitor when SMP opens
xsample_a top_a sample_a SUM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, its charge lands on cfb
xsample_b top_b sample_b SUM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, its charge lands on cfb
xsample_c top_c sample_c SUM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, its charge lands on cfb

* tie switches, wide since they carry the ctia load
xtie_a top_a tie_a VREFS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, carries the ctia load
xtie_b top_b tie_b VREFS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, carries the ctia load
xtie_c top_c tie_c VREFS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, carries the ctia load

.ends gain_net

* break-before-make for one group
* SAMPLE and TIE close their switches when low. Each nand waits for the other
* switch's gate to be high, so the two switches never close together.
.subckt gain_net_phase SELECT_N SAMPLE TIE VDD VSS
xselect select SELECT_N VDD VSS gain_net_inv $ local phase
xsample_n sample_n select TIE VDD VSS gain_net_nand $ interlock
xtie_n tie_n SELECT_N SAMPLE VDD VSS gain_net_nand $ interlock
xdelay_s sample_d sample_n VDD VSS gain_net_slow $ non-overlap delay
xdrive_s SAMPLE sample_d VDD VSS gain_net_inv $ switch gate driver
xdelay_t tie_d tie_n VDD VSS gain_net_slow $ non-overlap delay
xdrive_t TIE tie_d VDD VSS gain_net_inv $ switch gate driver
.ends gain_net_phase

.subckt gain_net_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility
.ends gain_net_inv

* long channels for about 0.2 ns of non-overlap
.subckt gain_net_slow Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for delay
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for delay
.ends gain_net_slow

.subckt gain_net_nand Y A B VDD VSS
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter nfet
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice the inverter nfet
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends gain_net_nand

.subckt gain_net_nand3 Y A B C VDD VSS
xn1 Y A mid1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked, three times the inverter nfet
xn2 mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked, three times the inverter nfet
xn3 mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked, three times the inverter nfet
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends gain_net_nand3

* long pull-down, a few uA into the hold-off capacitor; the pull-up is fast
.subckt gain_net_starved Y A VDD VSS
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, slow fall
xn2 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, slow fall
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends gain_net_starved
