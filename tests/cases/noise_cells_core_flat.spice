* the core as its flat extraction gives it: every device of the five cells in plarvo_core, numbers for
* names, the ring's inner nets xring_*, its supply vddr; decoys from the front end that share the names
* of the ring's own nets (the bias's vbp and the core's vdd) stay out
.subckt plarvo_core vdd vddr vss inp inn rng en iref vco
X0 xring_dmid ictl ictl vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X1 ictl ictl xring_dmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X2 xring_dsrc ictl xring_dmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X3 xring_vbp ictl xring_rmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X4 vss ictl xring_rmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X5 vddr xring_vbp xring_vbp vddr sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=10
X6 xring_vbp xring_vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=10
X7 xring_f1 ictl xring_m1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=10
X9 ictl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=81 l=14
C0 xring_ph1 vss 1.2f
.ends plarvo_core
