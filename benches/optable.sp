* optable: the operating point of every signal device of the core (review R2, R3); prints a table of
* V_S, V_D and |V_DS| - |V_dsat| (the saturation margin) for three inputs: 0 V in the low range, and
* +250 mV and -250 mV in the high range (gates at 0.625 V and 0.375 V). No figure is judged; `make
* optable` runs it at one corner (CORNER=...). A series stack (two L = 20 um devices for an L of 40 um)
* acts as one long device: its lower device sits in triode by design, and the upper one's margin is the
* stack's. The range switch is off in the high range and a closed switch (V_DS near 0) in the low range.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_core.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xs vdd 0 iref iref_sink ival={iref}
xen 0 en vdd 0 drive
vrngs rngs 0 0
xrng rngs rngp vdd 0 drive
* differential input at 0.5 V common mode, through the electrodes
vx x 0 dc 0
xin x inp inn diff_input
*---- DUT ----------------------------------------------------------------------------------------
vvss vss 0 0
xc vdd vdd vss inp inn rngp en iref vco plarvo_core
xl 0 vco 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
*---- Control ------------------------------------------------------------------------------------
.control
* each signal device: its instance under the core, its kit model, its source and drain nets
set devs = ( xbias.xmd xbias.xmb xbias.xmc1 xbias.xmc2 xgm.xmt1 xgm.xmt2 xgm.xmc1 xgm.xmc2 xgm.xm1 xgm.xm2 xgm.xmsp xgm.xmsn xmir.xmci xmir.xmco xmir.xmi1 xmir.xmi2 xmir.xmo1 xmir.xmo2 xmir.xm0 xring.xmd1 xring.xmd2 xring.xmr1 xring.xmr2 xring.xmp )
set models = ( pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt )
set srcs = ( vdd vdd xc.xbias.nc vss vdd vdd xc.xgm.t1 xc.xgm.t2 xc.xgm.s1 xc.xgm.s2 xc.xgm.m1 xc.xgm.m1 xc.xmir.na xc.xmir.nb xc.xmir.na1 vss xc.xmir.nb1 vss vdd xc.xring.dmid xc.xring.dsrc xc.xring.rmid vss vdd )
set drns = ( iref xc.vbc xc.vbc xc.xbias.nc xc.xgm.t1 xc.xgm.t2 xc.xgm.s1 xc.xgm.s2 xc.ip xc.ictl xc.xgm.m2 xc.xgm.m2 xc.ip xc.ictl xc.xmir.na xc.xmir.na1 xc.xmir.nb xc.xmir.nb1 xc.ictl xc.ictl xc.xring.dmid xc.xring.vbp xc.xring.rmid xc.xring.vbp )
let ndev = 24
* three inputs: low range at 0 V, high range at +250 mV and at -250 mV
set conds = ( low_0mV high_+250mV high_-250mV )
set vxs = ( 0 0.25 -0.25 )
let vdd_now = 0
op
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
let c = 1
while c <= 3
  if c = 2
    alter vrngs dc = $vdd_now
  end
  alter vx dc = $vxs[$&c]
  op
  echo "optable $conds[$&c]: device  V_S  V_D  |V_DS|-|V_dsat| (V)"
  let k = 1
  while k <= ndev
    set d = $devs[$&k]
    set m = $models[$&k]
    set ns = $srcs[$&k]
    set nd = $drns[$&k]
    let vs = v({$ns})
    let vd = v({$nd})
    let margin = abs(vd - vs) - abs(@m.xc.{$d}.msky130_fd_pr__{$m}[vdsat])
    echo "optable   $d  $&vs  $&vd  $&margin"
    let k = k + 1
  end
  let c = c + 1
end
* the nets of the windows at the last input
let vbp_v = v(xc.vbp)
let vbc_v = v(xc.vbc)
let ip_v = v(xc.ip)
let ictl_v = v(xc.ictl)
print vbp_v vbc_v ip_v ictl_v
.endc
.end
