v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plarvo_ring: five current-starved stages, stage 1 a NAND with en. I_c into ictl; 0.9 uA per stage (1/5 of I_c); f0 = 480 kHz at I_c = 4.5 uA (tt, 27 C, 1.62 V; 464 kHz at 1.98 V).} -400 -1400 0 0 0.3 0.3 {}
T {Clamps, both gated by kp, hold the idle header and footer drains (h near 1.3 V, f near 0.25 V) so the long starving devices stay saturated; the phases swing between those levels and plarvo_buf restores ph5 to the rails.} -400 -1360 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=ictl}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=ph1}
C {iopin.sym} -400 -1050 0 0 {name=p6 lab=ph2}
C {iopin.sym} -400 -1020 0 0 {name=p7 lab=ph3}
C {iopin.sym} -400 -990 0 0 {name=p8 lab=ph4}
C {iopin.sym} -400 -960 0 0 {name=p9 lab=ph5}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MD1 L=20 W=450 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l1 lab=ictl}
C {lab_pin.sym} -20 -1100 0 0 {name=l2 lab=ictl}
C {lab_pin.sym} 20 -1070 0 1 {name=l3 lab=dmid}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 lab=vss}
T {control diode, upper half: 450/20 in 5 fingers of 90 um; with MD2 an L of 40 um keeps its flicker low; the width (three times the first cut) lowers V(ictl) to 0.55 to 0.57 V over 3.6 to 5.4 uA at tt, so the transconductor pair it loads keeps its saturation} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -950 0 0 {name=MD2 L=20 W=450 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -980 0 1 {name=l5 lab=dmid}
C {lab_pin.sym} -20 -950 0 0 {name=l6 lab=ictl}
C {lab_pin.sym} 20 -920 0 1 {name=l7 lab=dsrc}
C {lab_pin.sym} 20 -950 0 1 {name=l8 lab=vss}
T {control diode, lower half (each device inside the kit 20 um bin)} 60 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -800 0 0 {name=RL L=3.8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 1 {name=l9 lab=dsrc}
C {lab_pin.sym} 0 -770 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -800 0 0 {name=l12 lab=vss}
T {res_high_po 2.85 x 3.8, about 0.58 kOhm in the diode source: the starving current grows slightly faster than I_c and cancels the stages bow (normalised k2 of f(I_c) from -0.034 to about 0 at tt; the residual spreads from +0.014 at ss_1v62_0c to -0.018 at ff_1v98_70c, benches/ring_fit.sp); a poly resistor, so the cancellation no longer follows the supply as the first cut triode device (gate on vdd) did} 60 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=MR1 L=20 W=450 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -650 0 0 {name=l14 lab=ictl}
C {lab_pin.sym} 20 -620 0 1 {name=l15 lab=rmid}
C {lab_pin.sym} 20 -650 0 1 {name=l16 lab=vss}
T {replica of the control diode at full current, 450/20 as MD1: its noise reaches only the headers (quarter weight)} 60 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MR2 L=20 W=450 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l17 lab=rmid}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=ictl}
C {lab_pin.sym} 20 -470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l20 lab=vss}
T {replica, lower half} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=MP L=10 W=100 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} -20 -350 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 -380 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l24 lab=vdd}
T {replica pfet diode 100/10 in 5 fingers of 20 um (the headers' finger): headers are 1/5 of it; lvt pfet for low flicker; L = 10 keeps vbp quick to settle} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIR1 L=18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=ir0}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
T {0.42/18 on vss, with MIR2 about 0.3 uA into MZP, set by the supply and not by I_c} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MIR2 L=18 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l29 lab=kp}
C {lab_pin.sym} -20 -50 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l31 lab=ir0}
C {lab_pin.sym} 20 -50 0 1 {name=l32 lab=vdd}
T {second half of the clamp-bias current source} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MZP L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=kp}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=kp}
T {clamp bias kp = 0.9 V (one pfet_01v8 threshold above vss, body on its own source) for both clamps: the header clamps MKP (gate kp) hold h one lvt pfet V_SG above kp, the footer clamps MKN hold f one nfet V_GS below it, so the swing h - f is a pfet and an nfet gate voltage, independent of vdd} 60 80 0 0 0.2 0.2 {}
T {stage 1: input ph5, output ph1 (NAND with en)} 880 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1100 0 0 {name=MH1 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -1070 0 1 {name=l45 lab=h1}
C {lab_pin.sym} 880 -1100 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 920 -1130 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 -1100 0 1 {name=l48 lab=vdd}
T {header 20/10, 1/5 of MP: 0.9 uA} 960 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1100 0 0 {name=MKP1 L=0.5 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1070 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1380 -1100 0 0 {name=l50 lab=kp}
C {lab_pin.sym} 1420 -1130 0 1 {name=l51 lab=h1}
C {lab_pin.sym} 1420 -1100 0 1 {name=l52 lab=vdd}
T {header clamp 80/0.5 in one finger on kp: holds h one lvt V_SG above kp (about 1.2 V at tt) while the output is low, so the header stays saturated; stronger than the switch, so its V_SG sits below the switch trip and the two switches of a stage are never on at once (dead zone): each edge starts when one switch turns on, at every corner and supply, and the swing h - f (one nfet and one lvt pfet gate voltage) does not follow vdd} 1460 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -950 0 0 {name=MPA1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -920 0 1 {name=l53 lab=ph1}
C {lab_pin.sym} 880 -950 0 0 {name=l54 lab=ph5}
C {lab_pin.sym} 920 -980 0 1 {name=l55 lab=h1}
C {lab_pin.sym} 920 -950 0 1 {name=l56 lab=vdd}
T {switch lvt 4/0.35: a pfet_01v8 switch (1/0.15) barely turned on at sf, 0 C, 1.62 V and starved the rising edges; 4 um wide so that at full drive (V_SG = the swing) it carries the header current with margin at fs, 70 C, 1.62 V, where 1 um did not} 960 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -950 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -920 0 1 {name=l57 lab=ph1}
C {lab_pin.sym} 1380 -950 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1420 -980 0 1 {name=l59 lab=h1}
C {lab_pin.sym} 1420 -950 0 1 {name=l60 lab=vdd}
T {NAND second input, 1/0.15} 1460 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -780 0 0 {name=XC1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -810 0 1 {name=l61 lab=ph1}
C {lab_pin.sym} 1400 -750 0 1 {name=l62 lab=vss}
T {MIM 14 x 14 um (0.40 pF): with the device and drawn wiring capacitance (about 60 fF a phase, extracted) sets the core's f0 at 356 to 363 kHz at ss_1v62_0c and 625 to 638 kHz at ff_1v98_70c, inside the plan's 350 to 650 kHz (14.6 um gave 327 to 336 kHz at ss once drawn)} 1440 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MNA1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l63 lab=ph1}
C {lab_pin.sym} 880 -800 0 0 {name=l64 lab=ph5}
C {lab_pin.sym} 920 -770 0 1 {name=l65 lab=n1}
C {lab_pin.sym} 920 -800 0 1 {name=l66 lab=vss}
T {switch 4/0.15: at full drive (V_GS = the swing) it carries the footer current with margin at every corner; 1 um left the low level short of f at fs, 70 C, 1.62 V} 960 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -650 0 0 {name=MNB1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -680 0 1 {name=l67 lab=n1}
C {lab_pin.sym} 880 -650 0 0 {name=l68 lab=en}
C {lab_pin.sym} 920 -620 0 1 {name=l69 lab=f1}
C {lab_pin.sym} 920 -650 0 1 {name=l70 lab=vss}
T {NAND series input 4/0.15, as the switch} 960 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MF1a L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l71 lab=f1}
C {lab_pin.sym} 880 -500 0 0 {name=l72 lab=ictl}
C {lab_pin.sym} 920 -470 0 1 {name=l73 lab=m1}
C {lab_pin.sym} 920 -500 0 1 {name=l74 lab=vss}
T {footer 90/20 in one finger, 1/5 of MD1 (same 90 um finger and length): 0.9 uA} 960 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MF1b L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l75 lab=m1}
C {lab_pin.sym} 880 -350 0 0 {name=l76 lab=ictl}
C {lab_pin.sym} 920 -320 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 920 -350 0 1 {name=l78 lab=vss}
T {footer, lower half} 960 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MKN1 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l80 lab=kp}
C {lab_pin.sym} 1420 -470 0 1 {name=l81 lab=f1}
C {lab_pin.sym} 1420 -500 0 1 {name=l82 lab=vss}
T {footer clamp 20/0.5 in one finger: holds f one V_GS below kp (about 0.3 V) while the output is high, so the footer stays saturated; stronger than the switch for the dead zone, as MKP} 1460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MYN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1380 -350 0 0 {name=l84 lab=ph1}
C {lab_pin.sym} 1420 -320 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1420 -350 0 1 {name=l86 lab=vss}
T {dummy gate 0.42/1 = input of plarvo_buf} 1460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MYP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l88 lab=ph1}
C {lab_pin.sym} 1420 -230 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l90 lab=vdd}
T {dummy gate 0.42/1 = input of plarvo_buf} 1460 -220 0 0 0.2 0.2 {}
T {stage 2: input ph1, output ph2 (second NAND input on vdd, same circuit as stage 1)} 1980 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1100 0 0 {name=MH2 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1070 0 1 {name=l91 lab=h2}
C {lab_pin.sym} 1980 -1100 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 2020 -1130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 -1100 0 1 {name=l94 lab=vdd}
T {header 20/10, 1/5 of MP: 0.9 uA} 2060 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1100 0 0 {name=MKP2 L=0.5 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -1070 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2480 -1100 0 0 {name=l96 lab=kp}
C {lab_pin.sym} 2520 -1130 0 1 {name=l97 lab=h2}
C {lab_pin.sym} 2520 -1100 0 1 {name=l98 lab=vdd}
T {header clamp 80/0.5 in one finger on kp: holds h one lvt V_SG above kp (about 1.2 V at tt) while the output is low, so the header stays saturated; stronger than the switch, so its V_SG sits below the switch trip and the two switches of a stage are never on at once (dead zone): each edge starts when one switch turns on, at every corner and supply, and the swing h - f (one nfet and one lvt pfet gate voltage) does not follow vdd} 2560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -950 0 0 {name=MPA2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -920 0 1 {name=l99 lab=ph2}
C {lab_pin.sym} 1980 -950 0 0 {name=l100 lab=ph1}
C {lab_pin.sym} 2020 -980 0 1 {name=l101 lab=h2}
C {lab_pin.sym} 2020 -950 0 1 {name=l102 lab=vdd}
T {switch lvt 4/0.35: a pfet_01v8 switch (1/0.15) barely turned on at sf, 0 C, 1.62 V and starved the rising edges; 4 um wide so that at full drive (V_SG = the swing) it carries the header current with margin at fs, 70 C, 1.62 V, where 1 um did not} 2060 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -950 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -920 0 1 {name=l103 lab=ph2}
C {lab_pin.sym} 2480 -950 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2520 -980 0 1 {name=l105 lab=h2}
C {lab_pin.sym} 2520 -950 0 1 {name=l106 lab=vdd}
T {NAND second input, 1/0.15} 2560 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -780 0 0 {name=XC2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -810 0 1 {name=l107 lab=ph2}
C {lab_pin.sym} 2500 -750 0 1 {name=l108 lab=vss}
T {MIM 14 x 14 um (0.40 pF): with the device and drawn wiring capacitance (about 60 fF a phase, extracted) sets the core's f0 at 356 to 363 kHz at ss_1v62_0c and 625 to 638 kHz at ff_1v98_70c, inside the plan's 350 to 650 kHz (14.6 um gave 327 to 336 kHz at ss once drawn)} 2540 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -800 0 0 {name=MNA2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l109 lab=ph2}
C {lab_pin.sym} 1980 -800 0 0 {name=l110 lab=ph1}
C {lab_pin.sym} 2020 -770 0 1 {name=l111 lab=n2}
C {lab_pin.sym} 2020 -800 0 1 {name=l112 lab=vss}
T {switch 4/0.15: at full drive (V_GS = the swing) it carries the footer current with margin at every corner; 1 um left the low level short of f at fs, 70 C, 1.62 V} 2060 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -650 0 0 {name=MNB2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 1 {name=l113 lab=n2}
C {lab_pin.sym} 1980 -650 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2020 -620 0 1 {name=l115 lab=f2}
C {lab_pin.sym} 2020 -650 0 1 {name=l116 lab=vss}
T {NAND series input 4/0.15, as the switch} 2060 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=MF2a L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l117 lab=f2}
C {lab_pin.sym} 1980 -500 0 0 {name=l118 lab=ictl}
C {lab_pin.sym} 2020 -470 0 1 {name=l119 lab=m2}
C {lab_pin.sym} 2020 -500 0 1 {name=l120 lab=vss}
T {footer 90/20 in one finger, 1/5 of MD1 (same 90 um finger and length): 0.9 uA} 2060 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -350 0 0 {name=MF2b L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 1 {name=l121 lab=m2}
C {lab_pin.sym} 1980 -350 0 0 {name=l122 lab=ictl}
C {lab_pin.sym} 2020 -320 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 -350 0 1 {name=l124 lab=vss}
T {footer, lower half} 2060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -500 0 0 {name=MKN2 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2480 -500 0 0 {name=l126 lab=kp}
C {lab_pin.sym} 2520 -470 0 1 {name=l127 lab=f2}
C {lab_pin.sym} 2520 -500 0 1 {name=l128 lab=vss}
T {footer clamp 20/0.5 in one finger: holds f one V_GS below kp (about 0.3 V) while the output is high, so the footer stays saturated; stronger than the switch for the dead zone, as MKP} 2560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -350 0 0 {name=MYN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -380 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2480 -350 0 0 {name=l130 lab=ph2}
C {lab_pin.sym} 2520 -320 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2520 -350 0 1 {name=l132 lab=vss}
T {dummy gate 0.42/1 = input of plarvo_buf} 2560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MYP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l134 lab=ph2}
C {lab_pin.sym} 2520 -230 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2520 -200 0 1 {name=l136 lab=vdd}
T {dummy gate 0.42/1 = input of plarvo_buf} 2560 -220 0 0 0.2 0.2 {}
T {stage 3: input ph2, output ph3 (second NAND input on vdd, same circuit as stage 1)} 3080 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -1100 0 0 {name=MH3 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -1070 0 1 {name=l137 lab=h3}
C {lab_pin.sym} 3080 -1100 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 3120 -1130 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3120 -1100 0 1 {name=l140 lab=vdd}
T {header 20/10, 1/5 of MP: 0.9 uA} 3160 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1100 0 0 {name=MKP3 L=0.5 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -1070 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 3580 -1100 0 0 {name=l142 lab=kp}
C {lab_pin.sym} 3620 -1130 0 1 {name=l143 lab=h3}
C {lab_pin.sym} 3620 -1100 0 1 {name=l144 lab=vdd}
T {header clamp 80/0.5 in one finger on kp: holds h one lvt V_SG above kp (about 1.2 V at tt) while the output is low, so the header stays saturated; stronger than the switch, so its V_SG sits below the switch trip and the two switches of a stage are never on at once (dead zone): each edge starts when one switch turns on, at every corner and supply, and the swing h - f (one nfet and one lvt pfet gate voltage) does not follow vdd} 3660 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -950 0 0 {name=MPA3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -920 0 1 {name=l145 lab=ph3}
C {lab_pin.sym} 3080 -950 0 0 {name=l146 lab=ph2}
C {lab_pin.sym} 3120 -980 0 1 {name=l147 lab=h3}
C {lab_pin.sym} 3120 -950 0 1 {name=l148 lab=vdd}
T {switch lvt 4/0.35: a pfet_01v8 switch (1/0.15) barely turned on at sf, 0 C, 1.62 V and starved the rising edges; 4 um wide so that at full drive (V_SG = the swing) it carries the header current with margin at fs, 70 C, 1.62 V, where 1 um did not} 3160 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -950 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -920 0 1 {name=l149 lab=ph3}
C {lab_pin.sym} 3580 -950 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 3620 -980 0 1 {name=l151 lab=h3}
C {lab_pin.sym} 3620 -950 0 1 {name=l152 lab=vdd}
T {NAND second input, 1/0.15} 3660 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -780 0 0 {name=XC3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -810 0 1 {name=l153 lab=ph3}
C {lab_pin.sym} 3600 -750 0 1 {name=l154 lab=vss}
T {MIM 14 x 14 um (0.40 pF): with the device and drawn wiring capacitance (about 60 fF a phase, extracted) sets the core's f0 at 356 to 363 kHz at ss_1v62_0c and 625 to 638 kHz at ff_1v98_70c, inside the plan's 350 to 650 kHz (14.6 um gave 327 to 336 kHz at ss once drawn)} 3640 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -800 0 0 {name=MNA3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 1 {name=l155 lab=ph3}
C {lab_pin.sym} 3080 -800 0 0 {name=l156 lab=ph2}
C {lab_pin.sym} 3120 -770 0 1 {name=l157 lab=n3}
C {lab_pin.sym} 3120 -800 0 1 {name=l158 lab=vss}
T {switch 4/0.15: at full drive (V_GS = the swing) it carries the footer current with margin at every corner; 1 um left the low level short of f at fs, 70 C, 1.62 V} 3160 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -650 0 0 {name=MNB3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -680 0 1 {name=l159 lab=n3}
C {lab_pin.sym} 3080 -650 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 3120 -620 0 1 {name=l161 lab=f3}
C {lab_pin.sym} 3120 -650 0 1 {name=l162 lab=vss}
T {NAND series input 4/0.15, as the switch} 3160 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -500 0 0 {name=MF3a L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -530 0 1 {name=l163 lab=f3}
C {lab_pin.sym} 3080 -500 0 0 {name=l164 lab=ictl}
C {lab_pin.sym} 3120 -470 0 1 {name=l165 lab=m3}
C {lab_pin.sym} 3120 -500 0 1 {name=l166 lab=vss}
T {footer 90/20 in one finger, 1/5 of MD1 (same 90 um finger and length): 0.9 uA} 3160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -350 0 0 {name=MF3b L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -380 0 1 {name=l167 lab=m3}
C {lab_pin.sym} 3080 -350 0 0 {name=l168 lab=ictl}
C {lab_pin.sym} 3120 -320 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3120 -350 0 1 {name=l170 lab=vss}
T {footer, lower half} 3160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -500 0 0 {name=MKN3 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l172 lab=kp}
C {lab_pin.sym} 3620 -470 0 1 {name=l173 lab=f3}
C {lab_pin.sym} 3620 -500 0 1 {name=l174 lab=vss}
T {footer clamp 20/0.5 in one finger: holds f one V_GS below kp (about 0.3 V) while the output is high, so the footer stays saturated; stronger than the switch for the dead zone, as MKP} 3660 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -350 0 0 {name=MYN3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -380 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3580 -350 0 0 {name=l176 lab=ph3}
C {lab_pin.sym} 3620 -320 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 3620 -350 0 1 {name=l178 lab=vss}
T {dummy gate 0.42/1 = input of plarvo_buf} 3660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MYP3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3580 -200 0 0 {name=l180 lab=ph3}
C {lab_pin.sym} 3620 -230 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3620 -200 0 1 {name=l182 lab=vdd}
T {dummy gate 0.42/1 = input of plarvo_buf} 3660 -220 0 0 0.2 0.2 {}
T {stage 4: input ph3, output ph4 (second NAND input on vdd, same circuit as stage 1)} 4180 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -1100 0 0 {name=MH4 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -1070 0 1 {name=l183 lab=h4}
C {lab_pin.sym} 4180 -1100 0 0 {name=l184 lab=vbp}
C {lab_pin.sym} 4220 -1130 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 4220 -1100 0 1 {name=l186 lab=vdd}
T {header 20/10, 1/5 of MP: 0.9 uA} 4260 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -1100 0 0 {name=MKP4 L=0.5 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 -1070 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4680 -1100 0 0 {name=l188 lab=kp}
C {lab_pin.sym} 4720 -1130 0 1 {name=l189 lab=h4}
C {lab_pin.sym} 4720 -1100 0 1 {name=l190 lab=vdd}
T {header clamp 80/0.5 in one finger on kp: holds h one lvt V_SG above kp (about 1.2 V at tt) while the output is low, so the header stays saturated; stronger than the switch, so its V_SG sits below the switch trip and the two switches of a stage are never on at once (dead zone): each edge starts when one switch turns on, at every corner and supply, and the swing h - f (one nfet and one lvt pfet gate voltage) does not follow vdd} 4760 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -950 0 0 {name=MPA4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -920 0 1 {name=l191 lab=ph4}
C {lab_pin.sym} 4180 -950 0 0 {name=l192 lab=ph3}
C {lab_pin.sym} 4220 -980 0 1 {name=l193 lab=h4}
C {lab_pin.sym} 4220 -950 0 1 {name=l194 lab=vdd}
T {switch lvt 4/0.35: a pfet_01v8 switch (1/0.15) barely turned on at sf, 0 C, 1.62 V and starved the rising edges; 4 um wide so that at full drive (V_SG = the swing) it carries the header current with margin at fs, 70 C, 1.62 V, where 1 um did not} 4260 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -950 0 0 {name=MPB4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -920 0 1 {name=l195 lab=ph4}
C {lab_pin.sym} 4680 -950 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 4720 -980 0 1 {name=l197 lab=h4}
C {lab_pin.sym} 4720 -950 0 1 {name=l198 lab=vdd}
T {NAND second input, 1/0.15} 4760 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -780 0 0 {name=XC4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 -810 0 1 {name=l199 lab=ph4}
C {lab_pin.sym} 4700 -750 0 1 {name=l200 lab=vss}
T {MIM 14 x 14 um (0.40 pF): with the device and drawn wiring capacitance (about 60 fF a phase, extracted) sets the core's f0 at 356 to 363 kHz at ss_1v62_0c and 625 to 638 kHz at ff_1v98_70c, inside the plan's 350 to 650 kHz (14.6 um gave 327 to 336 kHz at ss once drawn)} 4740 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -800 0 0 {name=MNA4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 1 {name=l201 lab=ph4}
C {lab_pin.sym} 4180 -800 0 0 {name=l202 lab=ph3}
C {lab_pin.sym} 4220 -770 0 1 {name=l203 lab=n4}
C {lab_pin.sym} 4220 -800 0 1 {name=l204 lab=vss}
T {switch 4/0.15: at full drive (V_GS = the swing) it carries the footer current with margin at every corner; 1 um left the low level short of f at fs, 70 C, 1.62 V} 4260 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -650 0 0 {name=MNB4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -680 0 1 {name=l205 lab=n4}
C {lab_pin.sym} 4180 -650 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 4220 -620 0 1 {name=l207 lab=f4}
C {lab_pin.sym} 4220 -650 0 1 {name=l208 lab=vss}
T {NAND series input 4/0.15, as the switch} 4260 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=MF4a L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 1 {name=l209 lab=f4}
C {lab_pin.sym} 4180 -500 0 0 {name=l210 lab=ictl}
C {lab_pin.sym} 4220 -470 0 1 {name=l211 lab=m4}
C {lab_pin.sym} 4220 -500 0 1 {name=l212 lab=vss}
T {footer 90/20 in one finger, 1/5 of MD1 (same 90 um finger and length): 0.9 uA} 4260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -350 0 0 {name=MF4b L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -380 0 1 {name=l213 lab=m4}
C {lab_pin.sym} 4180 -350 0 0 {name=l214 lab=ictl}
C {lab_pin.sym} 4220 -320 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4220 -350 0 1 {name=l216 lab=vss}
T {footer, lower half} 4260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -500 0 0 {name=MKN4 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -530 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 4680 -500 0 0 {name=l218 lab=kp}
C {lab_pin.sym} 4720 -470 0 1 {name=l219 lab=f4}
C {lab_pin.sym} 4720 -500 0 1 {name=l220 lab=vss}
T {footer clamp 20/0.5 in one finger: holds f one V_GS below kp (about 0.3 V) while the output is high, so the footer stays saturated; stronger than the switch for the dead zone, as MKP} 4760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -350 0 0 {name=MYN4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -380 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 4680 -350 0 0 {name=l222 lab=ph4}
C {lab_pin.sym} 4720 -320 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4720 -350 0 1 {name=l224 lab=vss}
T {dummy gate 0.42/1 = input of plarvo_buf} 4760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -200 0 0 {name=MYP4 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -170 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4680 -200 0 0 {name=l226 lab=ph4}
C {lab_pin.sym} 4720 -230 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4720 -200 0 1 {name=l228 lab=vdd}
T {dummy gate 0.42/1 = input of plarvo_buf} 4760 -220 0 0 0.2 0.2 {}
T {stage 5: input ph4, output ph5 (second NAND input on vdd, same circuit as stage 1)} 5280 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 -1100 0 0 {name=MH5 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5320 -1070 0 1 {name=l229 lab=h5}
C {lab_pin.sym} 5280 -1100 0 0 {name=l230 lab=vbp}
C {lab_pin.sym} 5320 -1130 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 5320 -1100 0 1 {name=l232 lab=vdd}
T {header 20/10, 1/5 of MP: 0.9 uA} 5360 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -1100 0 0 {name=MKP5 L=0.5 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -1070 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 5780 -1100 0 0 {name=l234 lab=kp}
C {lab_pin.sym} 5820 -1130 0 1 {name=l235 lab=h5}
C {lab_pin.sym} 5820 -1100 0 1 {name=l236 lab=vdd}
T {header clamp 80/0.5 in one finger on kp: holds h one lvt V_SG above kp (about 1.2 V at tt) while the output is low, so the header stays saturated; stronger than the switch, so its V_SG sits below the switch trip and the two switches of a stage are never on at once (dead zone): each edge starts when one switch turns on, at every corner and supply, and the swing h - f (one nfet and one lvt pfet gate voltage) does not follow vdd} 5860 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 -950 0 0 {name=MPA5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5320 -920 0 1 {name=l237 lab=ph5}
C {lab_pin.sym} 5280 -950 0 0 {name=l238 lab=ph4}
C {lab_pin.sym} 5320 -980 0 1 {name=l239 lab=h5}
C {lab_pin.sym} 5320 -950 0 1 {name=l240 lab=vdd}
T {switch lvt 4/0.35: a pfet_01v8 switch (1/0.15) barely turned on at sf, 0 C, 1.62 V and starved the rising edges; 4 um wide so that at full drive (V_SG = the swing) it carries the header current with margin at fs, 70 C, 1.62 V, where 1 um did not} 5360 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -950 0 0 {name=MPB5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -920 0 1 {name=l241 lab=ph5}
C {lab_pin.sym} 5780 -950 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 5820 -980 0 1 {name=l243 lab=h5}
C {lab_pin.sym} 5820 -950 0 1 {name=l244 lab=vdd}
T {NAND second input, 1/0.15} 5860 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 -780 0 0 {name=XC5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 -810 0 1 {name=l245 lab=ph5}
C {lab_pin.sym} 5800 -750 0 1 {name=l246 lab=vss}
T {MIM 14 x 14 um (0.40 pF): with the device and drawn wiring capacitance (about 60 fF a phase, extracted) sets the core's f0 at 356 to 363 kHz at ss_1v62_0c and 625 to 638 kHz at ff_1v98_70c, inside the plan's 350 to 650 kHz (14.6 um gave 327 to 336 kHz at ss once drawn)} 5840 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -800 0 0 {name=MNA5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -830 0 1 {name=l247 lab=ph5}
C {lab_pin.sym} 5280 -800 0 0 {name=l248 lab=ph4}
C {lab_pin.sym} 5320 -770 0 1 {name=l249 lab=n5}
C {lab_pin.sym} 5320 -800 0 1 {name=l250 lab=vss}
T {switch 4/0.15: at full drive (V_GS = the swing) it carries the footer current with margin at every corner; 1 um left the low level short of f at fs, 70 C, 1.62 V} 5360 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -650 0 0 {name=MNB5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -680 0 1 {name=l251 lab=n5}
C {lab_pin.sym} 5280 -650 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 5320 -620 0 1 {name=l253 lab=f5}
C {lab_pin.sym} 5320 -650 0 1 {name=l254 lab=vss}
T {NAND series input 4/0.15, as the switch} 5360 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -500 0 0 {name=MF5a L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -530 0 1 {name=l255 lab=f5}
C {lab_pin.sym} 5280 -500 0 0 {name=l256 lab=ictl}
C {lab_pin.sym} 5320 -470 0 1 {name=l257 lab=m5}
C {lab_pin.sym} 5320 -500 0 1 {name=l258 lab=vss}
T {footer 90/20 in one finger, 1/5 of MD1 (same 90 um finger and length): 0.9 uA} 5360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -350 0 0 {name=MF5b L=20 W=90 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -380 0 1 {name=l259 lab=m5}
C {lab_pin.sym} 5280 -350 0 0 {name=l260 lab=ictl}
C {lab_pin.sym} 5320 -320 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 5320 -350 0 1 {name=l262 lab=vss}
T {footer, lower half} 5360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -500 0 0 {name=MKN5 L=0.5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -530 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 5780 -500 0 0 {name=l264 lab=kp}
C {lab_pin.sym} 5820 -470 0 1 {name=l265 lab=f5}
C {lab_pin.sym} 5820 -500 0 1 {name=l266 lab=vss}
T {footer clamp 20/0.5 in one finger: holds f one V_GS below kp (about 0.3 V) while the output is high, so the footer stays saturated; stronger than the switch for the dead zone, as MKP} 5860 -520 0 0 0.2 0.2 {}
