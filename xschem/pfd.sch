v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clr}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {ref half: precharge stage and evaluate stage} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mr1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=ra1}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=vdd}
T {precharge, sized with the series device} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mr2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=ra1}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=rst}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=ra}
C {lab_pin.sym} 20 150 0 0 {name=l17 lab=vdd}
T {stacked with the precharge pmos} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mr3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=ra}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l21 lab=vss}
T {reset pull-down, one of the three reset gates} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mr4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=ra}
C {lab_pin.sym} 420 30 0 0 {name=l24 lab=upn}
C {lab_pin.sym} 420 0 0 0 {name=l25 lab=vdd}
T {restores the output node on reset, sets the reset pulse} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=Mr5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l26 lab=upn}
C {lab_pin.sym} 380 150 0 0 {name=l27 lab=ref}
C {lab_pin.sym} 420 180 0 0 {name=l28 lab=upn1}
C {lab_pin.sym} 420 150 0 0 {name=l29 lab=vss}
T {evaluate on the input edge} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mr6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=upn1}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=ra}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l33 lab=vss}
T {series evaluate, same size} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mr7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=upn}
C {lab_pin.sym} 20 530 0 0 {name=l36 lab=up}
C {lab_pin.sym} 20 500 0 0 {name=l37 lab=vdd}
T {light load on the dynamic node} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=Mr8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l38 lab=up}
C {lab_pin.sym} -20 650 0 0 {name=l39 lab=upn}
C {lab_pin.sym} 20 680 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l41 lab=vss}
T {half the pmos for a centred threshold} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Mr9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l43 lab=up}
C {lab_pin.sym} 420 530 0 0 {name=l44 lab=upb}
C {lab_pin.sym} 420 500 0 0 {name=l45 lab=vdd}
T {drives the pump's 2 um switch} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=Mr10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l46 lab=upb}
C {lab_pin.sym} 380 650 0 0 {name=l47 lab=up}
C {lab_pin.sym} 420 680 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l49 lab=vss}
T {half the pmos for a centred threshold} 440 640 0 0 0.2 0.2 {}
T {fb half: precharge stage and evaluate stage} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mf1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=fb}
C {lab_pin.sym} 920 30 0 0 {name=l52 lab=fa1}
C {lab_pin.sym} 920 0 0 0 {name=l53 lab=vdd}
T {precharge, sized with the series device} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=Mf2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l54 lab=fa1}
C {lab_pin.sym} 880 150 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 920 180 0 0 {name=l56 lab=fa}
C {lab_pin.sym} 920 150 0 0 {name=l57 lab=vdd}
T {stacked with the precharge pmos} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mf3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l58 lab=fa}
C {lab_pin.sym} 880 300 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 920 330 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l61 lab=vss}
T {reset pull-down, one of the three reset gates} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mf4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l63 lab=fa}
C {lab_pin.sym} 1320 30 0 0 {name=l64 lab=dnn}
C {lab_pin.sym} 1320 0 0 0 {name=l65 lab=vdd}
T {restores the output node on reset, sets the reset pulse} 1340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=Mf5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l66 lab=dnn}
C {lab_pin.sym} 1280 150 0 0 {name=l67 lab=fb}
C {lab_pin.sym} 1320 180 0 0 {name=l68 lab=dnn1}
C {lab_pin.sym} 1320 150 0 0 {name=l69 lab=vss}
T {evaluate on the input edge} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=Mf6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l70 lab=dnn1}
C {lab_pin.sym} 1280 300 0 0 {name=l71 lab=fa}
C {lab_pin.sym} 1320 330 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l73 lab=vss}
T {series evaluate, same size} 1340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mf7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l75 lab=dnn}
C {lab_pin.sym} 920 530 0 0 {name=l76 lab=dn}
C {lab_pin.sym} 920 500 0 0 {name=l77 lab=vdd}
T {light load on the dynamic node} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=Mf8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 880 650 0 0 {name=l79 lab=dnn}
C {lab_pin.sym} 920 680 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 920 650 0 0 {name=l81 lab=vss}
T {half the pmos for a centred threshold} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=Mf9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 1320 530 0 0 {name=l84 lab=dnb}
C {lab_pin.sym} 1320 500 0 0 {name=l85 lab=vdd}
T {drives the pump's 2 um switch} 1340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=Mf10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 620 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 1280 650 0 0 {name=l87 lab=dn}
C {lab_pin.sym} 1320 680 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l89 lab=vss}
T {half the pmos for a centred threshold} 1340 640 0 0 0.2 0.2 {}
T {reset: rst = not((upn or dnn) and not clr)} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mq1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l91 lab=upn}
C {lab_pin.sym} 20 930 0 0 {name=l92 lab=rq1}
C {lab_pin.sym} 20 900 0 0 {name=l93 lab=vdd}
T {series pull-up of the reset gate} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mq2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l94 lab=rq1}
C {lab_pin.sym} -20 1050 0 0 {name=l95 lab=dnn}
C {lab_pin.sym} 20 1080 0 0 {name=l96 lab=rst}
C {lab_pin.sym} 20 1050 0 0 {name=l97 lab=vdd}
T {series pull-up of the reset gate} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mq3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l99 lab=clrb}
C {lab_pin.sym} 420 930 0 0 {name=l100 lab=rst}
C {lab_pin.sym} 420 900 0 0 {name=l101 lab=vdd}
T {clear only, speed unimportant} 440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=Mq4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 380 1050 0 0 {name=l103 lab=upn}
C {lab_pin.sym} 420 1080 0 0 {name=l104 lab=rq2}
C {lab_pin.sym} 420 1050 0 0 {name=l105 lab=vss}
T {parallel pull-down} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=Mq5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 780 1050 0 0 {name=l107 lab=dnn}
C {lab_pin.sym} 820 1080 0 0 {name=l108 lab=rq2}
C {lab_pin.sym} 820 1050 0 0 {name=l109 lab=vss}
T {parallel pull-down} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mq6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l110 lab=rq2}
C {lab_pin.sym} 780 1200 0 0 {name=l111 lab=clrb}
C {lab_pin.sym} 820 1230 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l113 lab=vss}
T {on except during clear} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mq7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l115 lab=clr}
C {lab_pin.sym} 1220 930 0 0 {name=l116 lab=clrb}
C {lab_pin.sym} 1220 900 0 0 {name=l117 lab=vdd}
T {static control input} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=Mq8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l118 lab=clrb}
C {lab_pin.sym} 1180 1050 0 0 {name=l119 lab=clr}
C {lab_pin.sym} 1220 1080 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1220 1050 0 0 {name=l121 lab=vss}
T {static control input} 1240 1040 0 0 0.2 0.2 {}
