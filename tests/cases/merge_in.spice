* a cell as an extraction gives it: one device a finger
.subckt cell vdd vss a y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.58 as=1.305 ps=9.29 w=9 l=14
X1 vdd a y vdd sky130_fd_pr__pfet_01v8_lvt ad=1.305 pd=9.29 as=2.61 ps=18.58 w=9 l=14
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=1.392k pd=1.81716k as=0.5 ps=3
+ w=4 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X4 a y vss sky130_fd_pr__res_high_po_0p69 l=48.5
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
C0 y vss 1.5f
.ends
