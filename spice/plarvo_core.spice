* plarvo_core: the analog core of the Plarvo channel (Plarvo architecture, "Blocks").
* bias -> transconductor -> low-voltage cascode mirror -> five-stage current-starved ring -> buffer.
* The transconductor's drain "in" (I_T + i) and the mirror's output (sinking I_T - i) and its centre
* current I_0 all meet on ictl, so the ring's control diode receives I_c = I_0 + 2i.
* The core is drawn whole (layout/plarvo_core.tcl: the five drawn cells and the wiring between them);
* the benches simulate its extraction, which holds the wires' own capacitance, so this netlist, the
* schematic that the drawing is matched against, carries no estimated wire loads.
* vddr supplies the ring and its buffer alone: a pin of its own, so that a bench can read the ring's
* power (the noise bench's ring-jitter term; the drawn ring's devices have numbers for names, so their
* currents can't be read one by one) and a chip can feed the switching ring from a quieter rail than the
* front end's.
.subckt plarvo_core vdd vddr vss inp inn rng en iref vco
xbias vdd vss iref vbp vbc plarvo_bias
xgm vdd vss inp inn rng vbp ip ictl plarvo_gm
xmir vdd vss ip ictl vbp vbc plarvo_mirror
xring vddr vss ictl en ph1 ph2 ph3 ph4 ph5 plarvo_ring
xbuf vddr vss ph5 vco plarvo_buf
.ends plarvo_core
