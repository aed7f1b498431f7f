v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=set}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 80 0 0 {name=p3 lab=force}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=set}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {set on top, so the arm device below is already on when set arrives} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=sa}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=h3}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {set arm, on once out has been low for the hold-off} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ra}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=rstb}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {rst pull-up, wide because the p stack sets the rst path} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=ra}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=h3}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {rst arm, on once out has been high for the hold-off} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {rst inverter, skewed for a fast falling rstb} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {rst inverter, only the late edge} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=xb}
C {lab_pin.sym} -20 220 0 0 {name=l27 lab=forceb}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {force pull-up} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=h3}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=force}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
T {force holds h3 low, which disarms set; beats the starved p of the last stage} 290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=out}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
T {output, drives gmux, outgate and route} 550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M10 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=out}
C {lab_pin.sym} 760 220 0 0 {name=l39 lab=xb}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
T {output, a little weaker than 2:1 to even out the set and rst paths} 810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M11 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {weak keeper, long L so set and rst win easily} 1070 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M12 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
T {weak keeper} 1330 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=hin}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=xb}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {chain driver, keeps the dstage gate load off out} 30 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l54 lab=hin}
C {lab_pin.sym} 240 440 0 0 {name=l55 lab=xb}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
T {chain driver} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=forceb}
C {lab_pin.sym} 540 470 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 500 440 0 0 {name=l59 lab=force}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
T {force inverter} 550 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 800 470 0 0 {name=l62 lab=forceb}
C {lab_pin.sym} 760 440 0 0 {name=l63 lab=force}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vdd}
T {force inverter} 810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M101 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=sp1}
C {lab_pin.sym} 1060 470 0 0 {name=l66 lab=h1}
C {lab_pin.sym} 1020 440 0 0 {name=l67 lab=hin}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
T {as dstage M1} 1070 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M102 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=h1}
C {lab_pin.sym} 1320 470 0 0 {name=l70 lab=sn1}
C {lab_pin.sym} 1280 440 0 0 {name=l71 lab=hin}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
T {as dstage M2} 1330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M103 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=sn1}
C {lab_pin.sym} 20 690 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {as dstage M3, vctrl starve} 30 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M104 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=sn1}
C {lab_pin.sym} 280 690 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
T {as dstage M4, floor current} 290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M105 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l82 lab=sp1}
C {lab_pin.sym} 500 660 0 0 {name=l83 lab=vp1}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vdd}
T {as dstage M7, PMOS starve} 550 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M106 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 800 690 0 0 {name=l86 lab=sp1}
C {lab_pin.sym} 760 660 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vdd}
T {as dstage M8, PMOS floor} 810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M107 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=vp1}
C {lab_pin.sym} 1060 690 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vss}
T {as dstage M5, mirror input} 1070 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=M108 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l94 lab=vp1}
C {lab_pin.sym} 1280 660 0 0 {name=l95 lab=vp1}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
T {as dstage M6, mirror diode} 1330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=cb10}
C {lab_pin.sym} 20 910 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l99 lab=b0}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
T {as dstage M20, 1-unit band switch} 30 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M110 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l101 lab=cb11}
C {lab_pin.sym} 280 910 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l103 lab=b1}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vss}
T {as dstage M21, 2-unit band switch} 290 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=M111 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l105 lab=cb12}
C {lab_pin.sym} 540 910 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 880 0 0 {name=l107 lab=b2}
C {lab_pin.sym} 540 880 0 0 {name=l108 lab=vss}
T {as dstage M22, 4-unit band switch} 550 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l109 lab=h1}
C {lab_pin.sym} 780 910 0 0 {name=l110 lab=cb10}
T {band unit as in dstage} 810 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=C2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l111 lab=h1}
C {lab_pin.sym} 1040 910 0 0 {name=l112 lab=cb11}
T {band unit as in dstage} 1070 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 880 0 0 {name=C3 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l113 lab=h1}
C {lab_pin.sym} 1300 910 0 0 {name=l114 lab=cb11}
T {band unit as in dstage} 1330 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C4 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l115 lab=h1}
C {lab_pin.sym} 0 1130 0 0 {name=l116 lab=cb12}
T {band unit as in dstage} 30 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=C5 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l117 lab=h1}
C {lab_pin.sym} 260 1130 0 0 {name=l118 lab=cb12}
T {band unit as in dstage} 290 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=C6 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l119 lab=h1}
C {lab_pin.sym} 520 1130 0 0 {name=l120 lab=cb12}
T {band unit as in dstage} 550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=C7 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=l121 lab=h1}
C {lab_pin.sym} 780 1130 0 0 {name=l122 lab=cb12}
T {band unit as in dstage} 810 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M112 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l123 lab=sp2}
C {lab_pin.sym} 1060 1130 0 0 {name=l124 lab=h2}
C {lab_pin.sym} 1020 1100 0 0 {name=l125 lab=h1}
C {lab_pin.sym} 1060 1100 0 0 {name=l126 lab=vdd}
T {as dstage M1} 1070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M113 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l127 lab=h2}
C {lab_pin.sym} 1320 1130 0 0 {name=l128 lab=sn2}
C {lab_pin.sym} 1280 1100 0 0 {name=l129 lab=h1}
C {lab_pin.sym} 1320 1100 0 0 {name=l130 lab=vss}
T {as dstage M2} 1330 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M114 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l131 lab=sn2}
C {lab_pin.sym} 20 1350 0 0 {name=l132 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l133 lab=vctrl}
C {lab_pin.sym} 20 1320 0 0 {name=l134 lab=vss}
T {as dstage M3, vctrl starve} 30 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M115 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l135 lab=sn2}
C {lab_pin.sym} 280 1350 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 240 1320 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l138 lab=vss}
T {as dstage M4, floor current} 290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M116 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 540 1350 0 0 {name=l140 lab=sp2}
C {lab_pin.sym} 500 1320 0 0 {name=l141 lab=vp2}
C {lab_pin.sym} 540 1320 0 0 {name=l142 lab=vdd}
T {as dstage M7, PMOS starve} 550 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M117 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 800 1350 0 0 {name=l144 lab=sp2}
C {lab_pin.sym} 760 1320 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l146 lab=vdd}
T {as dstage M8, PMOS floor} 810 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M118 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l147 lab=vp2}
C {lab_pin.sym} 1060 1350 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1020 1320 0 0 {name=l149 lab=vctrl}
C {lab_pin.sym} 1060 1320 0 0 {name=l150 lab=vss}
T {as dstage M5, mirror input} 1070 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=M119 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 1350 0 0 {name=l152 lab=vp2}
C {lab_pin.sym} 1280 1320 0 0 {name=l153 lab=vp2}
C {lab_pin.sym} 1320 1320 0 0 {name=l154 lab=vdd}
T {as dstage M6, mirror diode} 1330 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M120 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l155 lab=cb20}
C {lab_pin.sym} 20 1570 0 0 {name=l156 lab=vss}
C {lab_pin.sym} -20 1540 0 0 {name=l157 lab=b0}
C {lab_pin.sym} 20 1540 0 0 {name=l158 lab=vss}
T {as dstage M20, 1-unit band switch} 30 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M121 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 0 {name=l159 lab=cb21}
C {lab_pin.sym} 280 1570 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 240 1540 0 0 {name=l161 lab=b1}
C {lab_pin.sym} 280 1540 0 0 {name=l162 lab=vss}
T {as dstage M21, 2-unit band switch} 290 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M122 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 0 {name=l163 lab=cb22}
C {lab_pin.sym} 540 1570 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 500 1540 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 540 1540 0 0 {name=l166 lab=vss}
T {as dstage M22, 4-unit band switch} 550 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1540 0 0 {name=C8 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1510 0 0 {name=l167 lab=h2}
C {lab_pin.sym} 780 1570 0 0 {name=l168 lab=cb20}
T {band unit as in dstage} 810 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C9 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l169 lab=h2}
C {lab_pin.sym} 1040 1570 0 0 {name=l170 lab=cb21}
T {band unit as in dstage} 1070 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1540 0 0 {name=C10 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 0 {name=l171 lab=h2}
C {lab_pin.sym} 1300 1570 0 0 {name=l172 lab=cb21}
T {band unit as in dstage} 1330 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C11 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l173 lab=h2}
C {lab_pin.sym} 0 1790 0 0 {name=l174 lab=cb22}
T {band unit as in dstage} 30 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=C12 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 0 {name=l175 lab=h2}
C {lab_pin.sym} 260 1790 0 0 {name=l176 lab=cb22}
T {band unit as in dstage} 290 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=C13 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l177 lab=h2}
C {lab_pin.sym} 520 1790 0 0 {name=l178 lab=cb22}
T {band unit as in dstage} 550 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1760 0 0 {name=C14 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1730 0 0 {name=l179 lab=h2}
C {lab_pin.sym} 780 1790 0 0 {name=l180 lab=cb22}
T {band unit as in dstage} 810 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=M123 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l181 lab=sp3}
C {lab_pin.sym} 1060 1790 0 0 {name=l182 lab=h3}
C {lab_pin.sym} 1020 1760 0 0 {name=l183 lab=h2}
C {lab_pin.sym} 1060 1760 0 0 {name=l184 lab=vdd}
T {as dstage M1} 1070 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=M124 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 0 {name=l185 lab=h3}
C {lab_pin.sym} 1320 1790 0 0 {name=l186 lab=sn3}
C {lab_pin.sym} 1280 1760 0 0 {name=l187 lab=h2}
C {lab_pin.sym} 1320 1760 0 0 {name=l188 lab=vss}
T {as dstage M2} 1330 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M125 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l189 lab=sn3}
C {lab_pin.sym} 20 2010 0 0 {name=l190 lab=vss}
C {lab_pin.sym} -20 1980 0 0 {name=l191 lab=vctrl}
C {lab_pin.sym} 20 1980 0 0 {name=l192 lab=vss}
T {as dstage M3, vctrl starve} 30 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=M126 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 0 {name=l193 lab=sn3}
C {lab_pin.sym} 280 2010 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 240 1980 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 280 1980 0 0 {name=l196 lab=vss}
T {as dstage M4, floor current} 290 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=M127 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 540 2010 0 0 {name=l198 lab=sp3}
C {lab_pin.sym} 500 1980 0 0 {name=l199 lab=vp3}
C {lab_pin.sym} 540 1980 0 0 {name=l200 lab=vdd}
T {as dstage M7, PMOS starve} 550 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1980 0 0 {name=M128 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 800 2010 0 0 {name=l202 lab=sp3}
C {lab_pin.sym} 760 1980 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 800 1980 0 0 {name=l204 lab=vdd}
T {as dstage M8, PMOS floor} 810 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=M129 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l205 lab=vp3}
C {lab_pin.sym} 1060 2010 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1020 1980 0 0 {name=l207 lab=vctrl}
C {lab_pin.sym} 1060 1980 0 0 {name=l208 lab=vss}
T {as dstage M5, mirror input} 1070 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1980 0 0 {name=M130 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1320 2010 0 0 {name=l210 lab=vp3}
C {lab_pin.sym} 1280 1980 0 0 {name=l211 lab=vp3}
C {lab_pin.sym} 1320 1980 0 0 {name=l212 lab=vdd}
T {as dstage M6, mirror diode} 1330 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M131 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l213 lab=cb30}
C {lab_pin.sym} 20 2230 0 0 {name=l214 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l215 lab=b0}
C {lab_pin.sym} 20 2200 0 0 {name=l216 lab=vss}
T {as dstage M20, 1-unit band switch} 30 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=M132 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l217 lab=cb31}
C {lab_pin.sym} 280 2230 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 240 2200 0 0 {name=l219 lab=b1}
C {lab_pin.sym} 280 2200 0 0 {name=l220 lab=vss}
T {as dstage M21, 2-unit band switch} 290 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=M133 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l221 lab=cb32}
C {lab_pin.sym} 540 2230 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 500 2200 0 0 {name=l223 lab=b2}
C {lab_pin.sym} 540 2200 0 0 {name=l224 lab=vss}
T {as dstage M22, 4-unit band switch} 550 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 2200 0 0 {name=C15 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2170 0 0 {name=l225 lab=h3}
C {lab_pin.sym} 780 2230 0 0 {name=l226 lab=cb30}
T {band unit as in dstage} 810 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2200 0 0 {name=C16 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l227 lab=h3}
C {lab_pin.sym} 1040 2230 0 0 {name=l228 lab=cb31}
T {band unit as in dstage} 1070 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2200 0 0 {name=C17 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l229 lab=h3}
C {lab_pin.sym} 1300 2230 0 0 {name=l230 lab=cb31}
T {band unit as in dstage} 1330 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=C18 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 0 {name=l231 lab=h3}
C {lab_pin.sym} 0 2450 0 0 {name=l232 lab=cb32}
T {band unit as in dstage} 30 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2420 0 0 {name=C19 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2390 0 0 {name=l233 lab=h3}
C {lab_pin.sym} 260 2450 0 0 {name=l234 lab=cb32}
T {band unit as in dstage} 290 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2420 0 0 {name=C20 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2390 0 0 {name=l235 lab=h3}
C {lab_pin.sym} 520 2450 0 0 {name=l236 lab=cb32}
T {band unit as in dstage} 550 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 2420 0 0 {name=C21 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2390 0 0 {name=l237 lab=h3}
C {lab_pin.sym} 780 2450 0 0 {name=l238 lab=cb32}
T {band unit as in dstage} 810 2460 0 0 0.2 0.2 {}
