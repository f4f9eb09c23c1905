v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=iin}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=isink}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=sum}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=dump}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vint}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=up}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=dn}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=rst}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=pre}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vref}
T {SENSOR SWITCH TIMING} 0 -660 0 0 0.3 0.3 {}
T {slow inverters, L=5u: 2 ns or more of overlap at every corner} 0 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MUP1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=up_delay1}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MUN1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=up_delay1}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=up}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MUP2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 180 -500 0 0 {name=l10 lab=up_delay1}
C {lab_pin.sym} 220 -470 0 1 {name=l11 lab=up_late}
C {lab_pin.sym} 220 -500 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MUN2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=up_late}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=up_delay1}
C {lab_pin.sym} 220 -370 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=avss}
T {NOR(up, up_late): sensor leaves dump only after it reached sum} 400 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -550 0 0 {name=MUP3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 380 -550 0 0 {name=l18 lab=up}
C {lab_pin.sym} 420 -520 0 1 {name=l19 lab=up_nor_mid}
C {lab_pin.sym} 420 -550 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=MUP4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l21 lab=up_nor_mid}
C {lab_pin.sym} 380 -450 0 0 {name=l22 lab=up_late}
C {lab_pin.sym} 420 -420 0 1 {name=l23 lab=sensor_sum_b}
C {lab_pin.sym} 420 -450 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -350 0 0 {name=MUN3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l25 lab=sensor_sum_b}
C {lab_pin.sym} 380 -350 0 0 {name=l26 lab=up}
C {lab_pin.sym} 420 -320 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 420 -350 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -350 0 0 {name=MUN4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l29 lab=sensor_sum_b}
C {lab_pin.sym} 580 -350 0 0 {name=l30 lab=up_late}
C {lab_pin.sym} 620 -320 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 620 -350 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MUP5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 780 -500 0 0 {name=l34 lab=sensor_sum_b}
C {lab_pin.sym} 820 -470 0 1 {name=l35 lab=sensor_sum}
C {lab_pin.sym} 820 -500 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MUN5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l37 lab=sensor_sum}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=sensor_sum_b}
C {lab_pin.sym} 820 -370 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 820 -400 0 1 {name=l40 lab=avss}
T {NAND(up, up_late): sensor reaches dump before it leaves sum} 1000 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=MUP6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 980 -500 0 0 {name=l42 lab=up}
C {lab_pin.sym} 1020 -470 0 1 {name=l43 lab=sensor_dump}
C {lab_pin.sym} 1020 -500 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MUP7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l46 lab=up_late}
C {lab_pin.sym} 1220 -470 0 1 {name=l47 lab=sensor_dump}
C {lab_pin.sym} 1220 -500 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MUN6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l49 lab=sensor_dump}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=up}
C {lab_pin.sym} 1020 -370 0 1 {name=l51 lab=up_nand_mid}
C {lab_pin.sym} 1020 -400 0 1 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=MUN7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l53 lab=up_nand_mid}
C {lab_pin.sym} 980 -300 0 0 {name=l54 lab=up_late}
C {lab_pin.sym} 1020 -270 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 1020 -300 0 1 {name=l56 lab=avss}
T {SENSOR SWITCHES} 1400 -660 0 0 0.3 0.3 {}
T {W=0.5u L=0.45u: under 20 kohm at Vgs 1.8 V, 2 fF of channel charge} 1400 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=MSS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 1380 -500 0 0 {name=l58 lab=sensor_sum}
C {lab_pin.sym} 1420 -470 0 1 {name=l59 lab=iin}
C {lab_pin.sym} 1420 -500 0 1 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -500 0 0 {name=MSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 1580 -500 0 0 {name=l62 lab=sensor_dump}
C {lab_pin.sym} 1620 -470 0 1 {name=l63 lab=iin}
C {lab_pin.sym} 1620 -500 0 1 {name=l64 lab=avss}
T {REFERENCE SWITCH TIMING} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MDP1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 20 30 0 1 {name=l67 lab=dn_delay1}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MDN1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l69 lab=dn_delay1}
C {lab_pin.sym} -20 100 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 20 130 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 20 100 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MDP2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} 180 0 0 0 {name=l74 lab=dn_delay1}
C {lab_pin.sym} 220 30 0 1 {name=l75 lab=dn_late}
C {lab_pin.sym} 220 0 0 1 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MDN2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l77 lab=dn_late}
C {lab_pin.sym} 180 100 0 0 {name=l78 lab=dn_delay1}
C {lab_pin.sym} 220 130 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 220 100 0 1 {name=l80 lab=avss}
T {NOR(dn, dn_late): the sink never floats, so its cascode never collapses} 400 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=MDP3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 380 -50 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 420 -20 0 1 {name=l83 lab=dn_nor_mid}
C {lab_pin.sym} 420 -50 0 1 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 50 0 0 {name=MDP4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l85 lab=dn_nor_mid}
C {lab_pin.sym} 380 50 0 0 {name=l86 lab=dn_late}
C {lab_pin.sym} 420 80 0 1 {name=l87 lab=reference_sum_b}
C {lab_pin.sym} 420 50 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MDN3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l89 lab=reference_sum_b}
C {lab_pin.sym} 380 150 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 420 180 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 420 150 0 1 {name=l92 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MDN4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l93 lab=reference_sum_b}
C {lab_pin.sym} 580 150 0 0 {name=l94 lab=dn_late}
C {lab_pin.sym} 620 180 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 620 150 0 1 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MDP5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l98 lab=reference_sum_b}
C {lab_pin.sym} 820 30 0 1 {name=l99 lab=reference_sum}
C {lab_pin.sym} 820 0 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MDN5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l101 lab=reference_sum}
C {lab_pin.sym} 780 100 0 0 {name=l102 lab=reference_sum_b}
C {lab_pin.sym} 820 130 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 820 100 0 1 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MDP6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 1020 30 0 1 {name=l107 lab=reference_dump}
C {lab_pin.sym} 1020 0 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MDP7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l110 lab=dn_late}
C {lab_pin.sym} 1220 30 0 1 {name=l111 lab=reference_dump}
C {lab_pin.sym} 1220 0 0 1 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MDN6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l113 lab=reference_dump}
C {lab_pin.sym} 980 100 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 1020 130 0 1 {name=l115 lab=dn_nand_mid}
C {lab_pin.sym} 1020 100 0 1 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MDN7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l117 lab=dn_nand_mid}
C {lab_pin.sym} 980 200 0 0 {name=l118 lab=dn_late}
C {lab_pin.sym} 1020 230 0 1 {name=l119 lab=avss}
C {lab_pin.sym} 1020 200 0 1 {name=l120 lab=avss}
T {REFERENCE SWITCHES} 1400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MRS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l121 lab=sum}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=reference_sum}
C {lab_pin.sym} 1420 30 0 1 {name=l123 lab=isink}
C {lab_pin.sym} 1420 0 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MRD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l125 lab=dump}
C {lab_pin.sym} 1580 0 0 0 {name=l126 lab=reference_dump}
C {lab_pin.sym} 1620 30 0 1 {name=l127 lab=isink}
C {lab_pin.sym} 1620 0 0 1 {name=l128 lab=avss}
T {RESET SWITCH} 0 340 0 0 0.3 0.3 {}
T {W=2u: about 5 kohm at vcm, so the follower settles in a few us} 0 370 0 0 0.2 0.2 {}
T {nMOS alone: vint never rises past 2.2 V, so Vgs stays negative when open} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MRST l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l129 lab=vint}
C {lab_pin.sym} -20 480 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 20 510 0 1 {name=l131 lab=sum}
C {lab_pin.sym} 20 480 0 1 {name=l132 lab=avss}
T {PEDESTAL} 400 340 0 0 0.3 0.3 {}
T {a charge packet of CP x vref into sum in every run-up: vref, not avdd, sets it, and the dump buffer holds the top plate at sum} 400 370 0 0 0.2 0.2 {}
T {pre: top plate on dump, bottom plate on avss; up: top plate on sum, then up_late lifts the bottom plate to vref} 400 390 0 0 0.2 0.2 {}
T {up falls before up_late: the top plate leaves sum before MPB_R opens, so MPB_R's channel charge never reaches sum} 400 410 0 0 0.2 0.2 {}
T {pre and up never overlap: one idle clock lies between them} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MPT_D l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l133 lab=dump}
C {lab_pin.sym} 380 480 0 0 {name=l134 lab=pre}
C {lab_pin.sym} 420 510 0 1 {name=l135 lab=ped_top}
C {lab_pin.sym} 420 480 0 1 {name=l136 lab=avss}
T {smallest nMOS switches: the top plate swings only dump to sum, a millivolt} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MPT_S l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l137 lab=ped_top}
C {lab_pin.sym} 580 480 0 0 {name=l138 lab=up}
C {lab_pin.sym} 620 510 0 1 {name=l139 lab=sum}
C {lab_pin.sym} 620 480 0 1 {name=l140 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=CP model=cap_cmim w=1.58e-6 l=1.58e-6 spiceprefix=X m=1}
C {lab_pin.sym} 800 450 0 1 {name=l141 lab=ped_top}
C {lab_pin.sym} 800 510 0 1 {name=l142 lab=ped_bot}
T {3.75 fF x 0.5 V = 1.9 fC, 0.15 LSB; with the switches and the sensor share 0.21 LSB into sum at tt} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 480 0 0 {name=MPB_R l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 980 480 0 0 {name=l144 lab=up_late}
C {lab_pin.sym} 1020 510 0 1 {name=l145 lab=ped_bot}
C {lab_pin.sym} 1020 480 0 1 {name=l146 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MPB_G l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l147 lab=ped_bot}
C {lab_pin.sym} 1180 480 0 0 {name=l148 lab=pre}
C {lab_pin.sym} 1220 510 0 1 {name=l149 lab=avss}
C {lab_pin.sym} 1220 480 0 1 {name=l150 lab=avss}
T {RUN-UP OFFSET} 1400 340 0 0 0.3 0.3 {}
T {lends sum CH x avdd (about 1.5 LSB) for the run-up and takes it back as the run-down starts: no net charge,} 1400 370 0 0 0.2 0.2 {}
T {but the run-up's last decision sees vint 1.5 LSB lower than the run-down's first one does. The integrator answers} 1400 390 0 0 0.2 0.2 {}
T {the reference only after about 140 ns, so without it the first run-down decision, 125 ns in, never sees vint move} 1400 410 0 0 0.2 0.2 {}
T {and a zero input that starts a run-down reads 2; with it, that decision trips and a zero input reads 0 or 1} 1400 430 0 0 0.2 0.2 {}
T {CH steps on up_later, two slow inverters after up_late: after both make-before-break pairs have let go of dump, so} 1400 450 0 0 0.2 0.2 {}
T {none of its charge reaches sum through a sensor or sink node that touches dump and sum at once} 1400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MUP8 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l153 lab=avdd}
C {lab_pin.sym} 1380 600 0 0 {name=l154 lab=up_late}
C {lab_pin.sym} 1420 630 0 1 {name=l155 lab=up_delay2}
C {lab_pin.sym} 1420 600 0 1 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MUN8 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l157 lab=up_delay2}
C {lab_pin.sym} 1380 700 0 0 {name=l158 lab=up_late}
C {lab_pin.sym} 1420 730 0 1 {name=l159 lab=avss}
C {lab_pin.sym} 1420 700 0 1 {name=l160 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MUP9 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l161 lab=avdd}
C {lab_pin.sym} 1580 600 0 0 {name=l162 lab=up_delay2}
C {lab_pin.sym} 1620 630 0 1 {name=l163 lab=up_later}
C {lab_pin.sym} 1620 600 0 1 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MUN9 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l165 lab=up_later}
C {lab_pin.sym} 1580 700 0 0 {name=l166 lab=up_delay2}
C {lab_pin.sym} 1620 730 0 1 {name=l167 lab=avss}
C {lab_pin.sym} 1620 700 0 1 {name=l168 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CH model=cap_cmim w=1.95e-6 l=1.95e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l151 lab=sum}
C {lab_pin.sym} 1800 630 0 1 {name=l152 lab=up_later}
T {5.7 fF x 3.3 V = 19 fC: 1.5 LSB at avdd 3.3 V, 1.4 to 1.6 over the supply range} 1760 680 0 0 0.2 0.2 {}
T {Junction areas: the kit's subcircuit computes as/ad/ps/pd from w and ng, as none is given} 0 600 0 0 0.2 0.2 {}
T {L=1u, not the shortest, on every hv device that switches across 3.3 V: at 0.4 to 0.5u the lateral field drives the kit's impact-ionisation current, and ngspice's transient stalls} -840 630 0 0 0.2 0.2 {}
