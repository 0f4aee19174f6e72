v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica read wordline, active low} 700 -140 0 0 0.3 0.3 {}
T {min hvt: same as the row's driver, so both wordlines open together} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MPRA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l2 lab=rd_en}
C {lab_pin.sym} 720 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l4 lab=read_b}
T {min hvt: as the row select gate} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -40 0 0 {name=MPRB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 980 -40 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 1020 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1020 -10 0 0 {name=l8 lab=read_b}
T {min: same as the row's driver} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l9 lab=read_b}
C {lab_pin.sym} 680 80 0 0 {name=l10 lab=rd_en}
C {lab_pin.sym} 720 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 110 0 0 {name=l12 lab=read_stack}
T {min: enable is up before rd_en and falls at the trip} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 170 0 0 {name=MNRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 0 {name=l13 lab=read_stack}
C {lab_pin.sym} 680 170 0 0 {name=l14 lab=enable}
C {lab_pin.sym} 720 170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l16 lab=vss}
T {1.5 hvt: same taper as the row's driver} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -40 0 0 {name=MPR2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 -40 0 0 {name=l18 lab=read_b}
C {lab_pin.sym} 1420 -40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 -10 0 0 {name=l20 lab=read}
T {0.6: same taper as the row's driver} 1440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNR2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l21 lab=read}
C {lab_pin.sym} 1380 80 0 0 {name=l22 lab=read_b}
C {lab_pin.sym} 1420 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1420 110 0 0 {name=l24 lab=vss}
T {6.5 hvt: closes the replica wordline as fast as a row's} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -40 0 0 {name=MPR3 W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 -40 0 0 {name=l26 lab=read}
C {lab_pin.sym} 1820 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 -10 0 0 {name=l28 lab=rwl_rep_n}
T {1.2: opens the replica wordline as fast as a row's, on the same load} 1840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MNR3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l29 lab=rwl_rep_n}
C {lab_pin.sym} 1780 80 0 0 {name=l30 lab=read}
C {lab_pin.sym} 1820 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 110 0 0 {name=l32 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 700 300 0 0 0.2 0.2 {}
C {ipin.sym} 300 -130 0 0 {name=p1 lab=rd_en}
C {ipin.sym} 300 -100 0 0 {name=p2 lab=enable}
C {opin.sym} 300 -70 0 0 {name=p3 lab=rwl_rep_n}
C {iopin.sym} 300 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} 300 -10 0 0 {name=p5 lab=vss}
