v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four-stage buffer, about 2 a stage} 0 -140 0 0 0.3 0.3 {}
T {1 hvt: input near one minimum gate} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=stage1}
T {0.42: input near one minimum gate} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=vss}
T {2 hvt: taper} 540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -40 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -40 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 520 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -10 0 0 {name=l12 lab=stage2}
T {0.64: taper} 540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MN2 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 480 80 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 520 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 110 0 0 {name=l16 lab=vss}
T {4 hvt: taper} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -40 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -40 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 1020 -40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -10 0 0 {name=l20 lab=stage3}
T {1: taper} 1040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 980 80 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 1020 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 110 0 0 {name=l24 lab=vss}
T {8 hvt: sae of 16 columns; hvt for standby} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -40 0 0 {name=MP4 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 -40 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1520 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 -10 0 0 {name=l28 lab=out}
T {1.5: sae falls long before the next read} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1480 80 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1520 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1520 110 0 0 {name=l32 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 250 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=in}
C {opin.sym} -400 -100 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -70 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
