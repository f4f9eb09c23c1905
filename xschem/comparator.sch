v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2000 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} -2000 -480 0 0 {name=p2 lab=avss}
C {ipin.sym} -2000 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -2000 -440 0 0 {name=p4 lab=inn}
C {ipin.sym} -2000 -420 0 0 {name=p5 lab=clk}
C {opin.sym} -2000 -400 0 0 {name=p6 lab=out}
C {iopin.sym} -2000 -380 0 0 {name=p7 lab=ib}
T {bias mirror} -2100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 -200 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 -230 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -2020 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -1980 -170 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -1980 -200 0 1 {name=l4 lab=avdd}
T {diode for the 1 uA sunk at ib; L=4u for mirror match} -1930 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 -50 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 -80 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} -2020 -50 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -1980 -20 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -1980 -50 0 1 {name=l8 lab=avdd}
T {two units: 2 uA tail} -1930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 100 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 70 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -2020 100 0 0 {name=l10 lab=ib}
C {lab_pin.sym} -1980 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -1980 100 0 1 {name=l12 lab=avdd}
T {bulk on avdd} -1930 90 0 0 0.2 0.2 {}
T {preamplifier} -850 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -200 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -730 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -770 -200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -730 -170 0 1 {name=l15 lab=preamp_p}
C {lab_pin.sym} -730 -200 0 1 {name=l16 lab=avdd}
T {bulk on avdd: body effect lifts tail 0.2-0.45 V, so M4 stays saturated down to vint = 0.35 V and the latch and short do not drag tail (kickback); tail current flat to 1.8 V at ss_cold, 3.0 V} -680 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -50 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -730 -80 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -770 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -730 -20 0 1 {name=l19 lab=preamp_n}
C {lab_pin.sym} -730 -50 0 1 {name=l20 lab=avdd}
T {W=8u: overlap kickback on vcm 0.47-0.58 mV in run-down; bulk on avdd as M4} -680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 150 0 0 {name=M31 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -730 120 0 1 {name=l21 lab=preamp_p}
C {lab_pin.sym} -770 150 0 0 {name=l22 lab=preamp_p}
C {lab_pin.sym} -730 180 0 1 {name=l23 lab=avss}
C {lab_pin.sym} -730 150 0 1 {name=l24 lab=avss}
T {diode loads; output near 1 V} -680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 150 0 0 {name=M32 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 120 0 1 {name=l25 lab=preamp_n}
C {lab_pin.sym} -270 150 0 0 {name=l26 lab=preamp_n}
C {lab_pin.sym} -230 180 0 1 {name=l27 lab=avss}
C {lab_pin.sym} -230 150 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 300 0 0 {name=M33 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -730 270 0 1 {name=l29 lab=preamp_p}
C {lab_pin.sym} -770 300 0 0 {name=l30 lab=preamp_n}
C {lab_pin.sym} -730 330 0 1 {name=l31 lab=avss}
C {lab_pin.sym} -730 300 0 1 {name=l32 lab=avss}
T {cross pair below diode gm: gain 12 to 17, no hysteresis} -680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 300 0 0 {name=M34 l=7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 1 {name=l33 lab=preamp_n}
C {lab_pin.sym} -270 300 0 0 {name=l34 lab=preamp_p}
C {lab_pin.sym} -230 330 0 1 {name=l35 lab=avss}
C {lab_pin.sym} -230 300 0 1 {name=l36 lab=avss}
T {latch, reset while clk is high} 1100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -200 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 1230 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1270 -170 0 1 {name=l39 lab=latch_tail}
C {lab_pin.sym} 1270 -200 0 1 {name=l40 lab=avdd}
T {evaluates while clk is low} 1320 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -50 0 0 {name=M7 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -80 0 1 {name=l41 lab=latch_tail}
C {lab_pin.sym} 1230 -50 0 0 {name=l42 lab=preamp_p}
C {lab_pin.sym} 1270 -20 0 1 {name=l43 lab=stack_p}
C {lab_pin.sym} 1270 -50 0 1 {name=l44 lab=avdd}
T {small: less kickback into the preamplifier} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -50 0 0 {name=M8 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l45 lab=latch_tail}
C {lab_pin.sym} 1980 -50 0 0 {name=l46 lab=preamp_n}
C {lab_pin.sym} 2020 -20 0 1 {name=l47 lab=stack_n}
C {lab_pin.sym} 2020 -50 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 100 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l49 lab=stack_p}
C {lab_pin.sym} 1230 100 0 0 {name=l50 lab=decide_n}
C {lab_pin.sym} 1270 130 0 1 {name=l51 lab=decide_p}
C {lab_pin.sym} 1270 100 0 1 {name=l52 lab=avdd}
T {cross-coupled pair; bulk on avdd} 1320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l53 lab=stack_n}
C {lab_pin.sym} 1980 100 0 0 {name=l54 lab=decide_p}
C {lab_pin.sym} 2020 130 0 1 {name=l55 lab=decide_n}
C {lab_pin.sym} 2020 100 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 250 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l57 lab=decide_p}
C {lab_pin.sym} 1230 250 0 0 {name=l58 lab=decide_n}
C {lab_pin.sym} 1270 280 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 1270 250 0 1 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l61 lab=decide_n}
C {lab_pin.sym} 1980 250 0 0 {name=l62 lab=decide_p}
C {lab_pin.sym} 2020 280 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 2020 250 0 1 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -50 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -80 0 1 {name=l65 lab=stack_p}
C {lab_pin.sym} 2730 -50 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 2770 -20 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 2770 -50 0 1 {name=l68 lab=avss}
T {reset switches} 2820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 100 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 70 0 1 {name=l69 lab=stack_n}
C {lab_pin.sym} 2730 100 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 2770 130 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 2770 100 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 250 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 220 0 1 {name=l73 lab=decide_p}
C {lab_pin.sym} 2730 250 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 2770 280 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 2770 250 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 400 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 370 0 1 {name=l77 lab=decide_n}
C {lab_pin.sym} 2730 400 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 2770 430 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 2770 400 0 1 {name=l80 lab=avss}
T {preamplifier reset after each decision} 1100 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 700 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 670 0 1 {name=l501 lab=avdd}
C {lab_pin.sym} 1230 700 0 0 {name=l502 lab=set_n}
C {lab_pin.sym} 1270 730 0 1 {name=l503 lab=done_p}
C {lab_pin.sym} 1270 700 0 1 {name=l504 lab=avdd}
T {done_p = not set_n: high once a decision high has set the NAND latch; 0.5u, drives one gate} 1320 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 850 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 820 0 1 {name=l505 lab=done_p}
C {lab_pin.sym} 1230 850 0 0 {name=l506 lab=set_n}
C {lab_pin.sym} 1270 880 0 1 {name=l507 lab=avss}
C {lab_pin.sym} 1270 850 0 1 {name=l508 lab=avss}
T {0.3u: narrowest; done_p falls when the clock's rise resets the latch} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 700 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l509 lab=avdd}
C {lab_pin.sym} 1980 700 0 0 {name=l510 lab=reset_n}
C {lab_pin.sym} 2020 730 0 1 {name=l511 lab=done_n}
C {lab_pin.sym} 2020 700 0 1 {name=l512 lab=avdd}
T {done_n = not reset_n, for a decision low; mirror of M35, M36} 2070 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 850 0 0 {name=M38 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=l513 lab=done_n}
C {lab_pin.sym} 1980 850 0 0 {name=l514 lab=reset_n}
C {lab_pin.sym} 2020 880 0 1 {name=l515 lab=avss}
C {lab_pin.sym} 2020 850 0 1 {name=l516 lab=avss}
T {mirror of M36} 2070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1000 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 1 {name=l517 lab=preamp_p}
C {lab_pin.sym} 1230 1000 0 0 {name=l518 lab=done_p}
C {lab_pin.sym} 1270 1030 0 1 {name=l519 lab=preamp_n}
C {lab_pin.sym} 1270 1000 0 1 {name=l520 lab=avss}
T {shorts preamp_p to preamp_n after a decision high; 0.5u/1u: on-resistance far below the preamp output resistance, little drain capacitance} 1320 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l521 lab=preamp_n}
C {lab_pin.sym} 1980 1000 0 0 {name=l522 lab=done_n}
C {lab_pin.sym} 2020 1030 0 1 {name=l523 lab=preamp_p}
C {lab_pin.sym} 2020 1000 0 1 {name=l524 lab=avss}
T {the same for a decision low, so one switch is on after every decision} 2070 990 0 0 0.2 0.2 {}
T {NAND latch} 3850 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -200 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 3980 -200 0 0 {name=l82 lab=decide_p}
C {lab_pin.sym} 4020 -170 0 1 {name=l83 lab=set_n}
C {lab_pin.sym} 4020 -200 0 1 {name=l84 lab=avdd}
T {threshold near 2 V, above the latch common mode} 4070 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -100 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 1 {name=l85 lab=set_n}
C {lab_pin.sym} 3980 -100 0 0 {name=l86 lab=decide_p}
C {lab_pin.sym} 4020 -70 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 4020 -100 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 -200 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 -230 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 4730 -200 0 0 {name=l90 lab=decide_n}
C {lab_pin.sym} 4770 -170 0 1 {name=l91 lab=reset_n}
C {lab_pin.sym} 4770 -200 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 -100 0 0 {name=M20 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 -130 0 1 {name=l93 lab=reset_n}
C {lab_pin.sym} 4730 -100 0 0 {name=l94 lab=decide_n}
C {lab_pin.sym} 4770 -70 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 4770 -100 0 1 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 50 0 0 {name=M21 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 20 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 3980 50 0 0 {name=l98 lab=set_n}
C {lab_pin.sym} 4020 80 0 1 {name=l99 lab=state}
C {lab_pin.sym} 4020 50 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4375 50 0 0 {name=M22 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4395 20 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 4355 50 0 0 {name=l102 lab=state_n}
C {lab_pin.sym} 4395 80 0 1 {name=l103 lab=state}
C {lab_pin.sym} 4395 50 0 1 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 150 0 0 {name=M23 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 120 0 1 {name=l105 lab=state}
C {lab_pin.sym} 3980 150 0 0 {name=l106 lab=set_n}
C {lab_pin.sym} 4020 180 0 1 {name=l107 lab=state_stack}
C {lab_pin.sym} 4020 150 0 1 {name=l108 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 250 0 0 {name=M24 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l109 lab=state_stack}
C {lab_pin.sym} 3980 250 0 0 {name=l110 lab=state_n}
C {lab_pin.sym} 4020 280 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 4020 250 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 50 0 0 {name=M25 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 20 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 4730 50 0 0 {name=l114 lab=reset_n}
C {lab_pin.sym} 4770 80 0 1 {name=l115 lab=state_n}
C {lab_pin.sym} 4770 50 0 1 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5125 50 0 0 {name=M26 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5145 20 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 5105 50 0 0 {name=l118 lab=state}
C {lab_pin.sym} 5145 80 0 1 {name=l119 lab=state_n}
C {lab_pin.sym} 5145 50 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 150 0 0 {name=M27 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 120 0 1 {name=l121 lab=state_n}
C {lab_pin.sym} 4730 150 0 0 {name=l122 lab=reset_n}
C {lab_pin.sym} 4770 180 0 1 {name=l123 lab=state_n_stack}
C {lab_pin.sym} 4770 150 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 250 0 0 {name=M28 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 220 0 1 {name=l125 lab=state_n_stack}
C {lab_pin.sym} 4730 250 0 0 {name=l126 lab=state}
C {lab_pin.sym} 4770 280 0 1 {name=l127 lab=avss}
C {lab_pin.sym} 4770 250 0 1 {name=l128 lab=avss}
T {output inverter} 3850 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 450 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 420 0 1 {name=l129 lab=avdd}
C {lab_pin.sym} 3980 450 0 0 {name=l130 lab=state_n}
C {lab_pin.sym} 4020 480 0 1 {name=l131 lab=out}
C {lab_pin.sym} 4020 450 0 1 {name=l132 lab=avdd}
T {out high when inp is above inn} 4070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 550 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l133 lab=out}
C {lab_pin.sym} 3980 550 0 0 {name=l134 lab=state_n}
C {lab_pin.sym} 4020 580 0 1 {name=l135 lab=avss}
C {lab_pin.sym} 4020 550 0 1 {name=l136 lab=avss}
T {preamp outputs shorted from each decision to the next clock's rising edge, and held shorted while the clock rests low, so every decision starts from the same preamp state 125 ns before its sampling edge} -2100 610 0 0 0.2 0.2 {}
T {junction areas from w and ng (as, ad, ps, pd left unset)} -2100 650 0 0 0.2 0.2 {}
T {nMOS bulks on avss} -2100 690 0 0 0.2 0.2 {}
T {L=1u, not the shortest, on every hv device that switches across 3.3 V: at 0.4 to 0.5u the lateral field drives the kit's impact-ionisation current, and ngspice's transient stalls} -840 720 0 0 0.2 0.2 {}
