v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -580 220 -550 {}
N 220 -300 220 -270 {}
N 220 -580 220 -600 {}
N 220 -270 220 -250 {}
N 220 -520 220 -480 {}
N 220 -420 220 -380 {}
N 220 -380 220 -330 {}
N 220 -380 440 -380 {}
N 440 -500 440 -380 {}
N 440 -380 440 -250 {}
N 440 -500 540 -500 {}
N 440 -250 540 -250 {}
N 580 -530 580 -500 {}
N 580 -250 580 -220 {}
N 580 -530 580 -550 {}
N 580 -220 580 -200 {}
N 580 -470 580 -420 {}
N 580 -420 580 -380 {}
N 580 -320 580 -280 {}
N 580 -420 880 -420 {}
N 880 -480 880 -420 {}
N 880 -420 880 -360 {}
N 920 -510 920 -480 {}
N 920 -360 920 -330 {}
N 920 -510 920 -530 {}
N 920 -330 920 -310 {}
N 920 -450 920 -420 {}
N 920 -420 920 -390 {}
N 1140 -480 1140 -420 {}
N 1140 -420 1140 -360 {}
N 1180 -510 1180 -480 {}
N 1180 -360 1180 -330 {}
N 1180 -510 1180 -530 {}
N 1180 -330 1180 -310 {}
N 1180 -450 1180 -420 {}
N 1180 -420 1180 -390 {}
N 920 -420 1060 -420 {}
N 1060 -420 1140 -420 {}
N 1060 -420 1060 -600 {}
N 1060 -600 1400 -600 {}
N 1180 -420 1400 -420 {}
N 220 120 220 150 {}
N 220 400 220 430 {}
N 220 120 220 100 {}
N 220 430 220 450 {}
N 220 180 220 220 {}
N 220 280 220 320 {}
N 220 320 220 370 {}
N 220 320 440 320 {}
N 440 200 440 320 {}
N 440 320 440 450 {}
N 440 200 540 200 {}
N 440 450 540 450 {}
N 580 170 580 200 {}
N 580 450 580 480 {}
N 580 170 580 150 {}
N 580 480 580 500 {}
N 580 230 580 280 {}
N 580 280 580 320 {}
N 580 380 580 420 {}
N 580 280 880 280 {}
N 880 220 880 280 {}
N 880 280 880 340 {}
N 920 190 920 220 {}
N 920 340 920 370 {}
N 920 190 920 170 {}
N 920 370 920 390 {}
N 920 250 920 280 {}
N 920 280 920 310 {}
N 1140 220 1140 280 {}
N 1140 280 1140 340 {}
N 1180 190 1180 220 {}
N 1180 340 1180 370 {}
N 1180 190 1180 170 {}
N 1180 370 1180 390 {}
N 1180 250 1180 280 {}
N 1180 280 1180 310 {}
N 920 280 1060 280 {}
N 1060 280 1140 280 {}
N 1060 280 1060 100 {}
N 1060 100 1400 100 {}
N 1180 280 1400 280 {}
N 1820 -180 1820 -150 {}
N 1970 -180 1970 -150 {}
N 1970 -120 1970 -80 {}
N 1970 -180 1970 -200 {}
N 1970 -20 1970 20 {}
N 2120 -80 2120 -50 {}
N 1820 200 1820 230 {}
N 1820 -180 1820 -200 {}
N 2120 -80 2120 -100 {}
N 1820 230 1820 250 {}
N 1820 -120 1820 -80 {}
N 1820 -20 1820 20 {}
N 1820 20 1820 70 {}
N 2120 -20 2120 20 {}
N 2120 20 2120 70 {}
N 1820 20 2120 20 {}
N 1820 130 1820 170 {}
N 2120 130 2120 150 {}
N 2120 150 1820 150 {}
N 2120 20 2240 20 {}
N 2240 20 2300 20 {}
N 2240 20 2240 120 {}
N 2280 90 2280 120 {}
N 2280 120 2280 150 {}
N 2280 150 2280 170 {}
N 1780 440 1780 500 {}
N 1780 500 1780 560 {}
N 1820 410 1820 440 {}
N 1820 560 1820 590 {}
N 1820 410 1820 390 {}
N 1820 590 1820 610 {}
N 1820 470 1820 500 {}
N 1820 500 1820 530 {}
N 1820 500 1920 500 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 100 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 500 0 0 {name=p3 lab=clr}
C {opin.sym} 1400 -600 0 0 {name=p4 lab=up}
C {opin.sym} 1400 -420 0 0 {name=p5 lab=upb}
C {opin.sym} 1400 100 0 0 {name=p6 lab=dn}
C {opin.sym} 1400 280 0 0 {name=p7 lab=dnb}
C {iopin.sym} -300 700 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 740 0 0 {name=p9 lab=vss}
T {ref half} -40 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=Mr1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, sized with
the series device} 290 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=Mr2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l1 lab=vdd}
T {stacked with the
precharge pmos} 290 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mr3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset pull-down} 290 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -600 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -250 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 -550 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 180 -450 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=rst}
C {lab_wire.sym} 330 -380 0 0 {name=l7 lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=Mr4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores n on reset} 650 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -350 0 0 {name=Mr5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -350 0 1 {name=l8 lab=vss}
T {evaluate on the edge} 650 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -250 0 0 {name=Mr6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series evaluate} 650 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -350 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 580 -550 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 700 -420 0 0 {name=l12 lab=upn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=Mr7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -360 0 0 {name=Mr8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 -310 0 1 {name=l14 lab=vss}
T {light load on n,
half the pmos for a
centred threshold} 980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -480 0 0 {name=Mr9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -360 0 0 {name=Mr10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 -310 0 1 {name=l16 lab=vss}
T {drives the pump's
2 um switch} 1240 -370 0 0 0.2 0.2 {}
T {fb half, sized as the ref half} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=Mf1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=Mf2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mf3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 220 450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l20 lab=fb}
C {lab_pin.sym} 180 250 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=rst}
C {lab_wire.sym} 330 320 0 0 {name=l23 lab=fa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=Mf4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 350 0 0 {name=Mf5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 450 0 0 {name=Mf6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 580 150 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 580 500 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 700 280 0 0 {name=l28 lab=dnn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=Mf7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=Mf8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 390 0 1 {name=l30 lab=vss}
T {light load on n,
half the pmos for a
centred threshold} 980 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 220 0 0 {name=Mf9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 340 0 0 {name=Mf10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 390 0 1 {name=l32 lab=vss}
T {drives the pump's
2 um switch} 1240 330 0 0 0.2 0.2 {}
T {reset: rst = not((upn or dnn) and clrb)} 1740 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=Mq1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -50 0 0 {name=Mq2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -50 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -150 0 0 {name=Mq10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two series pull-ups with swapped inputs load upn and dnn alike;
strong, so rst charges its load fully before the pull-down} 1740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -50 0 0 {name=Mq11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -50 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1970 -200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1930 -150 0 0 {name=l36 lab=dnn}
C {lab_pin.sym} 1930 -50 0 0 {name=l37 lab=upn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -50 0 0 {name=Mq3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clear only} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=Mq4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l38 lab=vss}
T {parallel pull-down,
sets the pulse width} 1890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=Mq5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 100 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mq6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on except in clear} 1890 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -200 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2120 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 250 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 120 0 0 {name=Mq9 l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 1 {name=l43 lab=vdd}
T {gate load on rst: a pmos gate
needs less charge at low vdd and
high |vtp|, which narrows the
fast-to-slow spread of the pulse} 2340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 20 0 1 {name=l44 lab=rst}
C {lab_pin.sym} 1780 -150 0 0 {name=l45 lab=upn}
C {lab_pin.sym} 1780 -50 0 0 {name=l46 lab=dnn}
C {lab_pin.sym} 2080 -50 0 0 {name=l47 lab=clrb}
C {lab_pin.sym} 1780 100 0 0 {name=l48 lab=upn}
C {lab_pin.sym} 2080 100 0 0 {name=l49 lab=dnn}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=clrb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=Mq7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static control input} 1890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=Mq8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l51 lab=clr}
C {lab_pin.sym} 1820 390 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1820 610 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l54 lab=clrb}
