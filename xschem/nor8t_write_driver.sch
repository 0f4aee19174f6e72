v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline gate, wbl_n = nand(wd_en, ben ? din : rd)} -100 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=g1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=g2 lab=din}
C {lab_pin.sym} 20 -120 0 0 {name=g3 lab=stack5}
C {lab_pin.sym} 20 -150 0 0 {name=g4 lab=vdd}
T {hvt for standby leakage} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -150 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=g5 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=g6 lab=ben}
C {lab_pin.sym} 620 -120 0 0 {name=g7 lab=stack5}
C {lab_pin.sym} 620 -150 0 0 {name=g8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -150 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=g9 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=g10 lab=wd_en}
C {lab_pin.sym} 1220 -120 0 0 {name=g11 lab=wbl_n}
C {lab_pin.sym} 1220 -150 0 0 {name=g12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=g13 lab=stack5}
C {lab_pin.sym} -20 0 0 0 {name=g14 lab=ben_n}
C {lab_pin.sym} 20 30 0 0 {name=g15 lab=wbl_n}
C {lab_pin.sym} 20 0 0 0 {name=g16 lab=vdd}
T {same as MP1: the series pair only holds wbl_n high while wd_en is high} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=g17 lab=stack5}
C {lab_pin.sym} 580 0 0 0 {name=g18 lab=rd}
C {lab_pin.sym} 620 30 0 0 {name=g19 lab=wbl_n}
C {lab_pin.sym} 620 0 0 0 {name=g20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=g21 lab=wbl_n}
C {lab_pin.sym} -20 160 0 0 {name=g22 lab=din}
C {lab_pin.sym} 20 190 0 0 {name=g23 lab=stack1}
C {lab_pin.sym} 20 160 0 0 {name=g24 lab=vss}
T {three in series} 80 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=g25 lab=stack1}
C {lab_pin.sym} 580 160 0 0 {name=g26 lab=ben}
C {lab_pin.sym} 620 190 0 0 {name=g27 lab=stack2}
C {lab_pin.sym} 620 160 0 0 {name=g28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=g29 lab=stack2}
C {lab_pin.sym} 1180 160 0 0 {name=g30 lab=wd_en}
C {lab_pin.sym} 1220 190 0 0 {name=g31 lab=vss}
C {lab_pin.sym} 1220 160 0 0 {name=g32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=g33 lab=wbl_n}
C {lab_pin.sym} -20 300 0 0 {name=g34 lab=rd}
C {lab_pin.sym} 20 330 0 0 {name=g35 lab=stack4}
C {lab_pin.sym} 20 300 0 0 {name=g36 lab=vss}
T {same as MN1, so the write-back is as fast as the write} 80 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=g37 lab=stack4}
C {lab_pin.sym} 580 300 0 0 {name=g38 lab=ben_n}
C {lab_pin.sym} 620 330 0 0 {name=g39 lab=stack2}
C {lab_pin.sym} 620 300 0 0 {name=g40 lab=vss}
T {bitline driver} -100 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=wbl_n}
C {lab_pin.sym} 20 510 0 0 {name=l27 lab=wbl}
C {lab_pin.sym} 20 480 0 0 {name=l28 lab=vdd}
T {raises wbl and 16 cell drains within phase a} 80 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l29 lab=wbl}
C {lab_pin.sym} 580 480 0 0 {name=l30 lab=wbl_n}
C {lab_pin.sym} 620 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l32 lab=vss}
T {pulls a 0 through N3 against P1 and holds idle wbl at 0 V} 680 460 0 0 0.2 0.2 {}
T {assist enable, footer_en = nand(wa_en, ben)} -100 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=wa_en}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=footer_en}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 800 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l38 lab=ben}
C {lab_pin.sym} 620 830 0 0 {name=l39 lab=footer_en}
C {lab_pin.sym} 620 800 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l41 lab=footer_en}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=wa_en}
C {lab_pin.sym} 1220 830 0 0 {name=l43 lab=stack3}
C {lab_pin.sym} 1220 800 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN6 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l45 lab=stack3}
C {lab_pin.sym} -20 960 0 0 {name=l46 lab=ben}
C {lab_pin.sym} 20 990 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 960 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 960 0 0 {name=l50 lab=footer_en}
C {lab_pin.sym} 620 990 0 0 {name=l51 lab=header_off}
C {lab_pin.sym} 620 960 0 0 {name=l52 lab=vdd}
T {header gate, minimum: its channel couples less of footer_en's rise into header_off} 680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l53 lab=header_off}
C {lab_pin.sym} 1180 960 0 0 {name=l54 lab=footer_en}
C {lab_pin.sym} 1220 990 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l56 lab=vss}
T {lvt: conducts early in footer_en's rise, before that edge lifts header_off above vdd} 1280 940 0 0 0.2 0.2 {}
T {assist switches} -100 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l58 lab=header_off}
C {lab_pin.sym} 20 1310 0 0 {name=l59 lab=vvdd}
C {lab_pin.sym} 20 1280 0 0 {name=l60 lab=vdd}
T {header, 1 um: half the gate kick of 2 um on the floated vvdd} 80 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l61 lab=vvss}
C {lab_pin.sym} 580 1280 0 0 {name=l62 lab=footer_en}
C {lab_pin.sym} 620 1310 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 1280 0 0 {name=l64 lab=vss}
T {footer: restores vvss and its capacitor within 1 ns} 680 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1280 0 0 {name=MC1 W=12 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 1280 0 0 {name=l66 lab=vvss}
C {lab_pin.sym} 1220 1310 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 1280 0 0 {name=l68 lab=vdd}
T {vvss capacitor, 96 fF in inversion: keeps a single 0 beside a written 1 about 245 mV under the trip at ss} 1280 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1380 0 0 {name=MC2 W=1 L=1.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1180 1380 0 0 {name=l70 lab=vvdd}
C {lab_pin.sym} 1220 1410 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 1380 0 0 {name=l72 lab=vss}
T {vvdd capacitor, 9.3 fF in inversion: dilutes the kicks of header_off and of the vvss rise on the floated vvdd; as long as fits beside the footer} 1280 1360 0 0 0.2 0.2 {}
T {write-back read of rbl} -100 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1480 0 0 {name=MP11 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=g41 lab=vdd}
C {lab_pin.sym} -20 1480 0 0 {name=g42 lab=rbl}
C {lab_pin.sym} 20 1510 0 0 {name=g43 lab=rbl_n}
C {lab_pin.sym} 20 1480 0 0 {name=g44 lab=vdd}
T {short: a long channel lifts rbl_n on rbl's rise; trip 0.51 V at sf to 0.70 V at ff} 80 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1480 0 0 {name=MN11 W=0.64 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1450 0 0 {name=g45 lab=rbl_n}
C {lab_pin.sym} 580 1480 0 0 {name=g46 lab=rbl}
C {lab_pin.sym} 620 1510 0 0 {name=g47 lab=rbl_foot}
C {lab_pin.sym} 620 1480 0 0 {name=g48 lab=vss}
T {lvt for the low trip; L = 0.35 um leaks little in standby, with rbl at 0} 680 1460 0 0 0.2 0.2 {}
T {write-back gate: rbl_n turns over only in a write of a lane without ben, so reads and written lanes leave rbl_n and rd still} -100 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=MN14 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1930 0 0 {name=g65 lab=rbl_foot}
C {lab_pin.sym} 580 1960 0 0 {name=g66 lab=ben_n}
C {lab_pin.sym} 620 1990 0 0 {name=g67 lab=gate_mid}
C {lab_pin.sym} 620 1960 0 0 {name=g68 lab=vss}
T {0.64, the height of the W2 n row: the series pair raises the write-back trip by 20 mV at most (ff)} 680 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2120 0 0 {name=MN15 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2090 0 0 {name=g69 lab=gate_mid}
C {lab_pin.sym} 580 2120 0 0 {name=g70 lab=wd_en}
C {lab_pin.sym} 620 2150 0 0 {name=g71 lab=vss}
C {lab_pin.sym} 620 2120 0 0 {name=g72 lab=vss}
T {same as MN14} 680 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1960 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=g73 lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=g74 lab=wd_en}
C {lab_pin.sym} 20 1990 0 0 {name=g75 lab=rbl_n}
C {lab_pin.sym} 20 1960 0 0 {name=g76 lab=vdd}
T {min hvt: holds rbl_n high outside a write, where rbl rises in every read of a 1} 80 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2120 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=g77 lab=vdd}
C {lab_pin.sym} -20 2120 0 0 {name=g78 lab=ben_n}
C {lab_pin.sym} 20 2150 0 0 {name=g79 lab=rbl_n}
C {lab_pin.sym} 20 2120 0 0 {name=g80 lab=vdd}
T {min hvt: holds rbl_n high in the written lane} 80 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1640 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=g49 lab=vdd}
C {lab_pin.sym} -20 1640 0 0 {name=g50 lab=rbl_n}
C {lab_pin.sym} 20 1670 0 0 {name=g51 lab=rd}
C {lab_pin.sym} 20 1640 0 0 {name=g52 lab=vdd}
T {rd, the read data in true polarity for the gate} 80 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1640 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1610 0 0 {name=g53 lab=rd}
C {lab_pin.sym} 580 1640 0 0 {name=g54 lab=rbl_n}
C {lab_pin.sym} 620 1670 0 0 {name=g55 lab=vss}
C {lab_pin.sym} 620 1640 0 0 {name=g56 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=MP13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=g57 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=g58 lab=ben}
C {lab_pin.sym} 20 1830 0 0 {name=g59 lab=ben_n}
C {lab_pin.sym} 20 1800 0 0 {name=g60 lab=vdd}
T {lane inverter for the write-back branch} 80 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=g61 lab=ben_n}
C {lab_pin.sym} 580 1800 0 0 {name=g62 lab=ben}
C {lab_pin.sym} 620 1830 0 0 {name=g63 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=g64 lab=vss}
C {ipin.sym} -400 2100 0 0 {name=p1 lab=din}
C {ipin.sym} -400 2140 0 0 {name=p2 lab=ben}
C {ipin.sym} -400 2180 0 0 {name=p3 lab=wd_en}
C {ipin.sym} -400 2220 0 0 {name=p4 lab=wa_en}
C {ipin.sym} -400 2260 0 0 {name=p10 lab=rbl}
C {opin.sym} -400 2300 0 0 {name=p5 lab=wbl}
C {iopin.sym} -400 2340 0 0 {name=p6 lab=vvdd}
C {iopin.sym} -400 2380 0 0 {name=p7 lab=vvss}
C {iopin.sym} -400 2420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 2460 0 0 {name=p9 lab=vss}
