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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=sa}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=set}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
T {set on top, 2u each as the set path is in the loop delay} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=sa}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=sen}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vss}
T {arming switch, already on when set arrives} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=ra}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=xb}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vdd}
T {rst pull-up stack, 3u each for a fast fall} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l24 lab=ra}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=outdb}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vdd}
T {arming switch for rst, in series} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l28 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=forceb}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=vdd}
T {force wins over set, which is disarmed by it} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1020 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=vss}
T {output drives gmux, outgate, the hold-off chain and route} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l36 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 1220 0 0 0 {name=l38 lab=vdd}
T {p/n 2:1, the rising edge is in the loop delay} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l40 lab=xb}
C {lab_pin.sym} 1380 0 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1420 0 0 0 {name=l42 lab=vdd}
T {weak keeper, long L so set and rst win easily} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M9 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=xb}
C {lab_pin.sym} 20 230 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l46 lab=vss}
T {weak keeper} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l47 lab=rstb}
C {lab_pin.sym} 220 230 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l49 lab=rst}
C {lab_pin.sym} 220 200 0 0 {name=l50 lab=vss}
T {rst inverter, drives 6u of pull-up gate} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l52 lab=rstb}
C {lab_pin.sym} 380 200 0 0 {name=l53 lab=rst}
C {lab_pin.sym} 420 200 0 0 {name=l54 lab=vdd}
T {rst inverter, drives 6u of pull-up gate} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l55 lab=forceb}
C {lab_pin.sym} 620 230 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l57 lab=force}
C {lab_pin.sym} 620 200 0 0 {name=l58 lab=vss}
T {force inverter} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l60 lab=forceb}
C {lab_pin.sym} 780 200 0 0 {name=l61 lab=force}
C {lab_pin.sym} 820 200 0 0 {name=l62 lab=vdd}
T {force inverter} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l63 lab=sen}
C {lab_pin.sym} 1020 230 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l65 lab=outd}
C {lab_pin.sym} 1020 200 0 0 {name=l66 lab=vss}
T {NOR, minimum n} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l67 lab=sen}
C {lab_pin.sym} 1220 230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l69 lab=force}
C {lab_pin.sym} 1220 200 0 0 {name=l70 lab=vss}
T {NOR, minimum n} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1420 230 0 0 {name=l72 lab=sen}
C {lab_pin.sym} 1380 200 0 0 {name=l73 lab=outd}
C {lab_pin.sym} 1420 200 0 0 {name=l74 lab=vdd}
T {series p, wider for the stack} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l76 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l77 lab=force}
C {lab_pin.sym} 20 400 0 0 {name=l78 lab=vdd}
T {series p} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l79 lab=outdb}
C {lab_pin.sym} 220 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l81 lab=outd}
C {lab_pin.sym} 220 400 0 0 {name=l82 lab=vss}
T {inverter matched to the NOR} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l84 lab=outdb}
C {lab_pin.sym} 380 400 0 0 {name=l85 lab=outd}
C {lab_pin.sym} 420 400 0 0 {name=l86 lab=vdd}
T {inverter matched to the NOR} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M20 l=0.26u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l87 lab=vpb}
C {lab_pin.sym} 620 430 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 620 400 0 0 {name=l90 lab=vss}
T {mirror input, same as a stage's n starving device} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M21 l=0.26u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l92 lab=vpb}
C {lab_pin.sym} 780 400 0 0 {name=l93 lab=vpb}
C {lab_pin.sym} 820 400 0 0 {name=l94 lab=vdd}
T {diode, p starving devices run at 1.2x its current} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M22 l=0.26u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l96 lab=t1}
C {lab_pin.sym} 980 400 0 0 {name=l97 lab=vpb}
C {lab_pin.sym} 1020 400 0 0 {name=l98 lab=vdd}
T {p starving, 1.2x the diode to match the n-side edge} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M23 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l99 lab=t1}
C {lab_pin.sym} 1220 430 0 0 {name=l100 lab=h1}
C {lab_pin.sym} 1180 400 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1220 400 0 0 {name=l102 lab=vdd}
T {switch, 2x min L} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M24 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l103 lab=h1}
C {lab_pin.sym} 1420 430 0 0 {name=l104 lab=u1}
C {lab_pin.sym} 1380 400 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1420 400 0 0 {name=l106 lab=vss}
T {switch, 2x min L} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M25 l=0.26u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l107 lab=u1}
C {lab_pin.sym} 20 630 0 0 {name=l108 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 20 600 0 0 {name=l110 lab=vss}
T {n starving on vctrl, 2x min L} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l111 lab=h1}
C {lab_pin.sym} 220 630 0 0 {name=l112 lab=c10}
C {lab_pin.sym} 180 600 0 0 {name=l113 lab=b0}
C {lab_pin.sym} 220 600 0 0 {name=l114 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1 model=cap_cmim w=1.414e-6 l=1.414e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l115 lab=c10}
C {lab_pin.sym} 400 630 0 0 {name=l116 lab=vss}
T {1 units of 3 fF, band load} 430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l117 lab=c10}
C {lab_pin.sym} 620 630 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l119 lab=b0}
C {lab_pin.sym} 620 600 0 0 {name=l120 lab=vdd}
T {parks an unused cap near vss so it never floats} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l121 lab=h1}
C {lab_pin.sym} 820 630 0 0 {name=l122 lab=c11}
C {lab_pin.sym} 780 600 0 0 {name=l123 lab=b1}
C {lab_pin.sym} 820 600 0 0 {name=l124 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l125 lab=c11}
C {lab_pin.sym} 1000 630 0 0 {name=l126 lab=vss}
T {2 units of 3 fF, band load} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l127 lab=c11}
C {lab_pin.sym} 1220 630 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l129 lab=b1}
C {lab_pin.sym} 1220 600 0 0 {name=l130 lab=vdd}
T {parks an unused cap near vss so it never floats} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l131 lab=h1}
C {lab_pin.sym} 1420 630 0 0 {name=l132 lab=c12}
C {lab_pin.sym} 1380 600 0 0 {name=l133 lab=b2}
C {lab_pin.sym} 1420 600 0 0 {name=l134 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3 model=cap_cmim w=2.828e-6 l=2.828e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l135 lab=c12}
C {lab_pin.sym} 0 830 0 0 {name=l136 lab=vss}
T {4 units of 3 fF, band load} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l137 lab=c12}
C {lab_pin.sym} 220 830 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l139 lab=b2}
C {lab_pin.sym} 220 800 0 0 {name=l140 lab=vdd}
T {parks an unused cap near vss so it never floats} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M32 l=0.26u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l142 lab=t2}
C {lab_pin.sym} 380 800 0 0 {name=l143 lab=vpb}
C {lab_pin.sym} 420 800 0 0 {name=l144 lab=vdd}
T {p starving, 1.2x the diode to match the n-side edge} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M33 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l145 lab=t2}
C {lab_pin.sym} 620 830 0 0 {name=l146 lab=h2}
C {lab_pin.sym} 580 800 0 0 {name=l147 lab=h1}
C {lab_pin.sym} 620 800 0 0 {name=l148 lab=vdd}
T {switch, 2x min L} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M34 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l149 lab=h2}
C {lab_pin.sym} 820 830 0 0 {name=l150 lab=u2}
C {lab_pin.sym} 780 800 0 0 {name=l151 lab=h1}
C {lab_pin.sym} 820 800 0 0 {name=l152 lab=vss}
T {switch, 2x min L} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M35 l=0.26u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l153 lab=u2}
C {lab_pin.sym} 1020 830 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 1020 800 0 0 {name=l156 lab=vss}
T {n starving on vctrl, 2x min L} 1040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l157 lab=h2}
C {lab_pin.sym} 1220 830 0 0 {name=l158 lab=c20}
C {lab_pin.sym} 1180 800 0 0 {name=l159 lab=b0}
C {lab_pin.sym} 1220 800 0 0 {name=l160 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=C4 model=cap_cmim w=1.414e-6 l=1.414e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l161 lab=c20}
C {lab_pin.sym} 1400 830 0 0 {name=l162 lab=vss}
T {1 units of 3 fF, band load} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l163 lab=c20}
C {lab_pin.sym} 20 1030 0 0 {name=l164 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l165 lab=b0}
C {lab_pin.sym} 20 1000 0 0 {name=l166 lab=vdd}
T {parks an unused cap near vss so it never floats} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l167 lab=h2}
C {lab_pin.sym} 220 1030 0 0 {name=l168 lab=c21}
C {lab_pin.sym} 180 1000 0 0 {name=l169 lab=b1}
C {lab_pin.sym} 220 1000 0 0 {name=l170 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l171 lab=c21}
C {lab_pin.sym} 400 1030 0 0 {name=l172 lab=vss}
T {2 units of 3 fF, band load} 430 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l173 lab=c21}
C {lab_pin.sym} 620 1030 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=b1}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=vdd}
T {parks an unused cap near vss so it never floats} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l177 lab=h2}
C {lab_pin.sym} 820 1030 0 0 {name=l178 lab=c22}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=b2}
C {lab_pin.sym} 820 1000 0 0 {name=l180 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C6 model=cap_cmim w=2.828e-6 l=2.828e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l181 lab=c22}
C {lab_pin.sym} 1000 1030 0 0 {name=l182 lab=vss}
T {4 units of 3 fF, band load} 1030 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l183 lab=c22}
C {lab_pin.sym} 1220 1030 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l185 lab=b2}
C {lab_pin.sym} 1220 1000 0 0 {name=l186 lab=vdd}
T {parks an unused cap near vss so it never floats} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M42 l=0.26u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1420 1030 0 0 {name=l188 lab=t3}
C {lab_pin.sym} 1380 1000 0 0 {name=l189 lab=vpb}
C {lab_pin.sym} 1420 1000 0 0 {name=l190 lab=vdd}
T {p starving, 1.2x the diode to match the n-side edge} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M43 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l191 lab=t3}
C {lab_pin.sym} 20 1230 0 0 {name=l192 lab=h3}
C {lab_pin.sym} -20 1200 0 0 {name=l193 lab=h2}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=vdd}
T {switch, 2x min L} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M44 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l195 lab=h3}
C {lab_pin.sym} 220 1230 0 0 {name=l196 lab=u3}
C {lab_pin.sym} 180 1200 0 0 {name=l197 lab=h2}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=vss}
T {switch, 2x min L} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M45 l=0.26u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l199 lab=u3}
C {lab_pin.sym} 420 1230 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 420 1200 0 0 {name=l202 lab=vss}
T {n starving on vctrl, 2x min L} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l203 lab=h3}
C {lab_pin.sym} 620 1230 0 0 {name=l204 lab=c30}
C {lab_pin.sym} 580 1200 0 0 {name=l205 lab=b0}
C {lab_pin.sym} 620 1200 0 0 {name=l206 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C7 model=cap_cmim w=1.414e-6 l=1.414e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l207 lab=c30}
C {lab_pin.sym} 800 1230 0 0 {name=l208 lab=vss}
T {1 units of 3 fF, band load} 830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l209 lab=c30}
C {lab_pin.sym} 1020 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l211 lab=b0}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=vdd}
T {parks an unused cap near vss so it never floats} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l213 lab=h3}
C {lab_pin.sym} 1220 1230 0 0 {name=l214 lab=c31}
C {lab_pin.sym} 1180 1200 0 0 {name=l215 lab=b1}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l217 lab=c31}
C {lab_pin.sym} 1400 1230 0 0 {name=l218 lab=vss}
T {2 units of 3 fF, band load} 1430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l219 lab=c31}
C {lab_pin.sym} 20 1430 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l221 lab=b1}
C {lab_pin.sym} 20 1400 0 0 {name=l222 lab=vdd}
T {parks an unused cap near vss so it never floats} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l223 lab=h3}
C {lab_pin.sym} 220 1430 0 0 {name=l224 lab=c32}
C {lab_pin.sym} 180 1400 0 0 {name=l225 lab=b2}
C {lab_pin.sym} 220 1400 0 0 {name=l226 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C9 model=cap_cmim w=2.828e-6 l=2.828e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l227 lab=c32}
C {lab_pin.sym} 400 1430 0 0 {name=l228 lab=vss}
T {4 units of 3 fF, band load} 430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l229 lab=c32}
C {lab_pin.sym} 620 1430 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l231 lab=b2}
C {lab_pin.sym} 620 1400 0 0 {name=l232 lab=vdd}
T {parks an unused cap near vss so it never floats} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=M52 l=0.26u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 820 1430 0 0 {name=l234 lab=t4}
C {lab_pin.sym} 780 1400 0 0 {name=l235 lab=vpb}
C {lab_pin.sym} 820 1400 0 0 {name=l236 lab=vdd}
T {p starving, 1.2x the diode to match the n-side edge} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M53 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l237 lab=t4}
C {lab_pin.sym} 1020 1430 0 0 {name=l238 lab=outd}
C {lab_pin.sym} 980 1400 0 0 {name=l239 lab=h3}
C {lab_pin.sym} 1020 1400 0 0 {name=l240 lab=vdd}
T {switch, 2x min L} 1040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M54 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=outd}
C {lab_pin.sym} 1220 1430 0 0 {name=l242 lab=u4}
C {lab_pin.sym} 1180 1400 0 0 {name=l243 lab=h3}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vss}
T {switch, 2x min L} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M55 l=0.26u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l245 lab=u4}
C {lab_pin.sym} 1420 1430 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l247 lab=vctrl}
C {lab_pin.sym} 1420 1400 0 0 {name=l248 lab=vss}
T {n starving on vctrl, 2x min L} 1440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l249 lab=outd}
C {lab_pin.sym} 20 1630 0 0 {name=l250 lab=c40}
C {lab_pin.sym} -20 1600 0 0 {name=l251 lab=b0}
C {lab_pin.sym} 20 1600 0 0 {name=l252 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=C10 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l253 lab=c40}
C {lab_pin.sym} 200 1630 0 0 {name=l254 lab=vss}
T {half of 1 units of 3 fF, band load} 230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l255 lab=c40}
C {lab_pin.sym} 420 1630 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l257 lab=b0}
C {lab_pin.sym} 420 1600 0 0 {name=l258 lab=vdd}
T {parks an unused cap near vss so it never floats} 440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l259 lab=outd}
C {lab_pin.sym} 620 1630 0 0 {name=l260 lab=c41}
C {lab_pin.sym} 580 1600 0 0 {name=l261 lab=b1}
C {lab_pin.sym} 620 1600 0 0 {name=l262 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C11 model=cap_cmim w=1.414e-6 l=1.414e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l263 lab=c41}
C {lab_pin.sym} 800 1630 0 0 {name=l264 lab=vss}
T {half of 2 units of 3 fF, band load} 830 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l265 lab=c41}
C {lab_pin.sym} 1020 1630 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l267 lab=b1}
C {lab_pin.sym} 1020 1600 0 0 {name=l268 lab=vdd}
T {parks an unused cap near vss so it never floats} 1040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l269 lab=outd}
C {lab_pin.sym} 1220 1630 0 0 {name=l270 lab=c42}
C {lab_pin.sym} 1180 1600 0 0 {name=l271 lab=b2}
C {lab_pin.sym} 1220 1600 0 0 {name=l272 lab=vss}
T {band switch on the stage side, so an open switch leaves only its junction} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=C12 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l273 lab=c42}
C {lab_pin.sym} 1400 1630 0 0 {name=l274 lab=vss}
T {half of 4 units of 3 fF, band load} 1430 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l275 lab=c42}
C {lab_pin.sym} 20 1830 0 0 {name=l276 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l277 lab=b2}
C {lab_pin.sym} 20 1800 0 0 {name=l278 lab=vdd}
T {parks an unused cap near vss so it never floats} 40 1840 0 0 0.2 0.2 {}
