v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -280 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -800 -260 0 0 {name=p3 lab=avss}
C {ipin.sym} -800 -240 0 0 {name=p4 lab=in}
C {opin.sym} -800 -220 0 0 {name=p5 lab=out}
T {3.3 V input stage on dvdd} -80 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=middle}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=dvdd}
T {W/L 4u/1u: only 1.08 V of drive at ss, -40 C; bulk on source} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=middle}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=avss}
T {thick oxide: gate sees 3.3 V} 70 -10 0 0 0.2 0.2 {}
T {output inverter} 920 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=dvdd}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=middle}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=out}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=dvdd}
T {stdcell inverter drive; bulk on source} 1070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M4 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=middle}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=avss}
T {in and avdd low give out low} 1070 -10 0 0 0.2 0.2 {}
T {junction areas from w and ng (as, ad, ps, pd left unset)} -80 150 0 0 0.2 0.2 {}
T {nMOS bulks on avss} -80 190 0 0 0.2 0.2 {}
T {L=1u, not the shortest, on every hv device that switches across 3.3 V: at 0.4 to 0.5u the lateral field drives the kit's impact-ionisation current, and ngspice's transient stalls} -840 220 0 0 0.2 0.2 {}
