* gm_cell: plarvo_gm alone, its bias and drains given by the bench
* vbp comes from a bench pfet_01v8_lvt diode 90/14 in 10 fingers fed 5 uA (it stands for the bias
* cell's reference diode); ip and in are held at 0.55 V (the mirror's input level, as in gm_alone)
* through 0 V probes; rng is driven through the fixture's kit buffer, to vdd (high range) and to 0
* (low range). A DC sweep of the differential input over each range's full scale (+-250 mV high,
* +-25 mV low) gives the least-squares slope of i(vpip) - i(vpin), the current out of the cell's in
* less that out of its ip (2i, so the slope is G_m = 2i / v_id); prints gm_high_us, gm_low_us and
* their ratio gm_low / gm_high.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vvss vss 0 0
* the reference diode (bench only) and its 5 uA
xmd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=14 W=90 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48
+ nrd=0.0032 nrs=0.0032
ib vbp 0 5u
vrngs rngs 0 0
xrng rngs rngp vdd 0 drive
vx x 0 dc 0
xin x inp inn diff_input
* the drains held by an ideal source through 0 V probes
vdr dr 0 0.55
vpip dr ipr 0
vpin dr inr 0
*---- DUT ----------------------------------------------------------------------------------------
xg vdd vss inp inn rngp vbp ipr inr plarvo_gm
*---- Control ------------------------------------------------------------------------------------
.control
op
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
* low range, +-25 mV
alter vrngs dc = 0
dc vx -0.025 0.025 0.0025
let xx = v(x)
let ic = i(vpip) - i(vpin)
let gl = mean((xx - mean(xx)) * (ic - mean(ic))) / mean((xx - mean(xx)) * (xx - mean(xx)))
set gl = $&gl
* high range, +-250 mV
alter vrngs dc = $vdd_now
dc vx -0.25 0.25 0.025
let xx = v(x)
let ic = i(vpip) - i(vpin)
let gh = mean((xx - mean(xx)) * (ic - mean(ic))) / mean((xx - mean(xx)) * (xx - mean(xx)))
let gm_low_us = 1e6 * $gl
let gm_high_us = 1e6 * gh
let ratio = $gl / gh
echo "gm_high_us = $&gm_high_us"
echo "gm_low_us = $&gm_low_us"
echo "ratio = $&ratio"
.endc
.end
