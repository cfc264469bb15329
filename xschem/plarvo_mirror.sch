v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ip}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ictl}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vbc}
T {plarvo_mirror: low-voltage cascode mirror in nfet_01v8: input ip (I_T - i), output sinks I_T - i from ictl;
M0 adds I_0 = 4.5 uA from vbp, so the control diode on ictl takes I_c = I_0 + 2i} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCI L=4 W=160 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MCI, MCO: cascodes, gate at vbc, W/L = 160/4 (40 at 20 uA): V_dsat about 0.09 V, so the output complies down to} 60 -40 0 0 0.18 0.18 {}
T {V(nb) + V_dsat + 50 mV = 0.31 to 0.37 V over the corners and crossings (ictl sits at 0.45 V or more); V_DS - V_dsat of MCI 0.18 V or more} 60 -26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=MCO L=4 W=160 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -30 0 0 {name=l5 lab=ictl}
C {lab_pin.sym} -270 0 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} -230 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} -230 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI1 L=15 W=1680 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=na}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ip}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=na1}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {MI1+MI2, MO1+MO2: bottom devices, two L = 15 in series (L = 30), W = 1680, W/L = 56 in moderate to weak inversion:} 60 246 0 0 0.18 0.18 {}
T {ip = V_GS at 20 uA is 0.55 V at tt and 0.548 V at fs 70 C (0.63 V with 600/40), 0.50 to 0.60 V over the corners:} 60 260 0 0 0.18 0.18 {}
T {at least 0.18 V under the pair's V_S(0.375 V). Flicker 3.8 uVrms input-referred at tt, 4.3 at ss 0 C (budget 4.5). L = 30, not the plan's 40:} 60 274 0 0 0.18 0.18 {}
T {ip charges this gate area (50400 um2 a stack) at I_T in start-up (startup 16 to 19 us); 2400/40 gives 3.0 uVrms but 31 us at tt} 60 288 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MI2 L=15 W=1680 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l13 lab=na1}
C {lab_pin.sym} -20 550 0 0 {name=l14 lab=ip}
C {lab_pin.sym} 20 580 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 300 0 0 {name=MO1 L=15 W=1680 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -270 300 0 0 {name=l18 lab=ip}
C {lab_pin.sym} -230 330 0 0 {name=l19 lab=nb1}
C {lab_pin.sym} -230 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 550 0 0 {name=MO2 L=15 W=1680 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 520 0 0 {name=l21 lab=nb1}
C {lab_pin.sym} -270 550 0 0 {name=l22 lab=ip}
C {lab_pin.sym} -230 580 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -230 550 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M0 L=14 W=81 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=ictl}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vdd}
T {M0: I_0 = 4.5 uA, 9 unit fingers (0.9 of MD); its flicker with MD is 0.96 uVrms input-referred} 60 860 0 0 0.18 0.18 {}
