* channel_cell: the drawn macro alone, extracted whole (the core, the converter's kit cells and the wires
* between them), at zero input: inp and inn at 0.5 V common mode through the electrodes of both leads,
* the low range, I_ref = 5 uA from the fixture's sink, vddr tied to vdd as the channel's benches do; en
* held low for the operating point and raised at 2 us; a 2 MHz clock through the kit's clkbuf_1, y loaded
* by the decimator's first flip-flop. Writes clk and y; the post (scripts/count.tcl) counts the ones of y
* at the last 64 rising clock edges (4 us to 36 us), 2 f0 T = 29.6 at the core's own f0 at tt.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xs vdd 0 iref iref_sink ival=5u
* 2 MHz clock, 2 ns edges, through a kit clock buffer
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
xen ens en vdd 0 drive
vrng rngs 0 0
xrng rngs rngp vdd 0 drive
vd vdiff 0 0
xin vdiff inp inn diff_input
* Simulator aids, not part of the channel, as in the counts bench (Design failures, "The counts
* trusted" and "The counts bench in two parts"): breakpoints every 0.1 ns from 0.5 to 2.0 ns after each
* edge of the clock source (fixture.spice, edge_steps), a charge tolerance of 1e-17 C, under the kit
* flip-flops' inner charges, a watch on vco (fixture.spice, edge_watch) and a 5 ns step limit.
xsteps edge_steps
xwatch xc.vco edge_watch
.option chgtol=1e-17
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vdd 0 inp inn rngp en iref clk y plarvo_channel
xly clk y 0 0 vdd vdd ycap sky130_fd_sc_hd__dfxtp_1
*---- Save (only the nodes the count needs) ------------------------------------------------------
.save v(clk) v(y)
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 5n 36u 0 5n
wrdata channel_cell.dat v(clk) v(y)
.endc
.end
