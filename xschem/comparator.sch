v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -480 0 0 {name=p2 lab=avss}
C {ipin.sym} -800 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -420 0 0 {name=p5 lab=clk}
C {opin.sym} -800 -400 0 0 {name=p6 lab=out}
C {iopin.sym} -800 -380 0 0 {name=p7 lab=ib}
T {bias mirror} -840 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -200 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -820 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -780 -170 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -780 -200 0 1 {name=l4 lab=avdd}
T {diode for the 1 uA sunk at ib; L=4u for mirror match} -730 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -50 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -80 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} -820 -50 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -780 -20 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -780 -50 0 1 {name=l8 lab=avdd}
T {two units: 2 uA tail} -730 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 100 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -820 100 0 0 {name=l10 lab=ib}
C {lab_pin.sym} -780 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -780 100 0 1 {name=l12 lab=avdd}
T {bulk on avdd} -730 90 0 0 0.2 0.2 {}
T {preamplifier} -340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -320 -200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -280 -170 0 1 {name=l15 lab=preamp_p}
C {lab_pin.sym} -280 -200 0 1 {name=l16 lab=tail}
T {weak inversion at 1 uA; bulk on common source for headroom at 3.0 V} -230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -50 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -320 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -280 -20 0 1 {name=l19 lab=preamp_n}
C {lab_pin.sym} -280 -50 0 1 {name=l20 lab=tail}
T {W=8u: overlap kickback to inn below 0.5 mV} -230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 0 0 {name=M31 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l21 lab=preamp_p}
C {lab_pin.sym} -320 150 0 0 {name=l22 lab=preamp_p}
C {lab_pin.sym} -280 180 0 1 {name=l23 lab=avss}
C {lab_pin.sym} -280 150 0 1 {name=l24 lab=avss}
T {diode loads; output near 1 V} -230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 150 0 0 {name=M32 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l25 lab=preamp_n}
C {lab_pin.sym} -120 150 0 0 {name=l26 lab=preamp_n}
C {lab_pin.sym} -80 180 0 1 {name=l27 lab=avss}
C {lab_pin.sym} -80 150 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=M33 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l29 lab=preamp_p}
C {lab_pin.sym} -320 300 0 0 {name=l30 lab=preamp_n}
C {lab_pin.sym} -280 330 0 1 {name=l31 lab=avss}
C {lab_pin.sym} -280 300 0 1 {name=l32 lab=avss}
T {cross pair below diode gm: gain 12 to 17, no hysteresis} -230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=M34 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l33 lab=preamp_n}
C {lab_pin.sym} -120 300 0 0 {name=l34 lab=preamp_p}
C {lab_pin.sym} -80 330 0 1 {name=l35 lab=avss}
C {lab_pin.sym} -80 300 0 1 {name=l36 lab=avss}
T {latch, reset while clk is high} 440 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 520 -170 0 1 {name=l39 lab=latch_tail}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=avdd}
T {evaluates while clk is low} 570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=M7 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l41 lab=latch_tail}
C {lab_pin.sym} 480 -50 0 0 {name=l42 lab=preamp_p}
C {lab_pin.sym} 520 -20 0 1 {name=l43 lab=stack_p}
C {lab_pin.sym} 520 -50 0 1 {name=l44 lab=avdd}
T {small: less kickback into the preamplifier} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -50 0 0 {name=M8 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l45 lab=latch_tail}
C {lab_pin.sym} 780 -50 0 0 {name=l46 lab=preamp_n}
C {lab_pin.sym} 820 -20 0 1 {name=l47 lab=stack_n}
C {lab_pin.sym} 820 -50 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l49 lab=stack_p}
C {lab_pin.sym} 480 100 0 0 {name=l50 lab=decide_n}
C {lab_pin.sym} 520 130 0 1 {name=l51 lab=decide_p}
C {lab_pin.sym} 520 100 0 1 {name=l52 lab=avdd}
T {cross-coupled pair; bulk on avdd} 570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l53 lab=stack_n}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=decide_p}
C {lab_pin.sym} 820 130 0 1 {name=l55 lab=decide_n}
C {lab_pin.sym} 820 100 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l57 lab=decide_p}
C {lab_pin.sym} 480 250 0 0 {name=l58 lab=decide_n}
C {lab_pin.sym} 520 280 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 520 250 0 1 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l61 lab=decide_n}
C {lab_pin.sym} 780 250 0 0 {name=l62 lab=decide_p}
C {lab_pin.sym} 820 280 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 820 250 0 1 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -50 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l65 lab=stack_p}
C {lab_pin.sym} 1080 -50 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1120 -20 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1120 -50 0 1 {name=l68 lab=avss}
T {reset switches} 1170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l69 lab=stack_n}
C {lab_pin.sym} 1080 100 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1120 130 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 1120 100 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 250 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l73 lab=decide_p}
C {lab_pin.sym} 1080 250 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1120 280 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 1120 250 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l77 lab=decide_n}
C {lab_pin.sym} 1080 400 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1120 430 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 1120 400 0 1 {name=l80 lab=avss}
T {NAND latch} 1540 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=M17 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l82 lab=decide_p}
C {lab_pin.sym} 1620 -170 0 1 {name=l83 lab=set_n}
C {lab_pin.sym} 1620 -200 0 1 {name=l84 lab=avdd}
T {threshold near 2 V, above the latch common mode} 1670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l85 lab=set_n}
C {lab_pin.sym} 1580 -100 0 0 {name=l86 lab=decide_p}
C {lab_pin.sym} 1620 -70 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 1620 -100 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l90 lab=decide_n}
C {lab_pin.sym} 1920 -170 0 1 {name=l91 lab=reset_n}
C {lab_pin.sym} 1920 -200 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=M20 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l93 lab=reset_n}
C {lab_pin.sym} 1880 -100 0 0 {name=l94 lab=decide_n}
C {lab_pin.sym} 1920 -70 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1920 -100 0 1 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 50 0 0 {name=M21 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 1580 50 0 0 {name=l98 lab=set_n}
C {lab_pin.sym} 1620 80 0 1 {name=l99 lab=state}
C {lab_pin.sym} 1620 50 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 50 0 0 {name=M22 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 20 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 1730 50 0 0 {name=l102 lab=state_n}
C {lab_pin.sym} 1770 80 0 1 {name=l103 lab=state}
C {lab_pin.sym} 1770 50 0 1 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=M23 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l105 lab=state}
C {lab_pin.sym} 1580 150 0 0 {name=l106 lab=set_n}
C {lab_pin.sym} 1620 180 0 1 {name=l107 lab=state_stack}
C {lab_pin.sym} 1620 150 0 1 {name=l108 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=M24 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l109 lab=state_stack}
C {lab_pin.sym} 1580 250 0 0 {name=l110 lab=state_n}
C {lab_pin.sym} 1620 280 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 1620 250 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 50 0 0 {name=M25 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 1880 50 0 0 {name=l114 lab=reset_n}
C {lab_pin.sym} 1920 80 0 1 {name=l115 lab=state_n}
C {lab_pin.sym} 1920 50 0 1 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 50 0 0 {name=M26 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 20 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 2030 50 0 0 {name=l118 lab=state}
C {lab_pin.sym} 2070 80 0 1 {name=l119 lab=state_n}
C {lab_pin.sym} 2070 50 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 150 0 0 {name=M27 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l121 lab=state_n}
C {lab_pin.sym} 1880 150 0 0 {name=l122 lab=reset_n}
C {lab_pin.sym} 1920 180 0 1 {name=l123 lab=state_n_stack}
C {lab_pin.sym} 1920 150 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 250 0 0 {name=M28 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l125 lab=state_n_stack}
C {lab_pin.sym} 1880 250 0 0 {name=l126 lab=state}
C {lab_pin.sym} 1920 280 0 1 {name=l127 lab=avss}
C {lab_pin.sym} 1920 250 0 1 {name=l128 lab=avss}
T {output inverter} 1540 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 450 0 0 {name=M29 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l129 lab=avdd}
C {lab_pin.sym} 1580 450 0 0 {name=l130 lab=state_n}
C {lab_pin.sym} 1620 480 0 1 {name=l131 lab=out}
C {lab_pin.sym} 1620 450 0 1 {name=l132 lab=avdd}
T {out high when inp is above inn} 1670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l133 lab=out}
C {lab_pin.sym} 1580 550 0 0 {name=l134 lab=state_n}
C {lab_pin.sym} 1620 580 0 1 {name=l135 lab=avss}
C {lab_pin.sym} 1620 550 0 1 {name=l136 lab=avss}
T {junction areas from w and ng (as, ad, ps, pd left unset)} -840 600 0 0 0.2 0.2 {}
