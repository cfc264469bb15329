* the ring's devices as the schematic gives them (a part: enough for the post)
.subckt plarvo_ring vdd vss ictl en ph1 ph2 ph3 ph4 ph5
XMD1 ictl ictl dmid vss sky130_fd_pr__nfet_01v8 l=20 w=450 nf=45
XMD2 dmid ictl dsrc vss sky130_fd_pr__nfet_01v8 l=20 w=450 nf=45
XRL vss dsrc vss sky130_fd_pr__res_high_po_2p85 l=3.8 mult=1 m=1
XMR1 vbp ictl rmid vss sky130_fd_pr__nfet_01v8 l=20 w=450
+ nf=45
XMR2 rmid ictl vss vss sky130_fd_pr__nfet_01v8 l=20 w=450 nf=45
XMP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=10 w=100 nf=10
XMF1a f1 ictl m1 vss sky130_fd_pr__nfet_01v8 l=20 w=90 nf=9
XXC1 ph1 vss sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
.ends
.subckt plarvo_bias vdd vss iref vbp vbc
XMD iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=14 W=90 nf=10
.ends
