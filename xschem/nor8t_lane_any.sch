v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {any lane written: lane_any = ben0 or ben1} 0 -140 0 0 0.3 0.3 {}
T {min hvt series pair: ben settles a phase ahead} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=ben0}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=nor_stack}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 60 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=nor_stack}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ben1}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=lane_none}
T {min: ben settles a phase ahead} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=lane_none}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ben0}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=lane_none}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=ben1}
C {lab_pin.sym} 320 200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l16 lab=vss}
T {0.84 hvt and 0.42: drives one enable input of the rd_en gate} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MPO W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l18 lab=lane_none}
C {lab_pin.sym} 720 -40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l20 lab=lane_any}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l21 lab=lane_any}
C {lab_pin.sym} 680 80 0 0 {name=l22 lab=lane_none}
C {lab_pin.sym} 720 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 110 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=ben0}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=ben1}
C {opin.sym} -400 -70 0 0 {name=p3 lab=lane_any}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p5 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 400 0 0 0.2 0.2 {}
