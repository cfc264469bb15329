* fit: the core at nine DC inputs over its range's full scale (the high range, -250 mV to +250 mV, for sdr_high_db),
* and k_d1, k_d2, k_d3 (the post: scripts/fit.tcl, with the frequency from scripts/freq.tcl's interpolated
* crossings of the ring's fifth phase, a slow edge that interpolates well). One core
* simulated nine times, one input a run. SDR from the third-order fit as in Cardes et al., "SNDR
* Limits of Oscillator-Based Sensor Readout Circuits", section 5, equation 16.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_core.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
* rng: 1 high range (the row's), 0 low; span: the range's full scale, V. The model and gain benches run
* this deck in both ranges (scripts/model.tcl).
.param rng=1 span=0.25
.csparam span={span}
*---- Force: supply, bias sink, electrodes, en, rng ------------------------------------------------
* Each run starts from the operating point with the ring held (en = 0, a defined state, review R8) and
* en rising at 1 us: the bias and the front end start settled, and what the running ring moves (its
* average current on the bias and control nodes) settles within a few microseconds (Control, below).
* Start-up from a supply ramp is the startup bench's.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
xs vddl 0 iref iref_sink ival={iref}
ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
xen ens en vddl 0 drive
vrng rngs 0 {rng*vdd}
xrng rngs rngp vddl 0 drive
* differential input vx at 0.5 V common mode, through the electrodes
vx x 0 dc -0.25
xin x inp inn diff_input
*---- DUT: the core, loaded by the sampler flip-flop of a converter ---------------------------------
xc vdd vdd 0 inp inn rngp en iref vco plarvo_core
xl 0 vco 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1
*---- Save ---------------------------------------------------------------------------------------
.save v(xc.ph5)
* a tighter tolerance than the other benches: the fit resolves a bow of 1e-3 of the deviation
.options reltol=1e-4
*---- Control: nine runs; the post measures from 8 us to the end (7 us after en, 16 us): windows that
*     start 5, 7, 9 and 15 us after en gave the same SDR within 0.005 dB and k_d3 within 0.5 % (tt,
*     70 C, 1.62 V, first cut); one that starts 3 us after en gave k_d3 5 % low -----------------------
.control
set wr_singlescale
set wr_vecnames
let vin = -1 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit0.dat v(xc.ph5)
let vin = -0.75 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit1.dat v(xc.ph5)
let vin = -0.5 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit2.dat v(xc.ph5)
let vin = -0.25 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit3.dat v(xc.ph5)
let vin = 0 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit4.dat v(xc.ph5)
let vin = 0.25 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit5.dat v(xc.ph5)
let vin = 0.5 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit6.dat v(xc.ph5)
let vin = 0.75 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit7.dat v(xc.ph5)
let vin = 1 * span
alter vx dc = $&vin
tran 5n 24u 0 5n
wrdata fit8.dat v(xc.ph5)
.endc
.end
