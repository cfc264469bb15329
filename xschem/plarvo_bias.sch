v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vbc}
T {plarvo_bias: a pfet_01v8_lvt diode on iref (the bench sinks I_ref = 5 uA) sets vbp for the tails and I_0; MB, MC1 and MC2 set vbc, the mirror cascode gate} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD L=14 W=90 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MD: diode for I_ref = 5 uA; 10 fingers of 9/14 at 0.5 uA each; MT1, MT2 (360/14 in 4 fingers of 90, four times its W) and M0 (nine 9/14 fingers) share its L for the ratios.} 60 -40 0 0 0.18 0.18 {}
T {I_ref at the 5 uA top: C_vbp V_SG / I_ref = 54 pF x 0.65 V / 5 uA = 7 us (budget 10 us), and the diode flicker in I_0 stays at 0.65 uVrms} 60 -26 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=RF1 L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=vss}
T {RF: 0.69 x 5 (2.9 k) joins the diode node iref to the bias line vbp (no DC current);} 60 260 0 0 0.18 0.18 {}
T {its thermal noise reaches I_0 at 0.12 uVrms} 60 274 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MB L=14 W=18 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l8 lab=vbc}
C {lab_pin.sym} -20 600 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l11 lab=vdd}
T {MB: 2 unit fingers, 1 uA from vbp for the vbc branch} 60 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC1 L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l12 lab=vbc}
C {lab_pin.sym} -20 900 0 0 {name=l13 lab=vbc}
C {lab_pin.sym} 20 930 0 0 {name=l14 lab=nc}
C {lab_pin.sym} 20 900 0 0 {name=l15 lab=vss}
T {MC1: the mirror cascode (160/4 at 20 uA) at 1/20 of its width and current,} 60 860 0 0 0.18 0.18 {}
T {so vbc - V_GS(MC1) equals the source voltage of MCI and MCO} 60 874 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MC2 L=20 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l16 lab=nc}
C {lab_pin.sym} -20 1200 0 0 {name=l17 lab=vbc}
C {lab_pin.sym} 20 1230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l19 lab=vss}
T {MC2: long and narrow, in triode with its gate at vbc: 0.20 V at 1 uA at tt (0.19 to 0.23 V over the corners), which sets} 60 1160 0 0 0.18 0.18 {}
T {the V_DS of the bottom stacks: 0.115 V or more over their V_dsat everywhere, and the output compliance under 0.37 V} 60 1174 0 0 0.18 0.18 {}
