* gain: the whole channel on transistors, one copy in each range, at two DC inputs (-0.4 and +0.4 of
* the range's full scale); the gain bench (scripts/model.tcl) measures the conversion gain from the
* interpolated VCO phase over the counted window and counts y over the same cycles (design review R5).
* Each run starts from the operating point with the ring held (en = 0, a defined state, review R8), en
* rises at 1 us; the last 128 cycles of the 150 after en are counted, from 12 us on (the fit bench found
* its frequencies settled 7 us after en); the run goes on to 82 us so that the VCO crosses after the
* window's end at the slowest corner (ss, the low range at -0.4: about 3 us a period).
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_channel.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
*---- Force: supplies, bias sinks, electrodes, clock and en with real edges, rng -----------------
vdd vdd 0 {vdd}
* the user's logic and clock supply
vddl vddl 0 {vdd}
xs0 vddl 0 iref0 iref_sink ival={iref}
xs1 vddl 0 iref1 iref_sink ival={iref}
* 2 MHz clock, 2 ns edges, through a kit clock buffer (one a copy, as the counts bench's)
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk0 clks 0 0 vddl vddl clk0 sky130_fd_sc_hd__clkbuf_1
xclk1 clks 0 0 vddl vddl clk1 sky130_fd_sc_hd__clkbuf_1
ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
xen0 ens en0 vddl 0 drive
xen1 ens en1 vddl 0 drive
* copy 0 in the low range (rng = 0), copy 1 in the high range (rng = 1)
xrng0 0 rng0 vddl 0 drive
xrng1 vddl rng1 vddl 0 drive
* differential inputs at 0.5 V common mode through the electrodes: vx is the input as a fraction of
* full scale, 25 mV (low) and 250 mV (high)
vx x 0 dc -0.4
xin0 x inp0 inn0 diff_input gain=0.025
xin1 x inp1 inn1 diff_input gain=0.25
* Simulator aids, not part of the channel, as in the counts bench (Design failures, "The counts
* trusted"): breakpoints every 0.1 ns from 0.5 to 2.0 ns after each edge of the clock source (fixture.spice,
* edge_steps), breakpoints 2.2 to 3.8 ns after each clock ramp (vguide), a charge tolerance of 1e-17 C,
* under the kit flip-flops' inner charges, and a 5 ns step limit. Each source drives only its own resistor.
xsteps edge_steps
vguide guide 0 pulse(0 1 2.2n 0.4n 0.4n 0.8n 250n)
rguide guide 0 1meg
.option chgtol=1e-17
*---- DUT ----------------------------------------------------------------------------------------
xc0 vdd vdd 0 inp0 inn0 rng0 en0 iref0 clk0 y0 plarvo_channel
xc1 vdd vdd 0 inp1 inn1 rng1 en1 iref1 clk1 y1 plarvo_channel
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly0 clk0 y0 0 0 vddl vddl ycap0 sky130_fd_sc_hd__dfxtp_1
xly1 clk1 y1 0 0 vddl vddl ycap1 sky130_fd_sc_hd__dfxtp_1
*---- Save (only the nodes a measure needs) --------------------------------------------------------
.save v(clk0) v(y0) v(xc0.vco) v(clk1) v(y1) v(xc1.vco)
*---- Control: two runs, one a DC input; the gain bench reads gain0.dat and gain1.dat ---------------
.control
set wr_singlescale
set wr_vecnames
alter vx dc = -0.4
tran 5n 82u 0 5n
wrdata gain0.dat v(clk0) v(y0) v(xc0.vco) v(clk1) v(y1) v(xc1.vco)
alter vx dc = 0.4
tran 5n 82u 0 5n
wrdata gain1.dat v(clk0) v(y0) v(xc0.vco) v(clk1) v(y1) v(xc1.vco)
.endc
.end
