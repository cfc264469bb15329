* plarvo_channel: the whole Plarvo circuit, the analog core and the frequency-to-digital converter
* (Plarvo architecture, "Blocks"). y is the 2 MS/s first-order sigma-delta bitstream, launched on the
* falling edge of clk.
* The cw_* capacitor is an estimated wire load, a parasitic that stands where extraction will put its own.
.include plarvo_core.spice
.include plarvo_f2d.spice
.subckt plarvo_channel vdd vss inp inn rng en iref clk y
xcore vdd vdd vss inp inn rng en iref vco plarvo_core
xf2d vdd vss vco clk y plarvo_f2d
* vco from the core's buffer to the sampler flip-flop: the converter sits beside the core, about 50 um
cw_vco vco vss 10f
.ends plarvo_channel
