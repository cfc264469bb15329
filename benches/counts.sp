* counts: the counted window of one of the counts bench's runs, from the state that counts_settle left
* The second part of each run (scripts/model.tcl counts): the channel at its DC input from every node's
* voltage at 58 us after power-up (.ic lines written in below), with supplies, en and rng at their final
* values and the clock in phase (58 us is a whole number of clock periods), to 73 us, that is 131 us
* after power-up. The counts bench counts y over the last 128 rising clock edges before 70 us (128 us
* after power-up: 256 clock cycles, the last 128 counted) and checks each count against the VCO's phase
* over the span it holds. The span starts three clock edges before the window, 4.5 us into the run,
* after at least one rising crossing of the VCO at the slowest corner (ss, -0.8 of full scale: about
* 1.6 us a half period), and the run goes on 3 us so that the VCO crosses after the window's end. The
* supply current of the core and converter is averaged over the counted cycles.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_channel.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
* rng: 0 low range (25 mV full scale), 1 high range (250 mV); the row sets it.
.param rng=0 iref=5u
.param fsv={0.025*(1+9*rng)}
*---- Force: supplies, bias sink, electrodes, clock and en at their values after 58 us -------------
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
xs vddl 0 iref iref_sink ival={iref}
* 2 MHz clock, 2 ns edges, through a kit clock buffer
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_1
ven ens 0 {vdd}
xen ens en vddl 0 drive
vrng rngs 0 {rng*vdd}
xrng rngs rngp vddl 0 drive
* differential input at 0.5 V common mode through the electrodes: vx is the input as a fraction of
* full scale (scripts/model.tcl sets it)
vx x 0 dc 0
xin x inp inn diff_input gain={fsv}
* Simulator aids, not part of the channel (Design failures, "The counts trusted" and "The counts bench
* in two parts"): the kit's flip-flops in ngspice took a sample out of time unless the steps are short
* where they switch. Breakpoints every 0.1 ns from 0.5 to 2.0 ns after each edge of the clock source
* (fixture.spice, edge_steps): without them the step across the buffered clock's edge reached 340 to
* 800 ps and a flip-flop passed its input through. A charge tolerance of 1e-17 C: the flip-flops hold
* about 1e-15 C on an inner node, under ngspice's default of 1e-14 C, and a held latch flipped now and
* then when the VCO's edge reached the sampler within one step. A watch on vco (fixture.spice,
* edge_watch), which makes the steps follow vco's edges. vguide adds breakpoints 2.2 to 3.8 ns after
* each clock ramp, where the flip-flops have just switched; 5 ns is the step limit. Each source drives
* only its own resistor or capacitor.
xsteps edge_steps
xwatch xc.vco edge_watch
vguide guide 0 pulse(0 1 2.2n 0.4n 0.4n 0.8n 250n)
rguide guide 0 1meg
.option chgtol=1e-17
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vdd 0 inp inn rngp en iref clk y plarvo_channel
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly clk y 0 0 vddl vddl ycap sky130_fd_sc_hd__dfxtp_1
*---- The state at 58 us -------------------------------------------------------------------------
* (the .ic lines of counts_settle's state.dat)
*---- Save (only the nodes a measure needs) --------------------------------------------------------
.save v(clk) v(y) v(xc.vco) i(vdd)
*---- Control: run, measure, print "name = value" ------------------------------------------------
* idd_ua: supply current of the core and converter in uA
.control
set wr_singlescale
set wr_vecnames
tran 5n 73u 0 5n
meas tran idd0 avg i(vdd) from=6u to=70u
let idd_ua = -1e6 * idd0
print idd_ua
wrdata counts.dat v(clk) v(y) v(xc.vco)
.endc
.end
