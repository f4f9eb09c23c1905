v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=avss}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=in}
C {opin.sym} -900 -540 0 0 {name=p4 lab=out}
C {iopin.sym} -900 -520 0 0 {name=p5 lab=ib}
T {junction areas unset: the kit subcircuit computes them from w and ng} -900 -420 0 0 0.2 0.2 {}
T {pMOS bulk on avdd, nMOS bulk on avss} -900 -400 0 0 0.2 0.2 {}
T {bias mirror} -940 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -200 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -170 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -920 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -880 -230 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} -880 -200 0 1 {name=l4 lab=avdd}
T {diode for the 1 uA sunk at ib} -740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -50 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -20 0 1 {name=l5 lab=bias_n}
C {lab_pin.sym} -920 -50 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -880 -80 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} -880 -50 0 1 {name=l8 lab=avdd}
T {half unit: 0.5 uA to nMOS diode} -740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 100 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 70 0 1 {name=l9 lab=bias_n}
C {lab_pin.sym} -920 100 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} -880 130 0 1 {name=l11 lab=avss}
C {lab_pin.sym} -880 100 0 1 {name=l12 lab=avss}
T {nMOS diode} -740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 250 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -920 250 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} -880 280 0 1 {name=l15 lab=avss}
C {lab_pin.sym} -880 250 0 1 {name=l16 lab=avss}
T {one unit: 0.5 uA tail} -740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 400 0 0 {name=M5 l=4u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 370 0 1 {name=l17 lab=out}
C {lab_pin.sym} -920 400 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} -880 430 0 1 {name=l19 lab=avss}
C {lab_pin.sym} -880 400 0 1 {name=l20 lab=avss}
T {three units: 1.5 uA, sinks 300 nA with margin} -740 390 0 0 0.2 0.2 {}
T {input pair} -240 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=M6 l=12u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} -220 -200 0 0 {name=l22 lab=out}
C {lab_pin.sym} -180 -170 0 1 {name=l23 lab=tail}
C {lab_pin.sym} -180 -200 0 1 {name=l24 lab=avss}
T {WL=720 um2: 0.37 mV sigma at 10 mV um; dump follows sum, so this offset alone sets the sensor's share} -40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -50 0 0 {name=M7 l=12u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 1 {name=l25 lab=first}
C {lab_pin.sym} -220 -50 0 0 {name=l26 lab=in}
C {lab_pin.sym} -180 -20 0 1 {name=l27 lab=tail}
C {lab_pin.sym} -180 -50 0 1 {name=l28 lab=avss}
T {matched to M6} -40 -60 0 0 0.2 0.2 {}
T {mirror load} -240 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=M8 l=14u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} -220 200 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} -180 170 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} -180 200 0 1 {name=l32 lab=avdd}
T {L=14u, strong inversion: load share 0.2 mV; at 20u the mirror pole cost 14 degrees at ff_hot} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 350 0 0 {name=M9 l=14u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 380 0 1 {name=l33 lab=first}
C {lab_pin.sym} -220 350 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} -180 320 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} -180 350 0 1 {name=l36 lab=avdd}
T {matched to M8} -40 340 0 0 0.2 0.2 {}
T {output stage and compensation} 460 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l37 lab=out}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=first}
C {lab_pin.sym} 520 -230 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=avdd}
T {weak inversion: 27 uS for a 1 pF load} 660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -20 0 0 {name=R1 w=0.5e-6 l=250e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -50 0 1 {name=l41 lab=first}
C {lab_pin.sym} 520 10 0 1 {name=l42 lab=zero}
T {130 kohm: zero near unity gain for phase} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 130 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 520 100 0 1 {name=l43 lab=zero}
C {lab_pin.sym} 520 160 0 1 {name=l44 lab=out}
T {1.35 pF: unity gain 0.7 to 1.2 MHz} 680 120 0 0 0.2 0.2 {}
