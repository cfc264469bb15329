* fit: the core in the high range at nine DC inputs from -250 mV to +250 mV; prints sdr_high_db,
* k_d1, k_d2, k_d3 (the post: scripts/fit.tcl, with the frequency from scripts/freq.tcl's interpolated
* crossings of the ring's fifth phase, a slow edge that interpolates well). One core
* simulated nine times, one input a run. SDR from the third-order fit as in Cardes et al., "SNDR
* Limits of Oscillator-Based Sensor Readout Circuits", section 5, equation 16.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_core.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
*---- Force: supply (5 us ramp), bias sink, electrodes, en, rng = 1 ---------------------------------
vdd vdd 0 pwl(0 0 5u {vdd})
vddl vddl 0 pwl(0 0 5u {vdd})
xs vddl 0 iref iref_sink ival={iref}
ven ens 0 pwl(0 0 8u 0 8.002u {vdd})
xen ens en vddl 0 drive
xrng vddl rngp vddl 0 drive
* differential input vx at 0.5 V common mode, through the electrodes
vx x 0 dc -0.25
xin x inp inn diff_input
*---- DUT: the core, loaded by the sampler flip-flop of a converter ---------------------------------
xc vdd 0 inp inn rngp en iref vco plarvo_core
xl 0 vco 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1
*---- Save ---------------------------------------------------------------------------------------
.save v(xc.ph5)
* a tighter tolerance than the other benches: the fit resolves a bow of 1e-3 of the deviation
.options reltol=1e-4
*---- Control: nine runs, 24 us of settling, then 16 us measured by the post ----------------------
.control
set wr_singlescale
set wr_vecnames
alter vx dc = -0.25
tran 5n 40u 0 5n
wrdata fit0.dat v(xc.ph5)
alter vx dc = -0.1875
tran 5n 40u 0 5n
wrdata fit1.dat v(xc.ph5)
alter vx dc = -0.125
tran 5n 40u 0 5n
wrdata fit2.dat v(xc.ph5)
alter vx dc = -0.0625
tran 5n 40u 0 5n
wrdata fit3.dat v(xc.ph5)
alter vx dc = 0
tran 5n 40u 0 5n
wrdata fit4.dat v(xc.ph5)
alter vx dc = 0.0625
tran 5n 40u 0 5n
wrdata fit5.dat v(xc.ph5)
alter vx dc = 0.125
tran 5n 40u 0 5n
wrdata fit6.dat v(xc.ph5)
alter vx dc = 0.1875
tran 5n 40u 0 5n
wrdata fit7.dat v(xc.ph5)
alter vx dc = 0.25
tran 5n 40u 0 5n
wrdata fit8.dat v(xc.ph5)
.endc
.end
