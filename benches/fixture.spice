* Bench fixture for the Plarvo benches: the parts around the channel that the user's system provides.
* Nothing here is part of the IP.

* electrode: the electrode-impedance network of one lead, 51 k in parallel with 47 nF, in series with
* the lead (IEC 60601-2-27, Particular requirements for electrocardiographic monitoring equipment).
.subckt electrode a b
re a b 51k
ce a b 47n
.ends electrode

* iref_sink: the user's bias-current sink, a kit nfet_01v8 1:1 mirror fed from an ideal bench current.
* Its output can't pull iref below vss, so the bias capacitance starts empty at power-up (second review
* of the plan, case 1). W/L = 4/4: V_ov about 0.15 V at 1 to 5 uA, compliance under 0.2 V.
.subckt iref_sink vdd vss iref params: ival=5u
iin vdd d {ival}
xmd d d vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmo iref d vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends iref_sink

* drive: a logic input of the channel (rng, en) as the user's chip drives it, through a kit buffer.
.subckt drive a y vdd vss
xb a vss vss vdd vdd y sky130_fd_sc_hd__buf_1
.ends drive
