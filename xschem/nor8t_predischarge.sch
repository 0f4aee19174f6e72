v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum: 40 fF to 10 mV in 1 ns at ss, pA off, least drain load on rbl} 80 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rbl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pdis}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {ipin.sym} -300 150 0 0 {name=p1 lab=pdis}
C {iopin.sym} -300 180 0 0 {name=p2 lab=rbl}
C {iopin.sym} -300 210 0 0 {name=p3 lab=vss}
