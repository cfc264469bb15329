* plarvo_channel: the whole Plarvo circuit, the analog core and the frequency-to-digital converter
* (Plarvo architecture, "Blocks"). y is the 2 MS/s first-order sigma-delta bitstream, launched on the
* falling edge of clk. vddr feeds the ring and its buffer alone (a port, so that a chip can feed the
* switching ring from a quieter rail); the benches tie it to vdd. The channel is drawn whole
* (layout/plarvo_channel.tcl) and the benches simulate its extraction, so no wire load is estimated here.
.include plarvo_core.spice
.include plarvo_f2d.spice
.subckt plarvo_channel vdd vddr vss inp inn rng en iref clk y
xcore vdd vddr vss inp inn rng en iref vco plarvo_core
xf2d vdd vss vco clk y plarvo_f2d
.ends plarvo_channel
