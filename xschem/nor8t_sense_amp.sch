v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense clock} -100 -120 0 0 0.3 0.3 {}
T {on in standby, so svt; turns the tail off} 80 -30 0 0 0.2 0.2 {}
T {turns the tail on in 50 ps at ss} 80 120 0 0 0.2 0.2 {}
T {on in standby, so svt} 80 270 0 0 0.2 0.2 {}
T {light load, so the resets open before the tail conducts} 80 420 0 0 0.2 0.2 {}
T {strongarm latch} -100 630 0 0 0.3 0.3 {}
T {hvt: 0.3 nA off at ff; wider dips rbl more at ff} 80 750 0 0 0.2 0.2 {}
T {svt pair, 0.3 um2: 15 mV threshold mismatch sigma; lvt is twice that} 80 900 0 0 0.2 0.2 {}
T {same as MPR} 80 1050 0 0 0.2 0.2 {}
T {offset follows its mismatch at half weight; wider than 1 um slows sensing} 80 1200 0 0 0.2 0.2 {}
T {same as MPXR} 80 1350 0 0 0.2 0.2 {}
T {0.6 um: wider adds output load and slows sensing} 80 1500 0 0 0.2 0.2 {}
T {same as MNXR} 80 1650 0 0 0.2 0.2 {}
T {minimum: clears the latch well within the 5 ns low phase} 80 1800 0 0 0.2 0.2 {}
T {same as MNR1} 80 1950 0 0 0.2 0.2 {}
T {same as MNR1} 80 2100 0 0 0.2 0.2 {}
T {same as MNR1} 80 2250 0 0 0.2 0.2 {}
T {kickback dummies and vref decoupling} 900 -120 0 0 0.3 0.3 {}
T {kickback dummy: its channel collapses as MPR's forms; 3/4 size limits the early dip} 1080 -30 0 0 0.2 0.2 {}
T {same as MDR, so both gates see equal loads} 1080 120 0 0 0.2 0.2 {}
T {about 30 fF: 16 latches move the shared vref 40 mV at ff, not 300} 1080 270 0 0 0.2 0.2 {}
T {set-reset latch} 900 480 0 0 0.3 0.3 {}
T {weak and on in standby, so svt: low trip, light load on outp} 1080 600 0 0 0.2 0.2 {}
T {fires early on the rising outp} 1080 750 0 0 0.2 0.2 {}
T {same as MPS} 1080 900 0 0 0.2 0.2 {}
T {same as MNS} 1080 1050 0 0 0.2 0.2 {}
T {hvt, off in standby; drives 5 um of dout driver gates} 1080 1200 0 0 0.2 0.2 {}
T {pulls rst down as rstn rises, before the edge lifts rst over vdd} 1080 1350 0 0 0.2 0.2 {}
T {minimum hvt: keeps the state off the sense path} 1080 1500 0 0 0.2 0.2 {}
T {same as MPL1} 1080 1650 0 0 0.2 0.2 {}
T {fast fall on q, so a rising qn lifts q little; 0.84 um fits the row} 1080 1800 0 0 0.2 0.2 {}
T {same as MNL1} 1080 1950 0 0 0.2 0.2 {}
T {same as MPL1} 1080 2100 0 0 0.2 0.2 {}
T {same as MPL1} 1080 2250 0 0 0.2 0.2 {}
T {same as MNL1, for qn} 1080 2400 0 0 0.2 0.2 {}
T {same as MNL1} 1080 2550 0 0 0.2 0.2 {}
T {dout driver} 1900 -120 0 0 0.3 0.3 {}
T {hvt, off in standby; nothing in series, so no stacked node can float over vdd; lifts 10 fF and a gate in 0.2 ns at ss} 2080 120 0 0 0.2 0.2 {}
T {keeper: holds a 1 and gives way to MND1 as qn rises; narrow, so dout couples little into qn} 2080 270 0 0 0.2 0.2 {}
T {pulls dout low straight from the reset side} 2080 420 0 0 0.2 0.2 {}
T {holds a 0 with MND3} 2080 570 0 0 0.2 0.2 {}
T {same as MND2} 2080 720 0 0 0.2 0.2 {}
T {rst capacitor, its channel on while rst is high: the gate load of the former rst pull-up, so a rising rstn lifts rst less} 2080 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sae}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sae_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=sae_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=sae}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=sae}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=reset}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=sae}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 780 0 0 {name=MPT W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l18 lab=sae_n}
C {lab_pin.sym} 20 810 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 780 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 930 0 0 {name=MPR W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 900 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 930 0 0 {name=l22 lab=rbl}
C {lab_pin.sym} 20 960 0 0 {name=l23 lab=drain_rbl}
C {lab_pin.sym} 20 930 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MPV W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 1080 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 20 1110 0 0 {name=l27 lab=drain_vref}
C {lab_pin.sym} 20 1080 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1230 0 0 {name=MPXR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1200 0 0 {name=l29 lab=drain_rbl}
C {lab_pin.sym} -20 1230 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 20 1260 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 20 1230 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1380 0 0 {name=MPXV W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l33 lab=drain_vref}
C {lab_pin.sym} -20 1380 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 1410 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 20 1380 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1530 0 0 {name=MNXR W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1500 0 0 {name=l37 lab=outn}
C {lab_pin.sym} -20 1530 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 20 1560 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MNXV W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l41 lab=outp}
C {lab_pin.sym} -20 1680 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 20 1710 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1830 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1800 0 0 {name=l45 lab=drain_rbl}
C {lab_pin.sym} -20 1830 0 0 {name=l46 lab=reset}
C {lab_pin.sym} 20 1860 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 1830 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l49 lab=drain_vref}
C {lab_pin.sym} -20 1980 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 20 2010 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1980 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2130 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2100 0 0 {name=l53 lab=outn}
C {lab_pin.sym} -20 2130 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 20 2160 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 2130 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2280 0 0 {name=MNR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l57 lab=outp}
C {lab_pin.sym} -20 2280 0 0 {name=l58 lab=reset}
C {lab_pin.sym} 20 2310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 2280 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MDR W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=sae_n}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=rbl}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=sae_n}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MDV W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l65 lab=sae_n}
C {lab_pin.sym} 980 150 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 1020 180 0 0 {name=l67 lab=sae_n}
C {lab_pin.sym} 1020 150 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MCV W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 1020 330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 630 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 980 630 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1020 660 0 0 {name=l75 lab=setn}
C {lab_pin.sym} 1020 630 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MNS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l77 lab=setn}
C {lab_pin.sym} 980 780 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1020 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 930 0 0 {name=MPN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 900 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 980 930 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1020 960 0 0 {name=l83 lab=rstn}
C {lab_pin.sym} 1020 930 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=MNN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 0 {name=l85 lab=rstn}
C {lab_pin.sym} 980 1080 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1020 1110 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 1080 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1230 0 0 {name=MPB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 980 1230 0 0 {name=l90 lab=rstn}
C {lab_pin.sym} 1020 1260 0 0 {name=l91 lab=rst}
C {lab_pin.sym} 1020 1230 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1380 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 980 1380 0 0 {name=l94 lab=rstn}
C {lab_pin.sym} 1020 1410 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 1380 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1530 0 0 {name=MPL1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1500 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 980 1530 0 0 {name=l98 lab=setn}
C {lab_pin.sym} 1020 1560 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1020 1530 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1680 0 0 {name=MPL2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 980 1680 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 1020 1710 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1020 1680 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1830 0 0 {name=MNL1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1800 0 0 {name=l105 lab=q}
C {lab_pin.sym} 980 1830 0 0 {name=l106 lab=setn}
C {lab_pin.sym} 1020 1860 0 0 {name=l107 lab=q_stack}
C {lab_pin.sym} 1020 1830 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1980 0 0 {name=MNL2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 0 {name=l109 lab=q_stack}
C {lab_pin.sym} 980 1980 0 0 {name=l110 lab=qn}
C {lab_pin.sym} 1020 2010 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1980 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2130 0 0 {name=MPL3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2100 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 980 2130 0 0 {name=l114 lab=rstn}
C {lab_pin.sym} 1020 2160 0 0 {name=l115 lab=qn}
C {lab_pin.sym} 1020 2130 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2280 0 0 {name=MPL4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2250 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 980 2280 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1020 2310 0 0 {name=l119 lab=qn}
C {lab_pin.sym} 1020 2280 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2430 0 0 {name=MNL3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2400 0 0 {name=l121 lab=qn}
C {lab_pin.sym} 980 2430 0 0 {name=l122 lab=rstn}
C {lab_pin.sym} 1020 2460 0 0 {name=l123 lab=qn_stack}
C {lab_pin.sym} 1020 2430 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2580 0 0 {name=MNL4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2550 0 0 {name=l125 lab=qn_stack}
C {lab_pin.sym} 980 2580 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1020 2610 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1020 2580 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 150 0 0 {name=MPD2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1980 150 0 0 {name=l134 lab=setn}
C {lab_pin.sym} 2020 180 0 0 {name=l135 lab=dout}
C {lab_pin.sym} 2020 150 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 300 0 0 {name=MPD3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l138 lab=qn}
C {lab_pin.sym} 2020 330 0 0 {name=l139 lab=dout}
C {lab_pin.sym} 2020 300 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MND1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l141 lab=dout}
C {lab_pin.sym} 1980 450 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 2020 480 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 450 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MND2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l145 lab=dout}
C {lab_pin.sym} 1980 600 0 0 {name=l146 lab=setn}
C {lab_pin.sym} 2020 630 0 0 {name=l147 lab=dout_down}
C {lab_pin.sym} 2020 600 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MND3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l149 lab=dout_down}
C {lab_pin.sym} 1980 750 0 0 {name=l150 lab=qn}
C {lab_pin.sym} 2020 780 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2020 750 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MCR W=1 L=0.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 1980 900 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2020 930 0 0 {name=l155 lab=rst}
C {lab_pin.sym} 2020 900 0 0 {name=l156 lab=vdd}
C {ipin.sym} 1900 1050 0 0 {name=p1 lab=sae}
C {ipin.sym} 1900 1080 0 0 {name=p2 lab=rbl}
C {ipin.sym} 1900 1110 0 0 {name=p3 lab=vref}
C {opin.sym} 1900 1140 0 0 {name=p4 lab=dout}
C {iopin.sym} 1900 1170 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1900 1200 0 0 {name=p6 lab=vss}
