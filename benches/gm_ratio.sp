* gm_ratio: ratio of the range gains from the transconductor's output current; prints ratio
* Bias, transconductor and mirror as in the core, loaded as the core loads them (review R10): the ring
* at en = 0, whose control diode takes ictl, and the buffer on ph5. A DC sweep over each range's full
* scale; the straight-line slope of the current into the ring's control diode (I_c = I_0 + 2i), read
* through a 0 V probe. Schematic figure; mismatch samples come from the row.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xs vdd 0 iref iref_sink ival={iref}
xen 0 en vdd 0 drive
vrngs rngs 0 0
xrng rngs rngp vdd 0 drive
* differential source at 0.5 V common mode, through the electrodes
vd vdiff 0 0
xin vdiff inp inn diff_input
*---- DUT ----------------------------------------------------------------------------------------
xb vdd 0 iref vbp vbc plarvo_bias
xg vdd 0 inp inn rngp vbp ip ictl plarvo_gm
xm vdd 0 ip ictl vbp vbc plarvo_mirror
vprobe ictl ictlr 0
xr vdd 0 ictlr en ph1 ph2 ph3 ph4 ph5 plarvo_ring
xbu vdd 0 ph5 vco plarvo_buf
*---- Control ------------------------------------------------------------------------------------
.control
op
* the supply of this corner, kept as a variable: vectors belong to the plot that made them
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
* low range: rng = 0, +-25 mV
dc vd -0.025 0.025 0.0025
let x = v(vdiff)
let ic = i(vprobe)
let gm_low = mean((x - mean(x)) * (ic - mean(ic))) / mean((x - mean(x)) * (x - mean(x)))
set gm_low = $&gm_low
* high range: rng = 1, +-250 mV
alter vrngs dc = $vdd_now
dc vd -0.25 0.25 0.025
let x = v(vdiff)
let ic = i(vprobe)
let gm_high = mean((x - mean(x)) * (ic - mean(ic))) / mean((x - mean(x)) * (x - mean(x)))
let gm_low_us = 1e6 * $gm_low
let gm_high_us = 1e6 * gm_high
let ratio = $gm_low / gm_high
print gm_low_us gm_high_us ratio
.endc
.end
