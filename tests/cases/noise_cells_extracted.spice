* the ring as an extraction gives it: fingers numbered, drain and source in either order
.subckt plarvo_ring vdd vss ictl en ph1 ph2 ph3 ph4 ph5
X0 dmid ictl ictl vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X1 ictl ictl dmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X2 dsrc ictl dmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X3 vbp ictl rmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X4 vss ictl rmid vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
X5 vdd vbp vbp vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=10
X6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=10
X7 f1 ictl m1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=90 l=20
C0 ph1 vss 1.2f
.ends
