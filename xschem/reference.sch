v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=avss}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=dvdd}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=vref}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=trim0}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=trim1}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=trim2}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=trim3}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=trim4}
C {iopin.sym} -800 -420 0 0 {name=p10 lab=isink}
C {iopin.sym} -800 -400 0 0 {name=p11 lab=ib}
C {iopin.sym} -800 -380 0 0 {name=p12 lab=ota_out}
C {iopin.sym} -800 -360 0 0 {name=p13 lab=pass_gate}
T {ota_out and pass_gate are joined by the level above, so that a bench can open the loop there} -800 -330 0 0 0.2 0.2 {}
T {junction areas left to the kit subcircuit (from w and ng)} -800 -700 0 0 0.2 0.2 {}
T {nMOS bulk on avss, pMOS bulk on avdd} -800 -670 0 0 0.2 0.2 {}
T {bias from ib} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -350 0 0 {name=Mbias_diode l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -320 0 1 {name=l12 lab=ib}
C {lab_pin.sym} -420 -350 0 0 {name=l13 lab=ib}
C {lab_pin.sym} -380 -380 0 1 {name=l14 lab=avdd}
C {lab_pin.sym} -380 -350 0 1 {name=l15 lab=avdd}
T {1 uA from bias} -330 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -350 0 0 {name=Mtail l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -320 0 1 {name=l16 lab=tail}
C {lab_pin.sym} -170 -350 0 0 {name=l17 lab=ib}
C {lab_pin.sym} -130 -380 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} -130 -350 0 1 {name=l19 lab=avdd}
T {0.5 uA tail} -80 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -350 0 0 {name=Mcascode_source l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -320 0 1 {name=l20 lab=cascode_bias}
C {lab_pin.sym} 80 -350 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 120 -380 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 120 -350 0 1 {name=l23 lab=avdd}
T {0.17 uA} 170 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=Mcascode_diode l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l24 lab=cascode_bias}
C {lab_pin.sym} 80 -200 0 0 {name=l25 lab=cascode_bias}
C {lab_pin.sym} 120 -170 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 120 -200 0 1 {name=l27 lab=avss}
T {W/L=1/40: 0.35 V across the cells} 170 -210 0 0 0.2 0.2 {}
T {5T OTA, pMOS input, bulk on avdd for headroom} -400 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 50 0 0 {name=Minput_reference l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 80 0 1 {name=l28 lab=load_gate}
C {lab_pin.sym} -420 50 0 0 {name=l29 lab=vref}
C {lab_pin.sym} -380 20 0 1 {name=l30 lab=tail}
C {lab_pin.sym} -380 50 0 1 {name=l31 lab=avdd}
T {100 um2: 0.6 mV offset sigma} -330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 50 0 0 {name=Minput_feedback l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 80 0 1 {name=l32 lab=ota_out}
C {lab_pin.sym} -170 50 0 0 {name=l33 lab=feedback}
C {lab_pin.sym} -130 20 0 1 {name=l34 lab=tail}
C {lab_pin.sym} -130 50 0 1 {name=l35 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=Mload_diode l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l36 lab=load_gate}
C {lab_pin.sym} -420 200 0 0 {name=l37 lab=load_gate}
C {lab_pin.sym} -380 230 0 1 {name=l38 lab=avss}
C {lab_pin.sym} -380 200 0 1 {name=l39 lab=avss}
T {strong inversion, low gm} -330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 200 0 0 {name=Mload l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 1 {name=l40 lab=ota_out}
C {lab_pin.sym} -170 200 0 0 {name=l41 lab=load_gate}
C {lab_pin.sym} -130 230 0 1 {name=l42 lab=avss}
C {lab_pin.sym} -130 200 0 1 {name=l43 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Ccompensation model=cap_cmim w=2e-05 l=2e-05 spiceprefix=X m=1}
C {lab_pin.sym} 0 170 0 1 {name=l44 lab=ota_out}
C {lab_pin.sym} 0 230 0 1 {name=l45 lab=avss}
T {600f: dominant pole, 60 deg} 50 190 0 0 0.2 0.2 {}
T {vref across 500k} 150 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 50 0 0 {name=Mcurrent_diode l=40u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 80 0 1 {name=l46 lab=mirror_gate}
C {lab_pin.sym} 130 50 0 0 {name=l47 lab=mirror_gate}
C {lab_pin.sym} 170 20 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 170 50 0 1 {name=l49 lab=avdd}
T {320 um2: 0.2% mirror sigma} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=Mpass l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l50 lab=mirror_gate}
C {lab_pin.sym} 130 200 0 0 {name=l51 lab=pass_gate}
C {lab_pin.sym} 170 230 0 1 {name=l52 lab=feedback}
C {lab_pin.sym} 170 200 0 1 {name=l53 lab=avss}
T {wide: low Vgs keeps OTA headroom} 220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 170 320 0 0 {name=Rset w=5e-07 l=9.663e-05 model=rppd body=avss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 170 290 0 1 {name=l54 lab=feedback}
C {lab_pin.sym} 170 350 0 1 {name=l55 lab=avss}
T {500k: 1 uA at 0.5 V} 220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 50 0 0 {name=Mcurrent_copy l=40u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 80 0 1 {name=l56 lab=trim_gate}
C {lab_pin.sym} 430 50 0 0 {name=l57 lab=mirror_gate}
C {lab_pin.sym} 470 20 0 1 {name=l58 lab=avdd}
C {lab_pin.sym} 470 50 0 1 {name=l59 lab=avdd}
T {trim stage: identical 0.5u/80u units, 104 in the diode, 88 always on, 31 switched} 450 150 0 0 0.2 0.2 {}
T {stacked or length-scaled units mis-scale by 2% in the model} 450 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 250 0 0 {name=Mtrim_reference_cascode l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l60 lab=trim_gate}
C {lab_pin.sym} 430 250 0 0 {name=l61 lab=cascode_bias}
C {lab_pin.sym} 470 280 0 1 {name=l62 lab=trim_drain}
C {lab_pin.sym} 470 250 0 1 {name=l63 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 380 0 0 {name=Mtrim_reference l=80u w=52u ng=104 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 350 0 1 {name=l64 lab=trim_drain}
C {lab_pin.sym} 430 380 0 0 {name=l65 lab=trim_gate}
C {lab_pin.sym} 470 410 0 1 {name=l66 lab=avss}
C {lab_pin.sym} 470 380 0 1 {name=l67 lab=avss}
T {104 units: I0 = 103.5/104 of 50 nA at the diode's current; a unit is I0/103.5} 520 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 250 0 0 {name=Mtrim_cascode l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l68 lab=trim_out}
C {lab_pin.sym} 730 250 0 0 {name=l69 lab=cascode_bias}
C {lab_pin.sym} 770 280 0 1 {name=l70 lab=trim_top}
C {lab_pin.sym} 770 250 0 1 {name=l71 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 380 0 0 {name=Munits_fixed l=80u w=44u ng=88 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 350 0 1 {name=l72 lab=trim_top}
C {lab_pin.sym} 730 380 0 0 {name=l73 lab=trim_gate}
C {lab_pin.sym} 770 410 0 1 {name=l74 lab=switch_fixed}
C {lab_pin.sym} 770 380 0 1 {name=l75 lab=avss}
T {88 units: Iref = I0 (88 + code)/103.5, code 0 at -14.98%, code 31 at +14.98%, each step 0.966% of I0} 820 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 500 0 0 {name=Mswitch_fixed l=0.5u w=176u ng=88 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 1 {name=l76 lab=switch_fixed}
C {lab_pin.sym} 730 500 0 0 {name=l77 lab=dvdd}
C {lab_pin.sym} 770 530 0 1 {name=l78 lab=avss}
C {lab_pin.sym} 770 500 0 1 {name=l79 lab=avss}
T {2u a unit, hv: lv leaks nA at 85 C} 820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 380 0 0 {name=Munits_bit0 l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l80 lab=trim_top}
C {lab_pin.sym} 980 380 0 0 {name=l81 lab=trim_gate}
C {lab_pin.sym} 1020 410 0 1 {name=l82 lab=switch_bit0}
C {lab_pin.sym} 1020 380 0 1 {name=l83 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=Mswitch_bit0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l84 lab=switch_bit0}
C {lab_pin.sym} 980 500 0 0 {name=l85 lab=trim0}
C {lab_pin.sym} 1020 530 0 1 {name=l86 lab=avss}
C {lab_pin.sym} 1020 500 0 1 {name=l87 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 380 0 0 {name=Munits_bit1 l=80u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 350 0 1 {name=l88 lab=trim_top}
C {lab_pin.sym} 1230 380 0 0 {name=l89 lab=trim_gate}
C {lab_pin.sym} 1270 410 0 1 {name=l90 lab=switch_bit1}
C {lab_pin.sym} 1270 380 0 1 {name=l91 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 500 0 0 {name=Mswitch_bit1 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 1 {name=l92 lab=switch_bit1}
C {lab_pin.sym} 1230 500 0 0 {name=l93 lab=trim1}
C {lab_pin.sym} 1270 530 0 1 {name=l94 lab=avss}
C {lab_pin.sym} 1270 500 0 1 {name=l95 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 380 0 0 {name=Munits_bit2 l=80u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 1 {name=l96 lab=trim_top}
C {lab_pin.sym} 1480 380 0 0 {name=l97 lab=trim_gate}
C {lab_pin.sym} 1520 410 0 1 {name=l98 lab=switch_bit2}
C {lab_pin.sym} 1520 380 0 1 {name=l99 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=Mswitch_bit2 l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l100 lab=switch_bit2}
C {lab_pin.sym} 1480 500 0 0 {name=l101 lab=trim2}
C {lab_pin.sym} 1520 530 0 1 {name=l102 lab=avss}
C {lab_pin.sym} 1520 500 0 1 {name=l103 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 380 0 0 {name=Munits_bit3 l=80u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 350 0 1 {name=l104 lab=trim_top}
C {lab_pin.sym} 1730 380 0 0 {name=l105 lab=trim_gate}
C {lab_pin.sym} 1770 410 0 1 {name=l106 lab=switch_bit3}
C {lab_pin.sym} 1770 380 0 1 {name=l107 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 500 0 0 {name=Mswitch_bit3 l=0.5u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 1 {name=l108 lab=switch_bit3}
C {lab_pin.sym} 1730 500 0 0 {name=l109 lab=trim3}
C {lab_pin.sym} 1770 530 0 1 {name=l110 lab=avss}
C {lab_pin.sym} 1770 500 0 1 {name=l111 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 380 0 0 {name=Munits_bit4 l=80u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 1 {name=l112 lab=trim_top}
C {lab_pin.sym} 1980 380 0 0 {name=l113 lab=trim_gate}
C {lab_pin.sym} 2020 410 0 1 {name=l114 lab=switch_bit4}
C {lab_pin.sym} 2020 380 0 1 {name=l115 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=Mswitch_bit4 l=0.5u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l116 lab=switch_bit4}
C {lab_pin.sym} 1980 500 0 0 {name=l117 lab=trim4}
C {lab_pin.sym} 2020 530 0 1 {name=l118 lab=avss}
C {lab_pin.sym} 2020 500 0 1 {name=l119 lab=avss}
T {output: 1/5 pMOS, 4:1 nMOS, cascoded sink} 450 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 700 0 0 {name=Mtrim_diode l=40u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 730 0 1 {name=l120 lab=trim_out}
C {lab_pin.sym} 430 700 0 0 {name=l121 lab=trim_out}
C {lab_pin.sym} 470 670 0 1 {name=l122 lab=avdd}
C {lab_pin.sym} 470 700 0 1 {name=l123 lab=avdd}
T {5 units of 2u/40u} 520 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 700 0 0 {name=Moutput_copy l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 730 0 1 {name=l124 lab=output_gate}
C {lab_pin.sym} 730 700 0 0 {name=l125 lab=trim_out}
C {lab_pin.sym} 770 670 0 1 {name=l126 lab=avdd}
C {lab_pin.sym} 770 700 0 1 {name=l127 lab=avdd}
T {one unit: 200 nA} 820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 830 0 0 {name=Moutput_reference_cascode l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 800 0 1 {name=l128 lab=output_gate}
C {lab_pin.sym} 730 830 0 0 {name=l129 lab=cascode_bias}
C {lab_pin.sym} 770 860 0 1 {name=l130 lab=output_drain}
C {lab_pin.sym} 770 830 0 1 {name=l131 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 960 0 0 {name=Moutput_reference l=100u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 930 0 1 {name=l132 lab=output_drain}
C {lab_pin.sym} 730 960 0 0 {name=l133 lab=output_gate}
C {lab_pin.sym} 770 990 0 1 {name=l134 lab=avss}
C {lab_pin.sym} 770 960 0 1 {name=l135 lab=avss}
T {8 units of 1u/100u} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 830 0 0 {name=Msink_cascode l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 800 0 1 {name=l136 lab=isink}
C {lab_pin.sym} 1030 830 0 0 {name=l137 lab=cascode_bias}
C {lab_pin.sym} 1070 860 0 1 {name=l138 lab=sink_drain}
C {lab_pin.sym} 1070 830 0 1 {name=l139 lab=avss}
T {cascode: output resistance over 1G} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 960 0 0 {name=Msink l=100u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 930 0 1 {name=l140 lab=sink_drain}
C {lab_pin.sym} 1030 960 0 0 {name=l141 lab=output_gate}
C {lab_pin.sym} 1070 990 0 1 {name=l142 lab=avss}
C {lab_pin.sym} 1070 960 0 1 {name=l143 lab=avss}
T {200 um2: 0.5 mV sigma} 1120 950 0 0 0.2 0.2 {}
