* counts: the whole channel at five DC inputs of one range; prints count, phase_counts, min_step, idd_ua
* One channel simulated five times, one DC input a run (-0.8, -0.4, 0, +0.4, +0.8 of the range's full
* scale): five runs of one copy take a third of the time of one run of five copies, whose every clock
* edge would be solved for all five. Each run: a 5 us supply ramp, en at 8 us, 256 clock cycles; the
* last 128 before 128 us are counted by scripts/count.tcl (the bench's post), and the supply current of
* the core and converter is averaged over them. The post checks each count against the VCO's phase
* over the counted window (phase_counts, design review R5, V1) and fails the run where one is further
* than one count from it; the run goes on to 131 us so that the VCO crosses after the window's end at
* the slowest corner (ss, -0.8 of full scale: about 1.6 us a half period).
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_channel.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
* rng: 0 low range (25 mV full scale), 1 high range (250 mV); the row sets it.
.param rng=0 iref=5u
.param fsv={0.025*(1+9*rng)}
*---- Force: supplies (5 us ramp), bias sink, electrodes, clock and en with real edges ---------------
vdd vdd 0 pwl(0 0 5u {vdd})
* the user's logic and clock supply
vddl vddl 0 pwl(0 0 5u {vdd})
xs vddl 0 iref iref_sink ival={iref}
* 2 MHz clock, 2 ns edges, through a kit clock buffer
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_1
* en: a 2 ns edge at 8 us, once the supply has settled; rng follows the supply
ven ens 0 pwl(0 0 8u 0 8.002u {vdd})
xen ens en vddl 0 drive
vrng rngs 0 pwl(0 0 5u {rng*vdd})
xrng rngs rngp vddl 0 drive
* differential input at 0.5 V common mode through the electrodes: vx is the input as a fraction of
* full scale
vx x 0 dc -0.8
xin x inp inn diff_input gain={fsv}
* Simulator aids, not part of the channel (Design failures, "The counts trusted"): the kit's flip-flops
* in ngspice took a sample out of time unless three things hold. Breakpoints every 0.1 ns from 0.5 to
* 2.0 ns after each edge of the clock source, both edges (fixture.spice, edge_steps): without them the
* step across the buffered clock's edge reached 340 to 800 ps, and a flip-flop passed its input through
* within one step. A charge tolerance of 1e-17 C: the flip-flops hold about 1e-15 C on an inner node,
* under ngspice's default of 1e-14 C, so the step control did not see them switch, and a held latch
* flipped when the VCO's edge reached the sampler's input within one step of about 1 ns (still now and
* then at 1e-16 C). A step limit of 5 ns: after steps of 10 to 20 ns a held latch flipped now and then.
* Each source drives only its own resistor; vguide adds breakpoints 2.2 to 3.8 ns after each clock ramp,
* where the flip-flops have just switched.
xsteps edge_steps
vguide guide 0 pulse(0 1 2.2n 0.4n 0.4n 0.8n 250n)
rguide guide 0 1meg
.option chgtol=1e-17
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vdd 0 inp inn rngp en iref clk y plarvo_channel
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly clk y 0 0 vddl vddl ycap sky130_fd_sc_hd__dfxtp_1
*---- Save (only the nodes a measure needs) --------------------------------------------------------
.save v(clk) v(y) v(xc.vco) i(vdd)
*---- Control: run, measure, print "name = value" ------------------------------------------------
* idd_ua: supply current of the core and converter in uA, one line a run
.control
set wr_singlescale
set wr_vecnames
alter vx dc = -0.8
tran 5n 131u 0 5n
meas tran idd0 avg i(vdd) from=64u to=128u
let idd_ua = -1e6 * idd0
print idd_ua
wrdata counts0.dat v(clk) v(y) v(xc.vco)
alter vx dc = -0.4
tran 5n 131u 0 5n
meas tran idd1 avg i(vdd) from=64u to=128u
let idd_ua = -1e6 * idd1
print idd_ua
wrdata counts1.dat v(clk) v(y) v(xc.vco)
alter vx dc = 0
tran 5n 131u 0 5n
meas tran idd2 avg i(vdd) from=64u to=128u
let idd_ua = -1e6 * idd2
print idd_ua
wrdata counts2.dat v(clk) v(y) v(xc.vco)
alter vx dc = 0.4
tran 5n 131u 0 5n
meas tran idd3 avg i(vdd) from=64u to=128u
let idd_ua = -1e6 * idd3
print idd_ua
wrdata counts3.dat v(clk) v(y) v(xc.vco)
alter vx dc = 0.8
tran 5n 131u 0 5n
meas tran idd4 avg i(vdd) from=64u to=128u
let idd_ua = -1e6 * idd4
print idd_ua
wrdata counts4.dat v(clk) v(y) v(xc.vco)
.endc
.end
