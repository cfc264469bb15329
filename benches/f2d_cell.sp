* f2d_cell: plarvo_f2d alone, its vco a bench square of 470 kHz through a kit buffer (standing for the
* level-restoring buffer's rail-to-rail output), clocked at 2 MHz through the kit's clkbuf_1 as the
* channel's benches are, y loaded by the decimator's first flip-flop. Writes clk and y after a 5 us supply
* ramp; the post (scripts/count.tcl) counts the ones of y at the last 128 rising clock edges, which must
* lie within one of 2 f T = 2 x 470 kHz x 64 us = 60.2.
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 5u {vdd})
* the user's logic and clock supply
vddl vddl 0 pwl(0 0 5u {vdd})
vvss vss 0 0
* 2 MHz clock, 2 ns edges, through a kit clock buffer
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks vss vss vddl vddl clk sky130_fd_sc_hd__clkbuf_1
* 470 kHz square, 2 ns edges, from 6 us on, through a kit buffer
vsq sq 0 pulse(0 {vdd} 6u 2n 2n 1.06183u 2.12766u)
xsq sq vss vss vddl vddl vco sky130_fd_sc_hd__buf_1
* Simulator aid, not part of the converter: breakpoints 0.2 to 1.8 ns after each clock ramp, where the
* flip-flops resolve (as in benches/counts.sp; Design failures, section "Benches"). The source drives
* only its own resistor.
vguide guide 0 pulse(0 1 2.2n 0.4n 0.4n 0.8n 250n)
rguide guide 0 1meg
* and every 0.1 ns from 0.5 to 2.0 ns after each clock source edge, while the buffered clock switches
* (fixture.spice, edge_steps): with the kit cells on their extraction, the source above alone left the
* converter miscounting (Design failures, "plarvo_f2d drawn").
xsteps edge_steps
*---- DUT ----------------------------------------------------------------------------------------
xf vdd vss vco clk y plarvo_f2d
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly clk y vss vss vddl vddl ycap sky130_fd_sc_hd__dfxtp_1
*---- Save (only the nodes the count needs) ------------------------------------------------------
.save v(clk) v(y)
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 5n 80u 0 20n
wrdata f2d_cell.dat v(clk) v(y)
.endc
.end
