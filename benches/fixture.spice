* Bench fixture for the Plarvo benches: the parts around the channel that the user's system provides.
* Nothing here is part of the IP.

* electrode: the electrode-impedance network of one lead, 51 k in parallel with 47 nF, in series with
* the lead (IEC 60601-2-27, Particular requirements for electrocardiographic monitoring equipment).
.subckt electrode a b
re a b 51k
ce a b 47n
.ends electrode

* diff_input: the user's differential signal at 0.5 V common mode, through the electrodes of both leads.
* The node x carries the input as a voltage; half of x times gain lands on either lead, so the
* differential input is gain * v(x).
.subckt diff_input x inp inn params: gain=1
vcm cm 0 0.5
ep sp cm x 0 {gain/2}
eq cm sn x 0 {gain/2}
xep sp inp electrode
xen sn inn electrode
.ends diff_input

* iref_sink: the user's bias-current sink, a kit nfet_01v8 1:1 mirror fed from an ideal bench current.
* Its output can't pull iref below vss, so the bias capacitance starts empty at power-up (second review
* of the plan, case 1). W/L = 4/4, long enough to stay in saturation with iref near 1 V; it serves DC
* and start-up only (its noise is not the stated I_ref noise, which the noise bench adds as a term).
.subckt iref_sink vdd vss iref params: ival=5u
iin vdd d {ival}
xmd d d vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmo iref d vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends iref_sink

* drive: a logic input of the channel (rng, en) as the user's chip drives it, through a kit buffer.
.subckt drive a y vdd vss
xb a vss vss vdd vdd y sky130_fd_sc_hd__buf_1
.ends drive

* edge_steps: a simulator aid, not part of any circuit: breakpoints every 0.1 ns from 0.5 to 2.0 ns after
* each edge of the benches' 2 MHz clock source (both edges, every 250 ns), while the kit clkbuf_1 behind
* it switches (its output crosses half the supply about 1.3 ns after the source's ramp starts, tt) and
* the flip-flops it clocks resolve. Each source drives only its own resistor. The converter's own bench
* takes it: with it the extracted converter alone counted 61 of 60.2 at every locked corner (Design
* failures, "plarvo_f2d drawn"). The channel's benches take it with a finer charge tolerance and a 5 ns
* step limit (Design failures, "The counts trusted").
.subckt edge_steps
vg1 g1 0 pulse(0 1 0.5n 0.1n 0.1n 0.1n 250n)
rg1 g1 0 1meg
vg2 g2 0 pulse(0 1 0.8n 0.1n 0.1n 0.1n 250n)
rg2 g2 0 1meg
vg3 g3 0 pulse(0 1 1.1n 0.1n 0.1n 0.1n 250n)
rg3 g3 0 1meg
vg4 g4 0 pulse(0 1 1.4n 0.1n 0.1n 0.1n 250n)
rg4 g4 0 1meg
vg5 g5 0 pulse(0 1 1.7n 0.1n 0.1n 0.1n 250n)
rg5 g5 0 1meg
.ends edge_steps

* edge_watch: a simulator aid, not part of any circuit: an ideal copy of the node n across 1 pF. The
* copy is a voltage-controlled voltage source, whose control port draws no current, so n is not loaded.
* ngspice bounds each step's error on every capacitor's charge relative to that charge (reltol), so the
* steps follow n's edges at 1 pF as they would at n's own capacitance under a fine charge tolerance. It
* does not catch an edge taken whole within one step (the step's own current widens the tolerance), so
* the channel's benches keep the fine charge tolerance and the breakpoints beside it (Design failures,
* "The counts bench in two parts").
.subckt edge_watch n
ew w 0 n 0 1
cw w 0 1p
.ends edge_watch

