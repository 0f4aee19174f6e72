v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {armed in a read window with self_timed set} 0 -140 0 0 0.3 0.3 {}
T {min hvt: armed_n rises in phase D, off the sense path} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=sense_window}
C {lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=armed_n}
T {min hvt: static input, off in standby} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -40 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -40 0 0 {name=l6 lab=self_timed}
C {lab_pin.sym} 420 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -10 0 0 {name=l8 lab=armed_n}
T {0.84: two in series raise enable before rd_en reaches the replica driver} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l9 lab=armed_n}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=sense_window}
C {lab_pin.sym} 20 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l12 lab=arm_stack}
T {same as MNA1} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 140 0 0 {name=l13 lab=arm_stack}
C {lab_pin.sym} -20 170 0 0 {name=l14 lab=self_timed}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {replica bitline detector} 0 360 0 0 0.3 0.3 {}
T {lvt 1/0.35: an svt device puts the trip near 40 % of VDD; on in standby} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MPD W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l26 lab=rbl_rep}
C {lab_pin.sym} 20 460 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 490 0 0 {name=l28 lab=detect_up}
T {1: cuts the pull-up once tripped, so the detector draws no current while rbl_rep rests near its trip} 40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MPG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l29 lab=detect_up}
C {lab_pin.sym} -20 580 0 0 {name=l30 lab=tripped}
C {lab_pin.sym} 20 580 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 610 0 0 {name=l32 lab=detect_n}
T {0.42/0.5: weak, so the static trip sits above VDD/2, at 54 to 62 % of VDD over the corners} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=detect_n}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=rbl_rep}
C {lab_pin.sym} 20 700 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 730 0 0 {name=l36 lab=vss}
T {0.84 hvt: off in standby} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 460 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 460 0 0 {name=l38 lab=detect_n}
C {lab_pin.sym} 820 460 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 490 0 0 {name=l40 lab=detect}
T {min: light load on detect_n} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l41 lab=detect}
C {lab_pin.sym} 780 580 0 0 {name=l42 lab=detect_n}
C {lab_pin.sym} 820 580 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 610 0 0 {name=l44 lab=vss}
T {detection held until sense_window falls} 0 860 0 0 0.3 0.3 {}
T {min hvt: clears the latch in phase D} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 960 0 0 {name=MPW W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l46 lab=sense_window}
C {lab_pin.sym} 20 960 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l48 lab=tripped_n}
T {min hvt: holds tripped_n high in the window until the trip} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 960 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 960 0 0 {name=l50 lab=detect}
C {lab_pin.sym} 420 960 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 990 0 0 {name=l52 lab=hold_up}
T {same as MPR} 440 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1080 0 0 {name=MPH W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l53 lab=hold_up}
C {lab_pin.sym} 380 1080 0 0 {name=l54 lab=tripped}
C {lab_pin.sym} 420 1080 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 1110 0 0 {name=l56 lab=tripped_n}
T {0.84: two in series set the latch within 0.1 ns at ss} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNW W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l57 lab=tripped_n}
C {lab_pin.sym} 780 960 0 0 {name=l58 lab=sense_window}
C {lab_pin.sym} 820 960 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 990 0 0 {name=l60 lab=set_stack}
T {same as MNW} 840 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1080 0 0 {name=MNL W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1050 0 0 {name=l61 lab=set_stack}
C {lab_pin.sym} 780 1080 0 0 {name=l62 lab=detect}
C {lab_pin.sym} 820 1080 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 1110 0 0 {name=l64 lab=vss}
T {min: holds the state, off the sense path} 1240 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=MNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l65 lab=set_stack}
C {lab_pin.sym} 1180 1080 0 0 {name=l66 lab=tripped}
C {lab_pin.sym} 1220 1080 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 1110 0 0 {name=l68 lab=vss}
T {0.84 hvt: off in standby} 1640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 960 0 0 {name=MPT W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 960 0 0 {name=l70 lab=tripped_n}
C {lab_pin.sym} 1620 960 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 990 0 0 {name=l72 lab=tripped}
T {min: tripped falls in phase D} 1640 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1080 0 0 {name=MNT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l73 lab=tripped}
C {lab_pin.sym} 1580 1080 0 0 {name=l74 lab=tripped_n}
C {lab_pin.sym} 1620 1080 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 1110 0 0 {name=l76 lab=vss}
T {replica wordline enable} 0 1360 0 0 0.3 0.3 {}
T {1.2: opens first at the trip and sits at vdd, so the inner nodes follow enable down and stay within 5 mV of vdd at ff; on in standby, so svt} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MPE1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1460 0 0 {name=l78 lab=detect}
C {lab_pin.sym} 20 1460 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1490 0 0 {name=l80 lab=enable_a}
T {1.2: on in standby, so svt} 40 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MPE2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l81 lab=enable_a}
C {lab_pin.sym} -20 1580 0 0 {name=l82 lab=tripped}
C {lab_pin.sym} 20 1580 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1610 0 0 {name=l84 lab=enable_b}
T {1.2 hvt: three in series raise enable before rd_en reaches the replica driver; off in standby} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1700 0 0 {name=MPE3 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l85 lab=enable_b}
C {lab_pin.sym} -20 1700 0 0 {name=l86 lab=armed_n}
C {lab_pin.sym} 20 1700 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1730 0 0 {name=l88 lab=enable}
T {min: closes the enable in phase D} 440 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1460 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=l89 lab=enable}
C {lab_pin.sym} 380 1460 0 0 {name=l90 lab=armed_n}
C {lab_pin.sym} 420 1460 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 1490 0 0 {name=l92 lab=vss}
T {min: keeps the enable low after the trip} 440 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1580 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1550 0 0 {name=l93 lab=enable}
C {lab_pin.sym} 380 1580 0 0 {name=l94 lab=tripped}
C {lab_pin.sym} 420 1580 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1610 0 0 {name=l96 lab=vss}
T {min: closes the replica wordline one stage after the trip, which cuts its bitline swing} 440 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MNE3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l97 lab=enable}
C {lab_pin.sym} 380 1700 0 0 {name=l98 lab=detect}
C {lab_pin.sym} 420 1700 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 1730 0 0 {name=l100 lab=vss}
T {sense enable: the sequencer's sae, or the trip in an armed window} 0 1960 0 0 0.3 0.3 {}
T {1.5 hvt: at the output end, so sense_up follows sae_timed_n down and stays below vdd when sae rises after the detection} 40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2060 0 0 {name=MPSA W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l101 lab=sense_up}
C {lab_pin.sym} -20 2060 0 0 {name=l102 lab=sae}
C {lab_pin.sym} 20 2060 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 2090 0 0 {name=l104 lab=sae_timed_n}
T {same as MPSA; sense_window here directly, so phase D needs no arming gate} 40 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2180 0 0 {name=MPSB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 2180 0 0 {name=l106 lab=sense_window}
C {lab_pin.sym} 20 2180 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 2210 0 0 {name=l108 lab=sense_up}
T {min hvt: static input, off in standby} 40 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2300 0 0 {name=MPSE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l142 lab=self_timed}
C {lab_pin.sym} 20 2300 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2330 0 0 {name=l144 lab=sense_up}
T {0.84: opens first at the trip and sits at vdd, so sense_mid follows sae_timed_n down; on in standby, so svt} 440 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2180 0 0 {name=MPSD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 380 2180 0 0 {name=l110 lab=detect}
C {lab_pin.sym} 420 2180 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 420 2210 0 0 {name=l112 lab=sense_mid}
T {same as MPSD} 440 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=MPSC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l113 lab=sense_mid}
C {lab_pin.sym} 380 2300 0 0 {name=l114 lab=tripped}
C {lab_pin.sym} 420 2300 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 420 2330 0 0 {name=l116 lab=sense_up}
T {min: the sequencer's sae is the latest sense and need not be fast} 840 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2060 0 0 {name=MNSA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l117 lab=sae_timed_n}
C {lab_pin.sym} 780 2060 0 0 {name=l118 lab=sae}
C {lab_pin.sym} 820 2060 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 2090 0 0 {name=l120 lab=vss}
T {1.5: three in series on the sense path} 840 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2180 0 0 {name=MNSB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2150 0 0 {name=l121 lab=sae_timed_n}
C {lab_pin.sym} 780 2180 0 0 {name=l122 lab=sense_window}
C {lab_pin.sym} 820 2180 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 820 2210 0 0 {name=l124 lab=sense_stack}
T {same as MNSB} 840 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=MNSE W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l145 lab=sense_stack}
C {lab_pin.sym} 780 2300 0 0 {name=l146 lab=self_timed}
C {lab_pin.sym} 820 2300 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 820 2330 0 0 {name=l148 lab=detect_stack}
T {0.84: holds sae_timed after the trip, off the sense path} 840 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2420 0 0 {name=MNSC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2390 0 0 {name=l125 lab=detect_stack}
C {lab_pin.sym} 780 2420 0 0 {name=l126 lab=tripped}
C {lab_pin.sym} 820 2420 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 2450 0 0 {name=l128 lab=vss}
T {same as MNSB; fires from detect, two stages ahead of the latch} 1240 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2420 0 0 {name=MNSD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 0 {name=l129 lab=detect_stack}
C {lab_pin.sym} 1180 2420 0 0 {name=l130 lab=detect}
C {lab_pin.sym} 1220 2420 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 2450 0 0 {name=l132 lab=vss}
T {1.5 hvt: drives the sae buffer's input; off in standby} 1640 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2060 0 0 {name=MPO W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1580 2060 0 0 {name=l134 lab=sae_timed_n}
C {lab_pin.sym} 1620 2060 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1620 2090 0 0 {name=l136 lab=sae_timed}
T {0.84: sae_timed falls 0.25 ns after sense_window at ss} 1640 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2180 0 0 {name=MNO W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 0 {name=l137 lab=sae_timed}
C {lab_pin.sym} 1580 2180 0 0 {name=l138 lab=sae_timed_n}
C {lab_pin.sym} 1620 2180 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 2210 0 0 {name=l140 lab=vss}
T {every device keeps nf = 1. ngspice picks the sky130 bin from the total W and evaluates it at W per finger, which gives negative u0 at ff, 85 C for some widths.} 0 2600 0 0 0.2 0.2 {}
T {the NMOS devices that are off in standby are nfet_01v8, the kit's highest-threshold 1.8 V NMOS, at 13 pA for a minimum device at ff, 85 C.} 0 2630 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=sae}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=sense_window}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=self_timed}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=rbl_rep}
C {opin.sym} -400 -10 0 0 {name=p5 lab=sae_timed}
C {opin.sym} -400 20 0 0 {name=p6 lab=enable}
C {iopin.sym} -400 50 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
