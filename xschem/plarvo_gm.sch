v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=rng}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ip}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=in}
T {plarvo_gm: degenerated pfet_01v8_lvt pair, wells at vdd, cascoded tails. ip = I_T - i (inp-gated), in = I_T + i, i = v_id / ((1 + eta) R + 2/g_m), eta = g_mb/g_m = 0.19.
rng = 0: low range, R_l = R_h || (R_b + R_on) = 42.7 k, G_m = 2i/v_id = 35.6 uS; rng = 1: high range, R_h = 467 k, G_m = 3.57 uS; ratio 9.98 (tt)} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT1 L=14 W=360 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MT1, MT2: I_T = 20 uA each, W four times MD's (ratio 4), in 4 fingers of 90. V_dsat 0.17 V (0.14 V at sf, 0 C); V_SD held by MC1, MC2 at V_dsat + 0.06 V,} 60 -40 0 0 0.18 0.18 {}
T {which does not swing with the signal. L = 14 sets the flicker (0.9 to 1.3 uVrms each, input-referred) against C_vbp for the 10 us start-up} 60 -26 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MC1 L=4 W=2000 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l105 lab=s1}
C {lab_pin.sym} -20 150 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 20 120 0 0 {name=l107 lab=t1}
C {lab_pin.sym} 20 150 0 0 {name=l108 lab=t1}
T {MC1, MC2: tail cascodes, gate at vbp (no bias of their own, nothing to start), W/L = 500 in weak inversion: V_SG sits V_dsat,T + 0.06 V under the tails',} 60 110 0 0 0.18 0.18 {}
T {wells on their sources (no body effect); L = 4 for their own gain. V_SD - V_dsat 0.09 V at sf, 0 C, 1.62 V, gate at 0.625 V (D3, D1)} 60 124 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 150 0 0 {name=MC2 L=4 W=2000 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 180 0 0 {name=l109 lab=s2}
C {lab_pin.sym} -270 150 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} -230 120 0 0 {name=l111 lab=t2}
C {lab_pin.sym} -230 150 0 0 {name=l112 lab=t2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 0 0 0 {name=MT2 L=14 W=360 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 30 0 0 {name=l5 lab=t2}
C {lab_pin.sym} -270 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -230 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -230 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=4 W=5600 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=ip}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {M1 (inp), M2 (inn): W/L = 1400 holds the pair in weak inversion, g_m = 395 uS at 20 uA (2/g_m = 5.06 k, u = 2/(g_m (1 + eta) R_l) = 0.0997);} 60 260 0 0 0.18 0.18 {}
T {L = 4 (not 2): its V_SG moves 9 mV less from sf, 0 C to fs, 70 C, room that the cascoded tails need at sf, 0 C, 1.62 V;} 60 274 0 0 0.18 0.18 {}
T {the pair's V_SD - V_dsat 0.104 V at fs, 70 C, 1.62 V, drains at 0.56 V, gate at 0.375 V; flicker 0.16 uVrms each (4.7 times the area of L = 2)} 60 288 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 300 0 0 {name=M2 L=4 W=5600 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 330 0 0 {name=l13 lab=in}
C {lab_pin.sym} -270 300 0 0 {name=l14 lab=inn}
C {lab_pin.sym} -230 270 0 0 {name=l15 lab=s2}
C {lab_pin.sym} -230 300 0 0 {name=l16 lab=vdd}
T {RH1..RH20: 0.69 x 48.5, 23.4 k each (525.7 + 471.0 L ohm, simulated): R_h = 467 k, the high range (20 units: with the cascoded tails
nothing shunts it). 20 of the 22 equal units (with RBA1, RBB1) of one common-centroid array} 3600 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3600 0 0 0 {name=RH1 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 3600 30 0 0 {name=l18 lab=h1}
C {lab_pin.sym} 3580 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3680 0 0 0 {name=RH2 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3680 -30 0 0 {name=l20 lab=h1}
C {lab_pin.sym} 3680 30 0 0 {name=l21 lab=h2}
C {lab_pin.sym} 3660 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3760 0 0 0 {name=RH3 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3760 -30 0 0 {name=l23 lab=h2}
C {lab_pin.sym} 3760 30 0 0 {name=l24 lab=h3}
C {lab_pin.sym} 3740 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3840 0 0 0 {name=RH4 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 -30 0 0 {name=l26 lab=h3}
C {lab_pin.sym} 3840 30 0 0 {name=l27 lab=h4}
C {lab_pin.sym} 3820 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3920 0 0 0 {name=RH5 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3920 -30 0 0 {name=l29 lab=h4}
C {lab_pin.sym} 3920 30 0 0 {name=l30 lab=h5}
C {lab_pin.sym} 3900 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 0 0 0 {name=RH6 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l32 lab=h5}
C {lab_pin.sym} 4000 30 0 0 {name=l33 lab=h6}
C {lab_pin.sym} 3980 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4080 0 0 0 {name=RH7 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4080 -30 0 0 {name=l35 lab=h6}
C {lab_pin.sym} 4080 30 0 0 {name=l36 lab=h7}
C {lab_pin.sym} 4060 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4160 0 0 0 {name=RH8 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4160 -30 0 0 {name=l38 lab=h7}
C {lab_pin.sym} 4160 30 0 0 {name=l39 lab=h8}
C {lab_pin.sym} 4140 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4240 0 0 0 {name=RH9 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4240 -30 0 0 {name=l41 lab=h8}
C {lab_pin.sym} 4240 30 0 0 {name=l42 lab=h9}
C {lab_pin.sym} 4220 0 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4320 0 0 0 {name=RH10 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4320 -30 0 0 {name=l44 lab=h9}
C {lab_pin.sym} 4320 30 0 0 {name=l45 lab=h10}
C {lab_pin.sym} 4300 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4400 0 0 0 {name=RH11 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 0 {name=l47 lab=h10}
C {lab_pin.sym} 4400 30 0 0 {name=l48 lab=h11}
C {lab_pin.sym} 4380 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4480 0 0 0 {name=RH12 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4480 -30 0 0 {name=l50 lab=h11}
C {lab_pin.sym} 4480 30 0 0 {name=l51 lab=h12}
C {lab_pin.sym} 4460 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3600 150 0 0 {name=RH13 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 120 0 0 {name=l53 lab=h12}
C {lab_pin.sym} 3600 180 0 0 {name=l54 lab=h13}
C {lab_pin.sym} 3580 150 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3680 150 0 0 {name=RH14 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3680 120 0 0 {name=l56 lab=h13}
C {lab_pin.sym} 3680 180 0 0 {name=l57 lab=h14}
C {lab_pin.sym} 3660 150 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3760 150 0 0 {name=RH15 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3760 120 0 0 {name=l59 lab=h14}
C {lab_pin.sym} 3760 180 0 0 {name=l60 lab=h15}
C {lab_pin.sym} 3740 150 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3840 150 0 0 {name=RH16 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 120 0 0 {name=l62 lab=h15}
C {lab_pin.sym} 3840 180 0 0 {name=l63 lab=h16}
C {lab_pin.sym} 3820 150 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3920 150 0 0 {name=RH17 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3920 120 0 0 {name=l65 lab=h16}
C {lab_pin.sym} 3920 180 0 0 {name=l66 lab=h17}
C {lab_pin.sym} 3900 150 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 150 0 0 {name=RH18 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 120 0 0 {name=l68 lab=h17}
C {lab_pin.sym} 4000 180 0 0 {name=l69 lab=h18}
C {lab_pin.sym} 3980 150 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4080 150 0 0 {name=RH19 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4080 120 0 0 {name=l71 lab=h18}
C {lab_pin.sym} 4080 180 0 0 {name=l72 lab=h19}
C {lab_pin.sym} 4060 150 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4160 150 0 0 {name=RH20 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4160 120 0 0 {name=l74 lab=h19}
C {lab_pin.sym} 4160 180 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 4140 150 0 0 {name=l76 lab=vss}
T {RBA1, RBB1: the switched branch, 2 units (46.7 k), switch at its midpoint, which sits at the common mode
of the sources and carries no signal swing; with R_on, R_l = 42.7 k (L = 48.5 sets u = 0.0997 with the L = 4 pair's g_m)} 3600 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3600 450 0 0 {name=RBA1 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 420 0 0 {name=l83 lab=s1}
C {lab_pin.sym} 3600 480 0 0 {name=l84 lab=m1}
C {lab_pin.sym} 3580 450 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3680 450 0 0 {name=RBB1 L=48.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3680 420 0 0 {name=l86 lab=m2}
C {lab_pin.sym} 3680 480 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 3660 450 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MSP L=0.35 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=m1}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=rng}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=m2}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
T {MSP: range switch, on at rng = 0 with V_SG about 1.05 V: R_on 220 ohm at tt, 130 to 290 ohm} 60 1160 0 0 0.18 0.18 {}
T {over the corners (under 0.7 % of R_l); well at vdd} 60 1174 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSN L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l93 lab=m1}
C {lab_pin.sym} -20 1500 0 0 {name=l94 lab=rngb}
C {lab_pin.sym} 20 1530 0 0 {name=l95 lab=m2}
C {lab_pin.sym} 20 1500 0 0 {name=l96 lab=vss}
T {MSN: NMOS half of the switch, gate at rngb, halves R_on where the midpoint sits low (ff)} 60 1460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l97 lab=rngb}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=rng}
C {lab_pin.sym} 20 1770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vdd}
T {MIP, MIN: range inverter, rngb = not rng, drives MSN} 60 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 1800 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 1770 0 0 {name=l101 lab=rngb}
C {lab_pin.sym} -270 1800 0 0 {name=l102 lab=rng}
C {lab_pin.sym} -230 1830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -230 1800 0 0 {name=l104 lab=vss}
