v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=q1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {feedback input, toggles} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {in series with M1, so twice the NMOS width} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 20 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=q1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {minimum width, still 900 MHz at slow} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
T {precharge} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=y1}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
T {evaluate} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=y1}
C {lab_pin.sym} 420 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {clocked foot} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=m1}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vdd}
T {drives the next stage and feedback} 840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=z1}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
T {clocked output stack} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=z1}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {clocked output stack} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l38 lab=a2}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 lab=q2}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=vdd}
T {feedback input, toggles} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 1220 30 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=q1}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdd}
T {in series with M1, so twice the NMOS width} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1220 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l47 lab=q2}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
T {minimum width, still 900 MHz at slow} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 -170 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 1580 -200 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 1620 -200 0 0 {name=l52 lab=vdd}
T {precharge} 1640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 1620 30 0 0 {name=l54 lab=y2}
C {lab_pin.sym} 1580 0 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=vss}
T {evaluate} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l57 lab=y2}
C {lab_pin.sym} 1620 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 1620 200 0 0 {name=l60 lab=vss}
T {clocked foot} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2020 -170 0 0 {name=l62 lab=q2}
C {lab_pin.sym} 1980 -200 0 0 {name=l63 lab=m2}
C {lab_pin.sym} 2020 -200 0 0 {name=l64 lab=vdd}
T {drives the next stage and feedback} 2040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l65 lab=q2}
C {lab_pin.sym} 2020 30 0 0 {name=l66 lab=z2}
C {lab_pin.sym} 1980 0 0 0 {name=l67 lab=q1}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=vss}
T {clocked output stack} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l69 lab=z2}
C {lab_pin.sym} 2020 230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l71 lab=m2}
C {lab_pin.sym} 2020 200 0 0 {name=l72 lab=vss}
T {clocked output stack} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 -170 0 0 {name=l74 lab=a3}
C {lab_pin.sym} 2380 -200 0 0 {name=l75 lab=q3}
C {lab_pin.sym} 2420 -200 0 0 {name=l76 lab=vdd}
T {feedback input, toggles} 2440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l77 lab=a3}
C {lab_pin.sym} 2420 30 0 0 {name=l78 lab=n3}
C {lab_pin.sym} 2380 0 0 0 {name=l79 lab=q2}
C {lab_pin.sym} 2420 0 0 0 {name=l80 lab=vdd}
T {in series with M1, so twice the NMOS width} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 2420 230 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l83 lab=q3}
C {lab_pin.sym} 2420 200 0 0 {name=l84 lab=vss}
T {minimum width, still 900 MHz at slow} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2820 -170 0 0 {name=l86 lab=m3}
C {lab_pin.sym} 2780 -200 0 0 {name=l87 lab=q2}
C {lab_pin.sym} 2820 -200 0 0 {name=l88 lab=vdd}
T {precharge} 2840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l89 lab=m3}
C {lab_pin.sym} 2820 30 0 0 {name=l90 lab=y3}
C {lab_pin.sym} 2780 0 0 0 {name=l91 lab=n3}
C {lab_pin.sym} 2820 0 0 0 {name=l92 lab=vss}
T {evaluate} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l93 lab=y3}
C {lab_pin.sym} 2820 230 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l95 lab=q2}
C {lab_pin.sym} 2820 200 0 0 {name=l96 lab=vss}
T {clocked foot} 2840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3220 -170 0 0 {name=l98 lab=q3}
C {lab_pin.sym} 3180 -200 0 0 {name=l99 lab=m3}
C {lab_pin.sym} 3220 -200 0 0 {name=l100 lab=vdd}
T {drives the next stage and feedback} 3240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l101 lab=q3}
C {lab_pin.sym} 3220 30 0 0 {name=l102 lab=z3}
C {lab_pin.sym} 3180 0 0 0 {name=l103 lab=q2}
C {lab_pin.sym} 3220 0 0 0 {name=l104 lab=vss}
T {clocked output stack} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l105 lab=z3}
C {lab_pin.sym} 3220 230 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3180 200 0 0 {name=l107 lab=m3}
C {lab_pin.sym} 3220 200 0 0 {name=l108 lab=vss}
T {clocked output stack} 3240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 3620 -170 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 3580 -200 0 0 {name=l111 lab=q3}
C {lab_pin.sym} 3620 -200 0 0 {name=l112 lab=vdd}
T {small, isolates the dynamic node} 3640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 3620 230 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3580 200 0 0 {name=l115 lab=q3}
C {lab_pin.sym} 3620 200 0 0 {name=l116 lab=vss}
T {small, isolates the dynamic node} 3640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 4020 -170 0 0 {name=l118 lab=out}
C {lab_pin.sym} 3980 -200 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 4020 -200 0 0 {name=l120 lab=vdd}
T {drives the clock gate and logic, about 10 fF} 4040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l121 lab=out}
C {lab_pin.sym} 4020 230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 3980 200 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 4020 200 0 0 {name=l124 lab=vss}
T {drives the clock gate and logic, about 10 fF} 4040 180 0 0 0.2 0.2 {}
