.subckt bias VDD VSS IBIAS IB_CTIA IB_GAIN IB_DRV

* input diode
* the wide lower device holds the upper one at the edge of saturation. Each output pair
* repeats the stack, so every upper device sees the same drain voltage and the lower one
* acts as its cascode.
xmt in IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long unit at the edge of saturation, 5 uA
xmc IBIAS IBIAS in VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ wide, cascodes the unit above

* ctia current
xmt1 s1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmt
xmc1 IB_CTIA IBIAS s1 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xmc

* gain stage current
xmt2 s2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmt
xmc2 IB_GAIN IBIAS s2 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xmc

* driver current
xmt3 s3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmt
xmc3 IB_DRV IBIAS s3 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xmc

.ends
