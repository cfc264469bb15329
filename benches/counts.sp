* counts: the whole channel at five DC inputs of one range, one clock; prints count, min_step, idd_ua
* Five copies of plarvo_channel share the clock and en; each has its own supply source (for its supply
* current), its own bias sink and its own electrodes. 256 clock cycles; the last 128 are counted by
* scripts/count.tcl (the bench's post).
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_channel.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
* rng: 0 low range (25 mV full scale), 1 high range (250 mV); the row sets it.
.param rng=0 iref=2.5u
.param fsv={0.025*(1+9*rng)}
*---- Force: supplies (5 us ramp), bias sinks, electrodes, clock and en with real edges ------------
vdd0 vdd0 0 pwl(0 0 5u {vdd})
vdd1 vdd1 0 pwl(0 0 5u {vdd})
vdd2 vdd2 0 pwl(0 0 5u {vdd})
vdd3 vdd3 0 pwl(0 0 5u {vdd})
vdd4 vdd4 0 pwl(0 0 5u {vdd})
* the user's logic and clock supply
vddl vddl 0 pwl(0 0 5u {vdd})
xs0 vddl 0 iref0 iref_sink ival={iref}
xs1 vddl 0 iref1 iref_sink ival={iref}
xs2 vddl 0 iref2 iref_sink ival={iref}
xs3 vddl 0 iref3 iref_sink ival={iref}
xs4 vddl 0 iref4 iref_sink ival={iref}
* 2 MHz clock, 2 ns edges, through a kit clock buffer
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclk clks 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_1
* en: a 2 ns edge at 8 us, once the supply has settled; rng follows the supply
ven ens 0 pwl(0 0 8u 0 8.002u {vdd})
xen ens en vddl 0 drive
vrng rngs 0 pwl(0 0 5u {rng*vdd})
xrng rngs rngp vddl 0 drive
* differential inputs at 0.5 V common mode: -0.8, -0.4, 0, +0.4, +0.8 of full scale
vcm cm 0 0.5
vp0 sp0 cm {-0.4*fsv}
vn0 cm sn0 {-0.4*fsv}
vp1 sp1 cm {-0.2*fsv}
vn1 cm sn1 {-0.2*fsv}
vp2 sp2 cm 0
vn2 cm sn2 0
vp3 sp3 cm {0.2*fsv}
vn3 cm sn3 {0.2*fsv}
vp4 sp4 cm {0.4*fsv}
vn4 cm sn4 {0.4*fsv}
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
*---- DUT ----------------------------------------------------------------------------------------
xc0 vdd0 0 inp0 inn0 rngp en iref0 clk y0 plarvo_channel
xc1 vdd1 0 inp1 inn1 rngp en iref1 clk y1 plarvo_channel
xc2 vdd2 0 inp2 inn2 rngp en iref2 clk y2 plarvo_channel
xc3 vdd3 0 inp3 inn3 rngp en iref3 clk y3 plarvo_channel
xc4 vdd4 0 inp4 inn4 rngp en iref4 clk y4 plarvo_channel
*---- Save (only the nodes a measure needs) --------------------------------------------------------
.save v(clk) v(y0) v(y1) v(y2) v(y3) v(y4) i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdd4)
*---- Control: run, measure, print "name = value" ------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 5n 128u 0 10n
* supply current of each copy, averaged over the counted cycles (64 us to 128 us)
meas tran idd0 avg i(vdd0) from=64u to=128u
meas tran idd1 avg i(vdd1) from=64u to=128u
meas tran idd2 avg i(vdd2) from=64u to=128u
meas tran idd3 avg i(vdd3) from=64u to=128u
meas tran idd4 avg i(vdd4) from=64u to=128u
let idd_ua = -1e6 * idd0
print idd_ua
let idd_ua = -1e6 * idd1
print idd_ua
let idd_ua = -1e6 * idd2
print idd_ua
let idd_ua = -1e6 * idd3
print idd_ua
let idd_ua = -1e6 * idd4
print idd_ua
wrdata counts.dat v(clk) v(y0) v(y1) v(y2) v(y3) v(y4)
.endc
.end
