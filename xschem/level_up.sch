v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -400 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -1500 -380 0 0 {name=p2 lab=avdd}
C {iopin.sym} -1500 -360 0 0 {name=p3 lab=avss}
C {ipin.sym} -1500 -340 0 0 {name=p4 lab=in}
C {opin.sym} -1500 -320 0 0 {name=p5 lab=out}
C {opin.sym} -1500 -300 0 0 {name=p6 lab=outb}
C {ipin.sym} -1500 -280 0 0 {name=p7 lab=nodvdd}
T {input inverter on dvdd} -1600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -100 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -130 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -1520 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} -1480 -70 0 1 {name=l3 lab=inverted}
C {lab_pin.sym} -1480 -100 0 1 {name=l4 lab=dvdd}
T {bulk on source} -1430 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 0 0 0 {name=M2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -30 0 1 {name=l5 lab=inverted}
C {lab_pin.sym} -1520 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} -1480 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} -1480 0 0 1 {name=l8 lab=avss}
T {cross-coupled latch} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=right}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=left}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=avdd}
T {L=2u: weak, so 1.08 V inputs and the default win} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 980 -200 0 0 {name=l14 lab=left}
C {lab_pin.sym} 1020 -170 0 1 {name=l15 lab=right}
C {lab_pin.sym} 1020 -200 0 1 {name=l16 lab=avdd}
T {bulk on avdd} 1070 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=left}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=avss}
T {W/L 4u/1u: 1.08 V gate drive at ss, -40 C} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=right}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=inverted}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l25 lab=left}
C {lab_pin.sym} -20 150 0 0 {name=l26 lab=right}
C {lab_pin.sym} 20 180 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=avss}
T {weak keepers, hold the low side} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l29 lab=right}
C {lab_pin.sym} 980 150 0 0 {name=l30 lab=left}
C {lab_pin.sym} 1020 180 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 1020 150 0 1 {name=l32 lab=avss}
T {default low without dvdd} 2000 -300 0 0 0.3 0.3 {}
T {forced low without dvdd} 2000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l33 lab=right}
C {lab_pin.sym} 1980 -200 0 0 {name=l34 lab=nodvdd}
C {lab_pin.sym} 2020 -170 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 2020 -200 0 1 {name=l36 lab=avss}
T {gate from the shared dvdd_detect: holds right low (out low) while dvdd is absent; 1u/1u outruns the 0.3u/2u pull-up} 2070 -210 0 0 0.2 0.2 {}
T {output inverters} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M20 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=left}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=out}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=avdd}
T {weak pull-up: out and outb cross within 2 ns} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M21 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l85 lab=out}
C {lab_pin.sym} -20 500 0 0 {name=l86 lab=left}
C {lab_pin.sym} 20 530 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 20 500 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=M22 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=right}
C {lab_pin.sym} 1020 430 0 1 {name=l91 lab=outb}
C {lab_pin.sym} 1020 400 0 1 {name=l92 lab=avdd}
T {same as out} 1070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M23 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l93 lab=outb}
C {lab_pin.sym} 980 500 0 0 {name=l94 lab=right}
C {lab_pin.sym} 1020 530 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1020 500 0 1 {name=l96 lab=avss}
T {junction areas from w and ng (as, ad, ps, pd left unset)} -100 650 0 0 0.2 0.2 {}
T {nMOS bulks on avss} -100 690 0 0 0.2 0.2 {}
T {L=1u, not the shortest, on every hv device that switches across 3.3 V: at 0.4 to 0.5u the lateral field drives the kit's impact-ionisation current, and ngspice's transient stalls} -840 720 0 0 0.2 0.2 {}
