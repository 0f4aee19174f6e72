v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row select} 0 -140 0 0 0.3 0.3 {}
T {min hvt: row_n settles in phase a} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=row_n}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=sel}
T {min: row_n settles in phase a} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=sel}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=row_n}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=vss}
T {read wordline, active low} 700 -140 0 0 0.3 0.3 {}
T {min hvt: rd_en is shared by 16 drivers} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MPRA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l10 lab=rd_en}
C {lab_pin.sym} 720 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l12 lab=read_b}
T {min hvt: sel settles in phase a} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -40 0 0 {name=MPRB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -40 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 1020 -40 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 -10 0 0 {name=l16 lab=read_b}
T {min: rd_en is shared by 16 drivers} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l17 lab=read_b}
C {lab_pin.sym} 680 80 0 0 {name=l18 lab=rd_en}
C {lab_pin.sym} 720 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 110 0 0 {name=l20 lab=read_stack}
T {min: sel settles long before rd_en} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 170 0 0 {name=MNRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 0 {name=l21 lab=read_stack}
C {lab_pin.sym} 680 170 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 720 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
T {1.5 hvt: taper to the output stage} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -40 0 0 {name=MPR2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 -40 0 0 {name=l26 lab=read_b}
C {lab_pin.sym} 1420 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 -10 0 0 {name=l28 lab=read}
T {0.6: taper to the output stage} 1440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNR2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l29 lab=read}
C {lab_pin.sym} 1380 80 0 0 {name=l30 lab=read_b}
C {lab_pin.sym} 1420 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 110 0 0 {name=l32 lab=vss}
T {6.5 hvt: rwl_n rises in under 200 ps into 25 fF at ss} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -40 0 0 {name=MPR3 W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -40 0 0 {name=l34 lab=read}
C {lab_pin.sym} 1820 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 -10 0 0 {name=l36 lab=rwl_n}
T {1.2: rwl_n falls in under 200 ps into 25 fF at ss} 1840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MNR3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l37 lab=rwl_n}
C {lab_pin.sym} 1780 80 0 0 {name=l38 lab=read}
C {lab_pin.sym} 1820 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 110 0 0 {name=l40 lab=vss}
T {write wordline, active high} 700 360 0 0 0.3 0.3 {}
T {min hvt: wr_en is shared by 16 drivers} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 460 0 0 {name=MPWA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 680 460 0 0 {name=l42 lab=wr_en}
C {lab_pin.sym} 720 460 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 490 0 0 {name=l44 lab=write_b}
T {min hvt: sel settles in phase a} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 460 0 0 {name=MPWB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1020 460 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 490 0 0 {name=l48 lab=write_b}
T {min: wr_en is shared by 16 drivers} 740 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MNWA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l49 lab=write_b}
C {lab_pin.sym} 680 580 0 0 {name=l50 lab=wr_en}
C {lab_pin.sym} 720 580 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 610 0 0 {name=l52 lab=write_stack}
T {min: sel settles long before wr_en} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 670 0 0 {name=MNWB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 640 0 0 {name=l53 lab=write_stack}
C {lab_pin.sym} 680 670 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l56 lab=vss}
T {1.5 hvt: taper, about 3 a stage} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 460 0 0 {name=MPW2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 460 0 0 {name=l58 lab=write_b}
C {lab_pin.sym} 1420 460 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 490 0 0 {name=l60 lab=write}
T {0.5: taper, about 3 a stage} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 580 0 0 {name=MNW2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l61 lab=write}
C {lab_pin.sym} 1380 580 0 0 {name=l62 lab=write_b}
C {lab_pin.sym} 1420 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 610 0 0 {name=l64 lab=vss}
T {4 hvt: turns MNW4 on fast for the closing edge} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 460 0 0 {name=MPW3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 460 0 0 {name=l66 lab=write}
C {lab_pin.sym} 1820 460 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 490 0 0 {name=l68 lab=write_buffer}
T {1: opens MPW4, whose width sets the wwl rise} 1840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 580 0 0 {name=MNW3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 550 0 0 {name=l69 lab=write_buffer}
C {lab_pin.sym} 1780 580 0 0 {name=l70 lab=write}
C {lab_pin.sym} 1820 580 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 610 0 0 {name=l72 lab=vss}
T {4 hvt: wwl rises in 0.65 ns at ss, so a written q rises slowly and qb stays nearer its rail} 2240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 460 0 0 {name=MPW4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2180 460 0 0 {name=l74 lab=write_buffer}
C {lab_pin.sym} 2220 460 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 490 0 0 {name=l76 lab=wwl}
T {2.4: wwl falls in under 200 ps into 55 fF at ss} 2240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 580 0 0 {name=MNW4 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 550 0 0 {name=l77 lab=wwl}
C {lab_pin.sym} 2180 580 0 0 {name=l78 lab=write_buffer}
C {lab_pin.sym} 2220 580 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2220 610 0 0 {name=l80 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 800 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=row_n}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=rd_en}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=wr_en}
C {opin.sym} -400 -40 0 0 {name=p4 lab=rwl_n}
C {opin.sym} -400 -10 0 0 {name=p5 lab=wwl}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p7 lab=vss}
