* mirror_cell: plarvo_mirror alone, its current gain
* The bench stands in for the neighbouring cells: a copy of the bias cell's reference diode MD on
* I_ref = 5 uA sets vbp, and a copy of its vbc branch (MB, MC1, MC2) sets vbc; the transconductor's
* ip output is an ideal I_T - i with I_T = 20 uA and i swept over +-0.5 uA (the full scale is about
* +-0.45 uA in both ranges: i = v_id / ((1 + eta) R + 2/g_m), the transconductor's schematic); the
* ring's control diode is a source holding ictl at 0.56 V (its level at tt, the ring's schematic).
* Prints gain, the slope of the current that the mirror sinks from ictl against the current into ip
* (straight-line fit over the sweep), iout_ua, that current at i = 0, and i0_ua, M0's current
* (measured with ip unfed, the mirror off).
*---- Parameters ---------------------------------------------------------------------------------
.param it=20u vctl=0.56
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vvss vss 0 0
* bias cell copy: MD, pfet_01v8_lvt 90/14 in 10 fingers, on I_ref
xmd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=14 W=90 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48
+ nrd=0.0032 nrs=0.0032
iref vbp 0 5u
* bias cell copy: MB (18/14, 2 fingers) into MC1 (8/4, 2 fingers) over MC2 (2.2/20): vbc
xmb vbc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=14 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
+ nrd=0.016 nrs=0.016
xmc1 vbc vbc nc 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.036 nrs=0.036
xmc2 nc vbc 0 0 sky130_fd_pr__nfet_01v8 L=20 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ nrd=0.13 nrs=0.13
* the transconductor's ip output, I_T - i
iit vdd ip dc {it}
isig ip vdd dc 0
* the ring's control diode
victl ictl 0 {vctl}
*---- DUT ----------------------------------------------------------------------------------------
xm vdd vss ip ictl vbp vbc plarvo_mirror
*---- Control ------------------------------------------------------------------------------------
.control
* M0 alone: ip unfed, the mirror off, so ictl takes I_0
alter iit dc = 0
op
let i0 = i(victl)
set i0 = $&i0
alter iit dc = 20u
op
* the current the cell sinks from ictl is the mirror's output less I_0
let iout = -i(victl) + $i0
set iout = $&iout
dc isig -0.5u 0.5u 0.05u
let x = 20.5e-6 - 0.05e-6 * vector(21)
let y = -i(victl)
let gain = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
let iout_ua = 1e6 * $iout
let i0_ua = 1e6 * $i0
echo "gain = $&gain"
echo "iout_ua = $&iout_ua"
echo "i0_ua = $&i0_ua"
.endc
.end
