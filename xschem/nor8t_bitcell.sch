v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {left inverter on the assisted rails} -180 -420 0 0 0.3 0.3 {}
T {small hvt: a write of 0 drains little of the floating vvdd} 80 -330 0 0 0.2 0.2 {}
T {L = 0.5: less charge into vvss during a write of 1, light on qb} 80 -130 0 0 0.2 0.2 {}
T {right inverter, trip skewed low} 420 -420 0 0 0.3 0.3 {}
T {long hvt, as wide as the read stack so that the p row is one diffusion height: trip 0.49 V at ss} 680 -330 0 0 0.2 0.2 {}
T {wide lvt at L = 0.35, strongest near threshold: pulls qb down from a passed 1} 680 -130 0 0 0.2 0.2 {}
T {write access} -180 60 0 0 0.3 0.3 {}
T {wide lvt at L = 0.35: passes 0.78 V in a column of zeros at fs, leaks 60 times less than L = 0.15} 80 140 0 0 0.2 0.2 {}
T {read stack} 420 60 0 0 0.3 0.3 {}
T {hvt at 0.84 um: a read 1 passes the write-back trip before wwl opens at ss and 1.5 V on the drawn 24 fF bitline} 680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vvdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=q}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vvss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MP2 W=0.84 L=0.7 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=q}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN2 W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN3 W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=q}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=wwl}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=wbl}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 150 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 260 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=rwl_n}
C {lab_pin.sym} 620 290 0 0 {name=l27 lab=rbl}
C {lab_pin.sym} 620 260 0 0 {name=l28 lab=vdd}
C {ipin.sym} -400 400 0 0 {name=p1 lab=wwl}
C {ipin.sym} -400 430 0 0 {name=p2 lab=rwl_n}
C {iopin.sym} -300 400 0 0 {name=p3 lab=wbl}
C {iopin.sym} -300 430 0 0 {name=p4 lab=rbl}
C {iopin.sym} -300 460 0 0 {name=p5 lab=vvdd}
C {iopin.sym} -300 490 0 0 {name=p6 lab=vvss}
C {iopin.sym} -300 520 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 550 0 0 {name=p8 lab=vss}
C {iopin.sym} -300 580 0 0 {name=p9 lab=q}
C {iopin.sym} -300 610 0 0 {name=p10 lab=qb}
