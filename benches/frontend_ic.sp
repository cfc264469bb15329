* frontend_ic: I_c(v) of bias, transconductor and mirror alone, high range, ictl held; prints the current
* into the held ictl at nine DC inputs (file ic.dat, fitted by the post: scripts/fit.tcl -pairs), and the
* mirror's input and output currents (ip.dat) so that the mirror's own share of the bow can be fitted
* apart. Bench only: ictl is held by an ideal voltage source (vctl, 0.55 V by default, where the ring's
* control diode will sit) through a 0 V probe, so the ring's f(I_c) takes no part. Schematic figure.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u vctl=0.55
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xs vdd 0 iref iref_sink ival={iref}
xrng vdd rngp vdd 0 drive
* differential source at 0.5 V common mode, through the electrodes
vd vdiff 0 0
xin vdiff inp inn diff_input
*---- DUT ----------------------------------------------------------------------------------------
xb vdd 0 iref vbp vbc plarvo_bias
xg vdd 0 inp inn rngp vbp ip ictl plarvo_gm
xm vdd 0 ip ictl vbp vbc plarvo_mirror
vprobe ictl ictlh 0
vhold ictlh 0 {vctl}
*---- Save ---------------------------------------------------------------------------------------
.save v(vdiff) i(vprobe) v(ip) v(ictl) v(xm.nb) v(xm.na) @m.xm.xmco.msky130_fd_pr__nfet_01v8[id] @m.xm.xmci.msky130_fd_pr__nfet_01v8[id] @m.xg.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xg.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
* tight tolerances: the fit resolves a bow of 1e-4 of a 0.9 uA deviation (about 0.1 nA)
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
*---- Control ------------------------------------------------------------------------------------
.control
set wr_singlescale
op
* the output's compliance at 0 V: V(nb) + V_dsat(MCO) + 50 mV
let compliance_v = v(xm.nb) + @m.xm.xmco.msky130_fd_pr__nfet_01v8[vdsat] + 0.05
let mco_margin_v = v(ictl) - v(xm.nb) - @m.xm.xmco.msky130_fd_pr__nfet_01v8[vdsat]
print compliance_v mco_margin_v
dc vd -0.25 0.25 0.0625
* I_c: the current from ictl into the held node (I_0 + in - mirror output)
let ic = i(vprobe)
* the same with an ideal mirror (output = input): the transconductor and I_0 alone
let ic_ideal = abs(@m.xm.xm0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xg.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xg.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
* the mirror's error: output less input current
let mir_err = abs(@m.xm.xmco.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xm.xmci.msky130_fd_pr__nfet_01v8[id])
let ip_max_v = vecmax(v(ip))
let ip_min_v = vecmin(v(ip))
let mir_err_pp_na = 1e9 * (vecmax(mir_err) - vecmin(mir_err))
print ip_max_v ip_min_v mir_err_pp_na
wrdata ic.dat ic
wrdata icideal.dat ic_ideal
.endc
.end
