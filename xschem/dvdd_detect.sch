v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dvdd-present detector, one for the whole macro: nodvdd is high (avdd) while dvdd is absent and low once dvdd is up; it drives one pull-down in each level_up, so no copy carries a divider of its own} -1600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -400 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -1500 -380 0 0 {name=p2 lab=avdd}
C {iopin.sym} -1500 -360 0 0 {name=p3 lab=avss}
C {opin.sym} -1500 -340 0 0 {name=p4 lab=nodvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l37 lab=det}
C {lab_pin.sym} 1980 -50 0 0 {name=l38 lab=tap}
C {lab_pin.sym} 2020 -20 0 1 {name=l39 lab=dvdd}
C {lab_pin.sym} 2020 -50 0 1 {name=l40 lab=avss}
T {forcing device: gate at avdd/3, source on dvdd; on only while dvdd is below about avdd/3 - Vth, and then it pulls det low against M11} 2070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -400 0 0 {name=M1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -430 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 3230 -400 0 0 {name=l42 lab=stack1}
C {lab_pin.sym} 3270 -370 0 1 {name=l43 lab=stack1}
C {lab_pin.sym} 3270 -400 0 1 {name=l44 lab=avdd}
T {nine equal diodes: leakage-level current, tap at avdd/3} 3320 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -300 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -330 0 1 {name=l45 lab=stack1}
C {lab_pin.sym} 3230 -300 0 0 {name=l46 lab=stack2}
C {lab_pin.sym} 3270 -270 0 1 {name=l47 lab=stack2}
C {lab_pin.sym} 3270 -300 0 1 {name=l48 lab=stack1}
T {bulk on source} 3320 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -200 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -230 0 1 {name=l49 lab=stack2}
C {lab_pin.sym} 3230 -200 0 0 {name=l50 lab=stack3}
C {lab_pin.sym} 3270 -170 0 1 {name=l51 lab=stack3}
C {lab_pin.sym} 3270 -200 0 1 {name=l52 lab=stack2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -100 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -130 0 1 {name=l53 lab=stack3}
C {lab_pin.sym} 3230 -100 0 0 {name=l54 lab=stack4}
C {lab_pin.sym} 3270 -70 0 1 {name=l55 lab=stack4}
C {lab_pin.sym} 3270 -100 0 1 {name=l56 lab=stack3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 0 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 1 {name=l57 lab=stack4}
C {lab_pin.sym} 3230 0 0 0 {name=l58 lab=stack5}
C {lab_pin.sym} 3270 30 0 1 {name=l59 lab=stack5}
C {lab_pin.sym} 3270 0 0 1 {name=l60 lab=stack4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 100 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 70 0 1 {name=l61 lab=stack5}
C {lab_pin.sym} 3230 100 0 0 {name=l62 lab=tap}
C {lab_pin.sym} 3270 130 0 1 {name=l63 lab=tap}
C {lab_pin.sym} 3270 100 0 1 {name=l64 lab=stack5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 200 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 170 0 1 {name=l65 lab=tap}
C {lab_pin.sym} 3230 200 0 0 {name=l66 lab=stack6}
C {lab_pin.sym} 3270 230 0 1 {name=l67 lab=stack6}
C {lab_pin.sym} 3270 200 0 1 {name=l68 lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 300 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 270 0 1 {name=l69 lab=stack6}
C {lab_pin.sym} 3230 300 0 0 {name=l70 lab=stack7}
C {lab_pin.sym} 3270 330 0 1 {name=l71 lab=stack7}
C {lab_pin.sym} 3270 300 0 1 {name=l72 lab=stack6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 400 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 370 0 1 {name=l73 lab=stack7}
C {lab_pin.sym} 3230 400 0 0 {name=l74 lab=avss}
C {lab_pin.sym} 3270 430 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 3270 400 0 1 {name=l76 lab=stack7}
C {sg13g2_pr/cap_cmim.sym} 4000 -300 0 0 {name=C1 model=cap_cmim w=5.8u l=5.8u spiceprefix=X m=1}
C {lab_pin.sym} 4000 -330 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 4000 -270 0 1 {name=l78 lab=tap}
T {50 fF: tap at avdd/3 during ramps} 4040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -100 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u spiceprefix=X m=1}
C {lab_pin.sym} 4000 -130 0 1 {name=l79 lab=tap}
C {lab_pin.sym} 4000 -70 0 1 {name=l80 lab=avss}
T {100 fF} 4040 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M11 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 1980 200 0 0 {name=l82 lab=avss}
C {lab_pin.sym} 2020 230 0 1 {name=l83 lab=det}
C {lab_pin.sym} 2020 200 0 1 {name=l84 lab=avdd}
T {weak pull-up, about 1 uA at 3 V: det high once M10 is off; its current flows into dvdd only while dvdd is absent} 2070 190 0 0 0.2 0.2 {}
T {output buffer on avdd: one inverter drives the five pull-down gates, so the fanout never loads the divider or det} 2000 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 450 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 1980 450 0 0 {name=l86 lab=det}
C {lab_pin.sym} 2020 480 0 1 {name=l87 lab=nodvdd}
C {lab_pin.sym} 2020 450 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 550 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l89 lab=nodvdd}
C {lab_pin.sym} 1980 550 0 0 {name=l90 lab=det}
C {lab_pin.sym} 2020 580 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 2020 550 0 1 {name=l92 lab=avss}
T {L=1u on hv devices that switch across 3.3 V; nMOS bulks on avss, pMOS bulks on their sources} -100 690 0 0 0.2 0.2 {}
