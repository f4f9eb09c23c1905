v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=avss}
C {opin.sym} -800 -560 0 0 {name=p3 lab=vcm}
C {opin.sym} -800 -540 0 0 {name=p4 lab=ready}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=ib_ota}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -800 -480 0 0 {name=p7 lab=ib_dump}
C {iopin.sym} -800 -460 0 0 {name=p8 lab=ib_ref}
T {junction areas left to the kit subcircuit (from w and ng)} -800 -700 0 0 0.2 0.2 {}
T {nMOS bulk on avss, pMOS bulk on avdd} -800 -670 0 0 0.2 0.2 {}
T {beta multiplier} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -350 0 0 {name=Mmirror_left l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -320 0 1 {name=l9 lab=bias_n}
C {lab_pin.sym} -420 -350 0 0 {name=l10 lab=bias_p}
C {lab_pin.sym} -380 -380 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} -380 -350 0 1 {name=l12 lab=avdd}
T {L=10u: supply rejection} -330 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -350 0 0 {name=Mmirror_right l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -320 0 1 {name=l13 lab=bias_p}
C {lab_pin.sym} -120 -350 0 0 {name=l14 lab=bias_p}
C {lab_pin.sym} -80 -380 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} -80 -350 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=Mdiode l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l17 lab=bias_n}
C {lab_pin.sym} -420 -200 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} -380 -170 0 1 {name=l19 lab=avss}
C {lab_pin.sym} -380 -200 0 1 {name=l20 lab=avss}
T {W/L=10: weak inversion, I*R holds over rppd} -330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=Mwide l=4u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l21 lab=bias_p}
C {lab_pin.sym} -120 -200 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} -80 -170 0 1 {name=l23 lab=degeneration}
C {lab_pin.sym} -80 -200 0 1 {name=l24 lab=avss}
T {K=8: 60 mV across Rdegeneration at tt} -30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -100 0 0 {name=Rdegeneration w=5e-07 l=0.00011278 model=rppd body=avss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -80 -130 0 1 {name=l25 lab=degeneration}
C {lab_pin.sym} -80 -70 0 1 {name=l26 lab=avss}
T {116k: 0.5 uA master current} -30 -110 0 0 0.2 0.2 {}
T {start-up: weak DC path, cleared once running} 200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -350 0 0 {name=Ckick model=cap_cmim w=1e-05 l=1e-05 spiceprefix=X m=1}
C {lab_pin.sym} 200 -380 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 200 -320 0 1 {name=l28 lab=start}
T {150f: follows the supply ramp} 250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -350 0 0 {name=Mstart_keeper l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l29 lab=keeper_mid}
C {lab_pin.sym} 380 -350 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 420 -380 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 420 -350 0 1 {name=l32 lab=avdd}
T {gate on vcm: 0.3 uA while vcm is low, 30 to 100 nA running} 470 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -270 0 0 {name=Mstart_keeper_lower l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -240 0 1 {name=l137 lab=start}
C {lab_pin.sym} 380 -270 0 0 {name=l138 lab=vcm}
C {lab_pin.sym} 420 -300 0 1 {name=l139 lab=keeper_mid}
C {lab_pin.sym} 420 -270 0 1 {name=l140 lab=avdd}
T {two of L=50u in series, 30 um2 of gate on vcm} 470 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=Mstart_clear l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=start}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=bias_n}
C {lab_pin.sym} 220 -170 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 220 -200 0 1 {name=l36 lab=avss}
T {1x Mdiode, 0.5 uA: beats keeper and ramp coupling} 270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Mstart_kick l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l37 lab=bias_p}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=start}
C {lab_pin.sym} 520 -170 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=avss}
T {vcm: k*Vgs plus PTAT drop} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 100 0 0 {name=Mvcm_source l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 130 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} -420 100 0 0 {name=l42 lab=bias_p}
C {lab_pin.sym} -380 70 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} -380 100 0 1 {name=l44 lab=avdd}
T {2x: 1 uA} -330 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 200 0 0 {name=Rptat w=5e-07 l=0.00028615 model=rppd body=avss spiceprefix=X b=3 m=1}
C {lab_pin.sym} -380 170 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} -380 230 0 1 {name=l46 lab=multiplier_top}
T {590k: PTAT drop, centres ss_cold against ff_hot} -330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 300 0 0 {name=Rupper w=5e-07 l=0.00022259 model=rppd body=avss spiceprefix=X b=7 m=1}
C {lab_pin.sym} -380 270 0 1 {name=l47 lab=multiplier_top}
C {lab_pin.sym} -380 330 0 1 {name=l48 lab=multiplier_gate}
T {Rupper/Rlower sets k=1.76} -330 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 400 0 0 {name=Rlower w=5e-07 l=0.0002329 model=rppd body=avss spiceprefix=X b=9 m=1}
C {lab_pin.sym} -380 370 0 1 {name=l49 lab=multiplier_gate}
C {lab_pin.sym} -380 430 0 1 {name=l50 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 330 0 0 {name=Mvgs l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 300 0 1 {name=l51 lab=multiplier_top}
C {lab_pin.sym} -220 330 0 0 {name=l52 lab=multiplier_gate}
C {lab_pin.sym} -180 360 0 1 {name=l53 lab=avss}
C {lab_pin.sym} -180 330 0 1 {name=l54 lab=avss}
T {W/L=20: weak inversion, Vgs holds over rppd} -130 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cvcm model=cap_cmim w=5.16e-05 l=5.16e-05 spiceprefix=X m=1}
C {lab_pin.sym} 0 170 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 0 230 0 1 {name=l56 lab=avss}
T {4p: kickback vs start-up time} 50 190 0 0 0.2 0.2 {}
T {1 uA sinks, cascode gate on vcm} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Msink_ota l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l57 lab=sink_ota}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=bias_n}
C {lab_pin.sym} 320 230 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 320 200 0 1 {name=l60 lab=avss}
T {2x Mdiode} 370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=Mcascode_ota l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l61 lab=ib_ota}
C {lab_pin.sym} 280 100 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 320 130 0 1 {name=l63 lab=sink_ota}
C {lab_pin.sym} 320 100 0 1 {name=l64 lab=avss}
T {drain held near Vgs of Mdiode} 370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 200 0 0 {name=Msink_cmp l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 170 0 1 {name=l65 lab=sink_cmp}
C {lab_pin.sym} 530 200 0 0 {name=l66 lab=bias_n}
C {lab_pin.sym} 570 230 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 570 200 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 100 0 0 {name=Mcascode_cmp l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l69 lab=ib_cmp}
C {lab_pin.sym} 530 100 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 570 130 0 1 {name=l71 lab=sink_cmp}
C {lab_pin.sym} 570 100 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Msink_dump l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l73 lab=sink_dump}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=bias_n}
C {lab_pin.sym} 820 230 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 820 200 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=Mcascode_dump l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l77 lab=ib_dump}
C {lab_pin.sym} 780 100 0 0 {name=l78 lab=vcm}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=sink_dump}
C {lab_pin.sym} 820 100 0 1 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 200 0 0 {name=Msink_ref l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l81 lab=sink_ref}
C {lab_pin.sym} 1030 200 0 0 {name=l82 lab=bias_n}
C {lab_pin.sym} 1070 230 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 1070 200 0 1 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 100 0 0 {name=Mcascode_ref l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l85 lab=ib_ref}
C {lab_pin.sym} 1030 100 0 0 {name=l86 lab=vcm}
C {lab_pin.sym} 1070 130 0 1 {name=l87 lab=sink_ref}
C {lab_pin.sym} 1070 100 0 1 {name=l88 lab=avss}
T {ready: delay charged by master current, cleared by start or low supply} -400 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 650 0 0 {name=Mdelay_source l=25u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 680 0 1 {name=l89 lab=delay}
C {lab_pin.sym} -420 650 0 0 {name=l90 lab=bias_p}
C {lab_pin.sym} -380 620 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} -380 650 0 1 {name=l92 lab=avdd}
T {50 nA} -330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 800 0 0 {name=Cdelay model=cap_cmim w=2.45e-05 l=2.45e-05 spiceprefix=X m=1}
C {lab_pin.sym} -400 770 0 1 {name=l93 lab=delay}
C {lab_pin.sym} -400 830 0 1 {name=l94 lab=avss}
T {delay about 3x vcm time constant} -350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 800 0 0 {name=Mdelay_clear l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l95 lab=delay}
C {lab_pin.sym} -220 800 0 0 {name=l96 lab=start}
C {lab_pin.sym} -180 830 0 1 {name=l97 lab=avss}
C {lab_pin.sym} -180 800 0 1 {name=l98 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mdelay_dump l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=delay}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=supply_low}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=avss}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 650 0 0 {name=Msupply_sense l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 680 0 1 {name=l103 lab=supply_sense}
C {lab_pin.sym} 180 650 0 0 {name=l104 lab=vcm}
C {lab_pin.sym} 220 620 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 220 650 0 1 {name=l106 lab=avdd}
T {off below vcm + |Vtp|} 270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=Msupply_load l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l107 lab=supply_sense}
C {lab_pin.sym} 180 800 0 0 {name=l108 lab=bias_n}
C {lab_pin.sym} 220 830 0 1 {name=l109 lab=avss}
C {lab_pin.sym} 220 800 0 1 {name=l110 lab=avss}
T {50 nA} 270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 650 0 0 {name=Msense_inverter_p l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 680 0 1 {name=l111 lab=supply_low}
C {lab_pin.sym} 430 650 0 0 {name=l112 lab=supply_sense}
C {lab_pin.sym} 470 620 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 470 650 0 1 {name=l114 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 800 0 0 {name=Msense_inverter_n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 1 {name=l115 lab=supply_low}
C {lab_pin.sym} 430 800 0 0 {name=l116 lab=supply_sense}
C {lab_pin.sym} 470 830 0 1 {name=l117 lab=avss}
C {lab_pin.sym} 470 800 0 1 {name=l118 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 650 0 0 {name=Mready_first_p l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 680 0 1 {name=l119 lab=delay_bar}
C {lab_pin.sym} 680 650 0 0 {name=l120 lab=delay}
C {lab_pin.sym} 720 620 0 1 {name=l121 lab=avdd}
C {lab_pin.sym} 720 650 0 1 {name=l122 lab=avdd}
T {L=2u: limits crowbar on slow delay} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=Mready_first_n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l123 lab=delay_bar}
C {lab_pin.sym} 680 800 0 0 {name=l124 lab=delay}
C {lab_pin.sym} 720 830 0 1 {name=l125 lab=avss}
C {lab_pin.sym} 720 800 0 1 {name=l126 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 650 0 0 {name=Mready_p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 680 0 1 {name=l127 lab=ready}
C {lab_pin.sym} 930 650 0 0 {name=l128 lab=delay_bar}
C {lab_pin.sym} 970 620 0 1 {name=l129 lab=avdd}
C {lab_pin.sym} 970 650 0 1 {name=l130 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 800 0 0 {name=Mready_n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 770 0 1 {name=l131 lab=ready}
C {lab_pin.sym} 930 800 0 0 {name=l132 lab=delay_bar}
C {lab_pin.sym} 970 830 0 1 {name=l133 lab=avss}
C {lab_pin.sym} 970 800 0 1 {name=l134 lab=avss}
