* plarvo_f2d: XOR frequency-to-digital converter of kit cells (sky130_fd_sc_hd).
* y = q[n] xor q[n-1] of the retimed ring sample; ones density d = 2 f_vco / f_clk, valid for f_vco < f_clk / 2.
* The kit cell library is not included here; the deck or the sign-off tool supplies it.
* Ports: vdd vss vco (buffered ring phase, rail to rail) clk (rising edge samples) y (bitstream, launched on the falling clk edge).
.subckt plarvo_f2d vdd vss vco clk y
* sampler: takes vco, asynchronous to clk, on the rising edge; may go metastable
Xsamp clk vco vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
* retiming stage: a full clock period for the sampler to resolve; its output is q[n]
Xretm clk q0 vss vss vdd vdd qn sky130_fd_sc_hd__dfxtp_1
* previous sample q[n-1]
Xprev clk qn vss vss vdd vdd qp sky130_fd_sc_hd__dfxtp_1
* one on every sampled change of the phase: q[n] xor q[n-1]
Xdiff qn qp vss vss vdd vdd dn sky130_fd_sc_hd__xor2_1
* inverted clock for the output register
Xclkn clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_1
* output register on the falling clk edge: y changes mid-period, so a decimator clocked on the rising edge
* sees about 250 ns of setup and of hold at 2 MHz
Xout clkb dn vss vss vdd vdd y sky130_fd_sc_hd__dfxtp_1
.ends plarvo_f2d
