v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lane written back: its own ben low, the other high} 0 -140 0 0 0.3 0.3 {}
T {min hvt: ben settles a phase ahead} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPI0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=ben0}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=ben0_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=ben0_n}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=ben0}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -40 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -40 0 0 {name=l10 lab=ben1}
C {lab_pin.sym} 320 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -10 0 0 {name=l12 lab=ben1_n}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 0 {name=l13 lab=ben1_n}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=ben1}
C {lab_pin.sym} 320 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 110 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MPA0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l18 lab=ben0}
C {lab_pin.sym} 720 -40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l20 lab=nor_stack0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 60 0 0 {name=MPB0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=nor_stack0}
C {lab_pin.sym} 680 60 0 0 {name=l22 lab=ben1_n}
C {lab_pin.sym} 720 60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 90 0 0 {name=l24 lab=writeback0}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l25 lab=writeback0}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=ben0}
C {lab_pin.sym} 720 200 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 230 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=writeback0}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=ben1_n}
C {lab_pin.sym} 1020 200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 230 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -40 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -40 0 0 {name=l34 lab=ben1}
C {lab_pin.sym} 1420 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -10 0 0 {name=l36 lab=nor_stack1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 60 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=nor_stack1}
C {lab_pin.sym} 1380 60 0 0 {name=l38 lab=ben0_n}
C {lab_pin.sym} 1420 60 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 90 0 0 {name=l40 lab=writeback1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l41 lab=writeback1}
C {lab_pin.sym} 1380 200 0 0 {name=l42 lab=ben1}
C {lab_pin.sym} 1420 200 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l45 lab=writeback1}
C {lab_pin.sym} 1680 200 0 0 {name=l46 lab=ben0_n}
C {lab_pin.sym} 1720 200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 230 0 0 {name=l48 lab=vss}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=ben0}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=ben1}
C {opin.sym} -400 -70 0 0 {name=p3 lab=writeback0}
C {opin.sym} -400 -40 0 0 {name=p4 lab=writeback1}
C {iopin.sym} -400 -10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 400 0 0 0.2 0.2 {}
