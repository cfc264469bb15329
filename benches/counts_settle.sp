* counts_settle: the whole channel from power-up to the start of the counts bench's window, at one DC input
* The first part of each of the counts bench's runs (scripts/model.tcl counts): a 5 us supply ramp, en at
* 8 us, 116 clock cycles at the DC input set by vx (a fraction of the range's full scale), to 58 us,
* twelve cycles before the first counted clock edge. It writes every node's voltage at 58 us (state.dat);
* benches/counts.sp starts from them and runs the counted window. Nothing here is counted, so the step
* control is ngspice's own with a 20 ns limit (at tt, low range, -0.8, a restart at 62 us gave 51 counts
* against 50.57 half cycles and 63.149 uA against 63.147 uA from one run of 131 us), and the converter's
* flip-flops, whatever they hold at 58 us, are resampled before their first counted output (Design
* failures, "The counts bench in two parts").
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
* full scale (scripts/model.tcl sets it)
vx x 0 dc 0
xin x inp inn diff_input gain={fsv}
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vdd 0 inp inn rngp en iref clk y plarvo_channel
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly clk y 0 0 vddl vddl ycap sky130_fd_sc_hd__dfxtp_1
*---- Control: run to 58 us, keep the last 20 ns, write every vector ---------------------------------
* With a start time the default step limit is (stop - start) / 50, so the limit is given (20 ns).
.control
set wr_singlescale
set wr_vecnames
tran 20n 58u 57.98u 20n
wrdata state.dat all
.endc
.end
