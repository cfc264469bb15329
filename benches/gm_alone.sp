* gm_alone: the transconductor alone, its drains held (bench only) at the voltage the mirror and the
* ring will give them; prints the high-range SDR that the transconductor alone implies, both ranges'
* G_m and their ratio, and the saturation margins of the tails, their cascodes and the pair at
* +-250 mV (design findings D1, D3, D4 of the review after the first cut).
* Bias from plarvo_bias as in the core; ip and in held by ideal sources at vdr (0.55 V, and 0.62 V as
* the first cut's mirror and ring gave them), their currents read through 0 V probes. High range: nine
* DC points over +-250 mV through the electrodes; i_c = I_0 + i_in - i_ip (I_0 = 4.5 uA, the centre
* current that the mirror adds: a constant that sets k_d1's scale and leaves the SDR alone) goes to
* scripts/fit.tcl -pairs (the post). Suffix _d55: drains at 0.55 V; _d62: at 0.62 V. At +250 mV inp is
* at 0.625 V (MT1, MC1 at their lowest V_SD) and M2's gate at 0.375 V (M2 at its lowest V_SD);
* the _m figures are the mirror image at -250 mV. Schematic figures; bench gm_alone of the crossings
* configuration (char/crossings.toml), whose post runs:
*   tclsh scripts/fit.tcl -amp 0.25 -pairs "$(awk 'NR>1{printf "%s %s ", $1, $2}' $SIGNOFF_DIR/gm_pairs_d55.dat)" -sdrname sdr_gm_d55_db
* (and the same for d62).
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xs vdd 0 iref iref_sink ival={iref}
vrngs rngs 0 0
xrng rngs rngp vdd 0 drive
vx x 0 dc 0
xin x inp inn diff_input
* the drains: ideal sources (bench only) through 0 V probes
vdr dr 0 0.55
vpip dr ipr 0
vpin dr inr 0
*---- DUT ----------------------------------------------------------------------------------------
xb vdd 0 iref vbp vbc plarvo_bias
xg vdd 0 inp inn rngp vbp ipr inr plarvo_gm
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
set vdrs = ( 0.55 0.62 )
set tags = ( d55 d62 )
let c = 1
while c <= 2
  alter vdr dc = $vdrs[$&c]
  set tag = $tags[$&c]
  * low range G_m, +-25 mV
  alter vrngs dc = 0
  dc vx -0.025 0.025 0.0025
  let xx = v(x)
  let ic = i(vpip) - i(vpin)
  let gl = mean((xx - mean(xx)) * (ic - mean(ic))) / mean((xx - mean(xx)) * (xx - mean(xx)))
  set gl = $&gl
  * high range: nine points over +-250 mV
  alter vrngs dc = $vdd_now
  dc vx -0.25 0.25 0.0625
  let xx = v(x)
  let icu = 4.5 + 1e6 * (i(vpip) - i(vpin))
  wrdata gm_pairs_{$tag}.dat icu
  let ic = i(vpip) - i(vpin)
  let gh = mean((xx - mean(xx)) * (ic - mean(ic))) / mean((xx - mean(xx)) * (xx - mean(xx)))
  let gm_low_us_{$tag} = 1e6 * $gl
  let gm_high_us_{$tag} = 1e6 * gh
  let ratio_{$tag} = $gl / gh
  print gm_low_us_{$tag} gm_high_us_{$tag} ratio_{$tag}
  * margins at +250 mV (inp at 0.625 V: MT1 lowest V_SD, M2 gate at 0.375 V) and at -250 mV
  alter vx dc = 0.25
  op
  let tail_vsd_p_{$tag} = v(vdd) - v(xg.t1)
  let tail_margin_p_{$tag} = v(vdd) - v(xg.t1) - abs(@m.xg.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let casc_margin_p_{$tag} = v(xg.t1) - v(xg.s1) - abs(@m.xg.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let stack_vsd_p_{$tag} = v(vdd) - v(xg.s1)
  print casc_margin_p_{$tag} stack_vsd_p_{$tag}
  let pair_margin_p_{$tag} = v(xg.s2) - v(dr) - abs(@m.xg.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_vs_low_p_{$tag} = v(xg.s2)
  print tail_vsd_p_{$tag} tail_margin_p_{$tag} pair_margin_p_{$tag} pair_vs_low_p_{$tag}
  alter vx dc = -0.25
  op
  let tail_vsd_m_{$tag} = v(vdd) - v(xg.t2)
  let tail_margin_m_{$tag} = v(vdd) - v(xg.t2) - abs(@m.xg.xmt2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let casc_margin_m_{$tag} = v(xg.t2) - v(xg.s2) - abs(@m.xg.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print casc_margin_m_{$tag}
  let pair_margin_m_{$tag} = v(xg.s1) - v(dr) - abs(@m.xg.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print tail_vsd_m_{$tag} tail_margin_m_{$tag} pair_margin_m_{$tag}
  alter vx dc = 0
  let c = c + 1
end
.endc
.end
