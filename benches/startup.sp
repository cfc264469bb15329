* startup: the whole channel from a 5 us supply ramp with en raised with it, 50 us; prints startup_us
* The bias current comes through the user's kit mirror (fixture iref_sink), so the bias capacitance
* starts empty; vsg_bias_start_v shows it (second review of the plan, case 1). The post
* (scripts/freq.tcl settle) times the VCO from the supply at 90 % until its period stays within 1 %
* of its final value. Run with tstep = 1 ns (crossings configuration, bench startup_samples) its post
* also prints discard_samples (scripts/count.tcl discard): the converter's samples after the supply at
* 90 % (4.5 us, where en rises with it) that a user discards, after which the count of y stays within
* one count of a converter settled at 2 f_vco / f_clk (f_vco over the last 10 us).
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_channel.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
* tstep: the transient's step limit. 10 ns serves the startup row, which times the VCO. For the
* converter's bitstream (discard_samples, review finding D7) the runs use 1 ns: at 10 ns and at 2 ns the
* kit flip-flops lost a pair of counts now and then (tt, 1.98 V); at 1 ns a count can still stray by one
* or two now and then (Design failures, section "Benches" of the corner work).
.param tstep=10n
*---- Force: supply ramp, bias sink, electrodes at zero input, clock, en with the supply --------------
vdd vdd 0 pwl(0 0 5u {vdd})
vddl vddl 0 pwl(0 0 5u {vdd})
xs vddl 0 iref iref_sink ival={iref}
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_1
* en raised with the supply: its buffer's input is tied to the logic supply
xen vddl en vddl 0 drive
xrng 0 rngp vddl 0 drive
xin 0 inp inn diff_input
* Simulator aid, not part of the channel: breakpoints 0.2 to 1.8 ns after each clock ramp, where the
* converter's flip-flops resolve. Without them ngspice, stepping up to 20 ns, mis-resolved a flip-flop
* after some clock edges (seen at tt, and at ss with 5 ns); with them a 20 ns limit gives the bitstream
* of 1 ns steps at tt, ss and ff (Design failures, section "Benches"). The source drives only its own
* resistor.
vguide guide 0 pulse(0 1 2.2n 0.4n 0.4n 0.8n 250n)
rguide guide 0 1meg
* the step limit as a value the control section can read (a resistor of tstep x 1e12 ohm, on its own)
rtstep tstep_node 0 {tstep*1e12}
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vdd 0 inp inn rngp en iref clk y plarvo_channel
* y's next stage: the decimator's first flip-flop, capturing y on the rising clock edge
xly clk y 0 0 vddl vddl ycap sky130_fd_sc_hd__dfxtp_1
*---- Save ---------------------------------------------------------------------------------------
.save v(vdd) v(xc.vco) v(xc.xcore.vbp) v(clk) v(y)
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
let tmax = @rtstep[resistance] * 1e-12
tran 5n 50u 0 $&tmax
* the bias diode's source-gate voltage at t = 0 (zero: vbp starts empty) and the lowest vbp of the run
* (a sink that pulled iref below ground would show here)
let vsg_bias_start_v = v(vdd)[0] - v(xc.xcore.vbp)[0]
let vbp_min_v = vecmin(v(xc.xcore.vbp))
print vsg_bias_start_v vbp_min_v
wrdata startup.dat v(vdd) v(xc.vco) v(clk) v(y)
.endc
.end
