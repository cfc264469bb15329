* fit: nine copies of the core in the high range at DC inputs from -250 mV to +250 mV; prints
* sdr_high_db, k_d1, k_d2, k_d3 (the post: scripts/fit.tcl, frequency by scripts/freq.tcl from
* interpolated crossings of each ring's fifth phase, a slow rail-to-rail edge that interpolates well).
* SDR from the third-order fit as in Cardes et al., "SNDR Limits of Oscillator-Based Sensor Readout
* Circuits", section 5, equation 16.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_core.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=2.5u
*---- Force: supplies (5 us ramp), bias sinks, electrodes, en, rng = 1 ------------------------------
vdd vdd 0 pwl(0 0 5u {vdd})
vddl vddl 0 pwl(0 0 5u {vdd})
ven ens 0 pwl(0 0 8u 0 8.002u {vdd})
xen ens en vddl 0 drive
xrng vddl rngp vddl 0 drive
vcm cm 0 0.5
* nine differential inputs, -250 mV to +250 mV in steps of 62.5 mV: half of each on either lead
vp0 sp0 cm -0.125
vn0 cm sn0 -0.125
vp1 sp1 cm -0.09375
vn1 cm sn1 -0.09375
vp2 sp2 cm -0.0625
vn2 cm sn2 -0.0625
vp3 sp3 cm -0.03125
vn3 cm sn3 -0.03125
vp4 sp4 cm 0
vn4 cm sn4 0
vp5 sp5 cm 0.03125
vn5 cm sn5 0.03125
vp6 sp6 cm 0.0625
vn6 cm sn6 0.0625
vp7 sp7 cm 0.09375
vn7 cm sn7 0.09375
vp8 sp8 cm 0.125
vn8 cm sn8 0.125
xep0 sp0 inp0 electrode
xen0 sn0 inn0 electrode
xep1 sp1 inp1 electrode
xen1 sn1 inn1 electrode
xep2 sp2 inp2 electrode
xen2 sn2 inn2 electrode
xep3 sp3 inp3 electrode
xen3 sn3 inn3 electrode
xep4 sp4 inp4 electrode
xen4 sn4 inn4 electrode
xep5 sp5 inp5 electrode
xen5 sn5 inn5 electrode
xep6 sp6 inp6 electrode
xen6 sn6 inn6 electrode
xep7 sp7 inp7 electrode
xen7 sn7 inn7 electrode
xep8 sp8 inp8 electrode
xen8 sn8 inn8 electrode
xs0 vddl 0 iref0 iref_sink ival={iref}
xs1 vddl 0 iref1 iref_sink ival={iref}
xs2 vddl 0 iref2 iref_sink ival={iref}
xs3 vddl 0 iref3 iref_sink ival={iref}
xs4 vddl 0 iref4 iref_sink ival={iref}
xs5 vddl 0 iref5 iref_sink ival={iref}
xs6 vddl 0 iref6 iref_sink ival={iref}
xs7 vddl 0 iref7 iref_sink ival={iref}
xs8 vddl 0 iref8 iref_sink ival={iref}
*---- DUT: each core drives the sampler flip-flop of a converter's input as its load -----------------
xc0 vdd 0 inp0 inn0 rngp en iref0 vco0 plarvo_core
xc1 vdd 0 inp1 inn1 rngp en iref1 vco1 plarvo_core
xc2 vdd 0 inp2 inn2 rngp en iref2 vco2 plarvo_core
xc3 vdd 0 inp3 inn3 rngp en iref3 vco3 plarvo_core
xc4 vdd 0 inp4 inn4 rngp en iref4 vco4 plarvo_core
xc5 vdd 0 inp5 inn5 rngp en iref5 vco5 plarvo_core
xc6 vdd 0 inp6 inn6 rngp en iref6 vco6 plarvo_core
xc7 vdd 0 inp7 inn7 rngp en iref7 vco7 plarvo_core
xc8 vdd 0 inp8 inn8 rngp en iref8 vco8 plarvo_core
xl0 0 vco0 0 0 vddl vddl q0 sky130_fd_sc_hd__dfxtp_1
xl1 0 vco1 0 0 vddl vddl q1 sky130_fd_sc_hd__dfxtp_1
xl2 0 vco2 0 0 vddl vddl q2 sky130_fd_sc_hd__dfxtp_1
xl3 0 vco3 0 0 vddl vddl q3 sky130_fd_sc_hd__dfxtp_1
xl4 0 vco4 0 0 vddl vddl q4 sky130_fd_sc_hd__dfxtp_1
xl5 0 vco5 0 0 vddl vddl q5 sky130_fd_sc_hd__dfxtp_1
xl6 0 vco6 0 0 vddl vddl q6 sky130_fd_sc_hd__dfxtp_1
xl7 0 vco7 0 0 vddl vddl q7 sky130_fd_sc_hd__dfxtp_1
xl8 0 vco8 0 0 vddl vddl q8 sky130_fd_sc_hd__dfxtp_1
*---- Save ---------------------------------------------------------------------------------------
.save v(xc0.ph5) v(xc1.ph5) v(xc2.ph5) v(xc3.ph5) v(xc4.ph5) v(xc5.ph5) v(xc6.ph5) v(xc7.ph5) v(xc8.ph5)
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 5n 60u 0 5n
wrdata fit.dat v(xc0.ph5) v(xc1.ph5) v(xc2.ph5) v(xc3.ph5) v(xc4.ph5) v(xc5.ph5) v(xc6.ph5) v(xc7.ph5) v(xc8.ph5)
.endc
.end
