* dec_flow_y: the converter's clock-to-y delay for the decimator's flow (scripts/dec_flow.tcl). The
* converter (plarvo_f2d) on its kit cells, clocked through a kit clock buffer with real edges as the
* channel's benches are, y loaded by the decimator's first flip-flop; its ring input vco is a bench
* stimulus, a square wave at a quarter of the clock through a kit buffer, so that y toggles on every
* falling clock edge (q = 1 1 0 0 ..., y = q[n] xor q[n-1] = 0 1 0 1 ...) and both of its edges are timed.
* The script runs this deck at each slow and fast corner behind its own header (models, .temp, vdd) and
* the kit cells, and reads y's delay from clk's falling 50 % crossing to y's 50 % crossing in ydelay.dat.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_f2d.spice
*---- Parameters ---------------------------------------------------------------------------------
* vdd comes from the header. The clock starts once the supply has settled (ramp 0 to 1 us, clock from
* 2 us); 16 cycles, of which the script skips the first five (the converter's four-register pipeline
* and one more).
*---- Force: supply ramp, clock and vco with real edges ------------------------------------------
vdd vdd 0 pwl(0 0 1u {vdd})
* 2 MHz clock, 2 ns edges, through a kit clock buffer (as the counts and gain benches)
vclk clks 0 pulse(0 {vdd} 2u 2n 2n 248n 500n)
xclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
* vco: 500 kHz, 2 ns edges a quarter period after the rising clock edges, far from every sampling edge,
* through a kit buffer (a bench stimulus: in the channel, the level-restoring buffer drives vco)
vvco vcos 0 pulse(0 {vdd} 2.125u 2n 2n 998n 2u)
xvco vcos 0 0 vdd vdd vco sky130_fd_sc_hd__buf_1
*---- DUT ----------------------------------------------------------------------------------------
xf vdd 0 vco clk y plarvo_f2d
* y's load: the decimator's first flip-flop (its D pin; the flow puts a kit buffer of about the same
* input capacitance at the port) and 5 fF of wiring, some 25 um of first and second metal between
* the converter's output register and the decimator's port
xly clk y 0 0 vdd vdd ycap sky130_fd_sc_hd__dfxtp_1
cwy y 0 5f
* Simulator aid, not part of the circuit: tighter time-step control. With the defaults and a 0.2 ns step
* limit ngspice took two points on a clock edge, and the delays came out 90 ps off those of a 20 ps limit;
* with these and a 1 ns limit they are within 2 ps of it, in a tenth of its time (Design failures,
* section "The decimator's flow").
.options reltol=1e-4 trtol=1
*---- Save (only the nodes a measure needs) --------------------------------------------------------
.save v(clk) v(y)
*---- Control: one run; the script measures ydelay.dat -------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 10p 10u 0 1n
wrdata ydelay.dat v(clk) v(y)
.endc
.end
