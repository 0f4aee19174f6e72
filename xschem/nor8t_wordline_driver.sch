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
T {read wordline of byte lane 0, active low} 700 -140 0 0 0.3 0.3 {}
T {min hvt: rd_en_lane0 is shared by 16 drivers} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -40 0 0 {name=MPRA_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 680 -40 0 0 {name=l10 lab=rd_en_lane0}
C {lab_pin.sym} 720 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 -10 0 0 {name=l12 lab=read_b0}
T {min hvt: sel settles in phase a} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -40 0 0 {name=MPRB_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -40 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 1020 -40 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 -10 0 0 {name=l16 lab=read_b0}
T {min: rd_en_lane0 is shared by 16 drivers} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNRA_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 0 {name=l17 lab=read_b0}
C {lab_pin.sym} 680 80 0 0 {name=l18 lab=rd_en_lane0}
C {lab_pin.sym} 720 80 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 110 0 0 {name=l20 lab=read_stack0}
T {min: sel settles long before rd_en_lane0} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 170 0 0 {name=MNRB_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 0 {name=l21 lab=read_stack0}
C {lab_pin.sym} 680 170 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 720 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
T {1 hvt: taper to the output stage} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -40 0 0 {name=MPR2_0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 -40 0 0 {name=l26 lab=read_b0}
C {lab_pin.sym} 1420 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 -10 0 0 {name=l28 lab=read0}
T {min: taper to the output stage} 1440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNR2_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l29 lab=read0}
C {lab_pin.sym} 1380 80 0 0 {name=l30 lab=read_b0}
C {lab_pin.sym} 1420 80 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 110 0 0 {name=l32 lab=vss}
T {4 hvt: eight columns, about 3 a stage from MPR2} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -40 0 0 {name=MPR3_0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -40 0 0 {name=l34 lab=read0}
C {lab_pin.sym} 1820 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 -10 0 0 {name=l36 lab=rwl_n_lane0}
T {0.84: rwl_n falls in under 200 ps into 13 fF at ss} 1840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MNR3_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l37 lab=rwl_n_lane0}
C {lab_pin.sym} 1780 80 0 0 {name=l38 lab=read0}
C {lab_pin.sym} 1820 80 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 110 0 0 {name=l40 lab=vss}
T {read wordline of byte lane 1, active low} 700 360 0 0 0.3 0.3 {}
T {min hvt: rd_en_lane1 is shared by 16 drivers} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 460 0 0 {name=MPRA_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 680 460 0 0 {name=l42 lab=rd_en_lane1}
C {lab_pin.sym} 720 460 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 490 0 0 {name=l44 lab=read_b1}
T {min hvt: sel settles in phase a} 1040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 460 0 0 {name=MPRB_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1020 460 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 490 0 0 {name=l48 lab=read_b1}
T {min: rd_en_lane1 is shared by 16 drivers} 740 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MNRA_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l49 lab=read_b1}
C {lab_pin.sym} 680 580 0 0 {name=l50 lab=rd_en_lane1}
C {lab_pin.sym} 720 580 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 610 0 0 {name=l52 lab=read_stack1}
T {min: sel settles long before rd_en_lane1} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 670 0 0 {name=MNRB_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 640 0 0 {name=l53 lab=read_stack1}
C {lab_pin.sym} 680 670 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l56 lab=vss}
T {1 hvt: taper to the output stage} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 460 0 0 {name=MPR2_1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 460 0 0 {name=l58 lab=read_b1}
C {lab_pin.sym} 1420 460 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 490 0 0 {name=l60 lab=read1}
T {min: taper to the output stage} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 580 0 0 {name=MNR2_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l61 lab=read1}
C {lab_pin.sym} 1380 580 0 0 {name=l62 lab=read_b1}
C {lab_pin.sym} 1420 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 610 0 0 {name=l64 lab=vss}
T {4 hvt: eight columns, about 3 a stage from MPR2} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 460 0 0 {name=MPR3_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 460 0 0 {name=l66 lab=read1}
C {lab_pin.sym} 1820 460 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 490 0 0 {name=l68 lab=rwl_n_lane1}
T {0.84: rwl_n falls in under 200 ps into 13 fF at ss} 1840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 580 0 0 {name=MNR3_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 550 0 0 {name=l69 lab=rwl_n_lane1}
C {lab_pin.sym} 1780 580 0 0 {name=l70 lab=read1}
C {lab_pin.sym} 1820 580 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 610 0 0 {name=l72 lab=vss}
T {write wordline, active high} 700 1000 0 0 0.3 0.3 {}
T {min hvt: wr_en is shared by 16 drivers} 740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1100 0 0 {name=MPWA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 680 1100 0 0 {name=l74 lab=wr_en}
C {lab_pin.sym} 720 1100 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 720 1130 0 0 {name=l76 lab=write_b}
T {min hvt: sel settles in phase a} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1100 0 0 {name=MPWB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 1100 0 0 {name=l78 lab=sel}
C {lab_pin.sym} 1020 1100 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 1130 0 0 {name=l80 lab=write_b}
T {min: wr_en is shared by 16 drivers} 740 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1220 0 0 {name=MNWA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1190 0 0 {name=l81 lab=write_b}
C {lab_pin.sym} 680 1220 0 0 {name=l82 lab=wr_en}
C {lab_pin.sym} 720 1220 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 720 1250 0 0 {name=l84 lab=write_stack}
T {min: sel settles long before wr_en} 740 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1310 0 0 {name=MNWB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1280 0 0 {name=l85 lab=write_stack}
C {lab_pin.sym} 680 1310 0 0 {name=l86 lab=sel}
C {lab_pin.sym} 720 1310 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 720 1340 0 0 {name=l88 lab=vss}
T {1.5 hvt: taper, about 3 a stage} 1440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1100 0 0 {name=MPW2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l90 lab=write_b}
C {lab_pin.sym} 1420 1100 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1420 1130 0 0 {name=l92 lab=write}
T {0.5: taper, about 3 a stage} 1440 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1220 0 0 {name=MNW2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1190 0 0 {name=l93 lab=write}
C {lab_pin.sym} 1380 1220 0 0 {name=l94 lab=write_b}
C {lab_pin.sym} 1420 1220 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1250 0 0 {name=l96 lab=vss}
T {4 hvt: turns MNW4 on fast for the closing edge} 1840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1100 0 0 {name=MPW3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l98 lab=write}
C {lab_pin.sym} 1820 1100 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 1130 0 0 {name=l100 lab=write_buffer}
T {1: opens MPW4, whose width sets the wwl rise} 1840 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1220 0 0 {name=MNW3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1190 0 0 {name=l101 lab=write_buffer}
C {lab_pin.sym} 1780 1220 0 0 {name=l102 lab=write}
C {lab_pin.sym} 1820 1220 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 1250 0 0 {name=l104 lab=vss}
T {4 hvt: wwl rises in 0.65 ns at ss, so a written q rises slowly and qb stays nearer its rail} 2240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 1100 0 0 {name=MPW4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2180 1100 0 0 {name=l106 lab=write_buffer}
C {lab_pin.sym} 2220 1100 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2220 1130 0 0 {name=l108 lab=wwl}
T {2.4: wwl falls in under 200 ps into 55 fF at ss} 2240 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1220 0 0 {name=MNW4 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1190 0 0 {name=l109 lab=wwl}
C {lab_pin.sym} 2180 1220 0 0 {name=l110 lab=write_buffer}
C {lab_pin.sym} 2220 1220 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2220 1250 0 0 {name=l112 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 1440 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=row_n}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=rd_en_lane0}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=rd_en_lane1}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=wr_en}
C {opin.sym} -400 -10 0 0 {name=p5 lab=rwl_n_lane0}
C {opin.sym} -400 20 0 0 {name=p6 lab=rwl_n_lane1}
C {opin.sym} -400 50 0 0 {name=p7 lab=wwl}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 110 0 0 {name=p9 lab=vss}
