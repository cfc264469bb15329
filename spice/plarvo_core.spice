* plarvo_core: the analog core of the Plarvo channel (Plarvo architecture, "Blocks").
* bias -> transconductor -> low-voltage cascode mirror -> five-stage current-starved ring -> buffer.
* The transconductor's drain "in" (I_T + i) and the mirror's output (sinking I_T - i) and its centre
* current I_0 all meet on ictl, so the ring's control diode receives I_c = I_0 + 2i.
* The cw_* capacitors are estimated wire loads on the nets between the cells, parasitics that stand where
* extraction will put its own once the core's top level is drawn (Plarvo specification, "The check":
* schematics are simulated with estimated wire loads); the cells themselves are drawn and simulated from
* their extraction. Estimate: met1/met2 routing at about 0.15 fF/um plus vias, over the distance between
* the blocks of a core about 300 um wide. The drawn cells make the core larger (the transconductor,
* mirror and ring 107,000 to 179,000 um2 each), so these loads may be two or three times low; they stay
* small beside the nets' own capacitance inside the cells (ip, in and vbp about 0.9 to 1.1 pF of wiring
* in the transconductor alone, a phase node about 0.46 pF).
* vddr supplies the ring and its buffer alone: a pin of its own, so that a bench can read the ring's
* power (the noise bench's ring-jitter term; the drawn ring's devices have numbers for names, so their
* currents can't be read one by one) and a chip can route the switching ring's supply apart from the
* front end's. The channel ties it to vdd.
.subckt plarvo_core vdd vddr vss inp inn rng en iref vco
xbias vdd vss iref vbp vbc plarvo_bias
xgm vdd vss inp inn rng vbp ip ictl plarvo_gm
xmir vdd vss ip ictl vbp vbc plarvo_mirror
xring vddr vss ictl en ph1 ph2 ph3 ph4 ph5 plarvo_ring
xbuf vddr vss ph5 vco plarvo_buf
* vbp runs from the bias across the transconductor to the mirror's I_0 device: about 300 um
cw_vbp vbp vss 50f
* vbc: bias to mirror, about 150 um
cw_vbc vbc vss 25f
* ip: transconductor drain to mirror input, about 100 um
cw_ip ip vss 15f
* ictl: the transconductor drain "in", the mirror output and the ring control diode, about 200 um
cw_ictl ictl vss 30f
* ph5 to the buffer: adjacent cells, about 30 um
cw_ph5 ph5 vss 5f
* vco leaves the core towards the converter: about 100 um
cw_vco vco vss 15f
.ends plarvo_core
