v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable gate: out = in and (enable_a or enable_b); wr_en with either lane written, rd_en in a read or with either lane written} 0 -140 0 0 0.3 0.3 {}
T {0.84 hvt: the enable alone closes the row} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=gate_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -40 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l5 lab=enable_stack}
C {lab_pin.sym} 280 -40 0 0 {name=l6 lab=enable_a}
C {lab_pin.sym} 320 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -10 0 0 {name=l8 lab=gate_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 60 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 60 0 0 {name=l10 lab=enable_b}
C {lab_pin.sym} 320 60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 90 0 0 {name=l12 lab=enable_stack}
T {1.26: series pair, in nearest the output: ben settles a phase ahead of wr_en and rd_en, and sense_window rises on rd_en's edge} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=in_stack}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=in_stack}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=enable_a}
C {lab_pin.sym} 20 300 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNB W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=in_stack}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=enable_b}
C {lab_pin.sym} 320 300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 330 0 0 {name=l24 lab=vss}
T {taper, about 2 a stage} 700 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 720 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l28 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 680 80 0 0 {name=l30 lab=gate_n}
C {lab_pin.sym} 720 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 110 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -40 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -40 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 1020 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -10 0 0 {name=l36 lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 980 80 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 1020 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 110 0 0 {name=l40 lab=vss}
T {8 hvt: 16 driver inputs and 30 fF of wire, so a write wordline opens 0.92 ns after wr_en at ss, a read wordline 0.72 ns after rd_en} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -40 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 -40 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 1320 -40 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 -10 0 0 {name=l44 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 50 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1280 80 0 0 {name=l46 lab=stage2}
C {lab_pin.sym} 1320 80 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 110 0 0 {name=l48 lab=vss}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=enable_a}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=enable_b}
C {opin.sym} -400 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 450 0 0 0.2 0.2 {}
