v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plarvo_buf: restores ph5 (between the ring's clamp levels: low 0.30 to 0.42 V, high 1.03 to 1.48 V over the corners and crossings; slow ramps) to rail-to-rail edges; y is the inverse of a.} -400 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=M1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 1 {name=l1 lab=b1}
C {lab_pin.sym} -20 -1100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -1130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 lab=vdd}
T {0.42/1: long L limits the crowbar current on the slow input; gate area equals the dummies on ph1..ph4} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -950 0 0 {name=M1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -980 0 1 {name=l5 lab=b1}
C {lab_pin.sym} -20 -950 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -920 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -950 0 1 {name=l8 lab=vss}
T {0.42/1: threshold about 0.69 V at tt, inside the swing at every corner (0.27 V or more from the nearest clamp level)} 60 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1100 0 0 {name=M2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1070 0 1 {name=l9 lab=b2}
C {lab_pin.sym} 680 -1100 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 720 -1130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 720 -1100 0 1 {name=l12 lab=vdd}
T {kit-like inverter (inv_1 sizes) sharpens b1} 760 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -950 0 0 {name=M2N L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -980 0 1 {name=l13 lab=b2}
C {lab_pin.sym} 680 -950 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 720 -920 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -950 0 1 {name=l16 lab=vss}
T {kit-like inverter} 760 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1100 0 0 {name=M3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1070 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1380 -1100 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 1420 -1130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 -1100 0 1 {name=l20 lab=vdd}
T {kit-like output inverter drives the sampler D input} 1460 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -950 0 0 {name=M3N L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -980 0 1 {name=l21 lab=y}
C {lab_pin.sym} 1380 -950 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 1420 -920 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1420 -950 0 1 {name=l24 lab=vss}
T {kit-like output inverter} 1460 -970 0 0 0.2 0.2 {}
