v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=en}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=idp}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=vmid}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=vc1}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -640 -300 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -560 -300 0 0 {name=l9 lab=ck1}
T {x1 x2: one clock pair drives both steering pairs, so up and down switch together} -640 -380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -640 -100 0 0 {name=l10 lab=ck1}
C {lab_pin.sym} -560 -100 0 0 {name=l11 lab=ck2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -640 100 0 0 {name=l12 lab=en}
C {lab_pin.sym} -560 100 0 0 {name=l13 lab=enb}
T {minimum, static} -640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MP1 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l15 lab=idp}
C {lab_pin.sym} -280 -370 0 0 {name=l16 lab=pr1}
C {lab_pin.sym} -280 -400 0 0 {name=l17 lab=vdd}
T {5 units: 10 uA in, 2 uA out; 4 um length for matching} -260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MP2 l=0.13u w=0.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l18 lab=pr1}
C {lab_pin.sym} -320 -250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 -220 0 0 {name=l20 lab=pr2}
C {lab_pin.sym} -280 -250 0 0 {name=l21 lab=vdd}
T {always on, copies the steering switch} -260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=MP3 l=0.13u w=0.75u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l22 lab=pr2}
C {lab_pin.sym} -320 -100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -280 -70 0 0 {name=l24 lab=pr3}
C {lab_pin.sym} -280 -100 0 0 {name=l25 lab=vdd}
T {always on, copies the enable switch} -260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 50 0 0 {name=MP4 l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 20 0 0 {name=l26 lab=pr3}
C {lab_pin.sym} -320 50 0 0 {name=l27 lab=idp}
C {lab_pin.sym} -280 80 0 0 {name=l28 lab=idp}
C {lab_pin.sym} -280 50 0 0 {name=l29 lab=vdd}
T {top of the self-cascode, 4 times the W/L of the source; short, so the switched node settles within a few hundred ps} -260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l31 lab=idp}
C {lab_pin.sym} 20 -370 0 0 {name=l32 lab=xp}
C {lab_pin.sym} 20 -400 0 0 {name=l33 lab=vdd}
T {one unit} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l34 lab=xp}
C {lab_pin.sym} -20 -250 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 20 -220 0 0 {name=l36 lab=yp1}
C {lab_pin.sym} 20 -250 0 0 {name=l37 lab=vdd}
T {steering pair, minimum size to keep switched charge small} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l38 lab=yp1}
C {lab_pin.sym} -20 -100 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 20 -70 0 0 {name=l40 lab=zp1}
C {lab_pin.sym} 20 -100 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l42 lab=zp1}
C {lab_pin.sym} -20 50 0 0 {name=l43 lab=idp}
C {lab_pin.sym} 20 80 0 0 {name=l44 lab=vc1}
C {lab_pin.sym} 20 50 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l46 lab=xp}
C {lab_pin.sym} 280 -250 0 0 {name=l47 lab=ck1}
C {lab_pin.sym} 320 -220 0 0 {name=l48 lab=yp2}
C {lab_pin.sym} 320 -250 0 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l50 lab=yp2}
C {lab_pin.sym} 280 -100 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l52 lab=zp2}
C {lab_pin.sym} 320 -100 0 0 {name=l53 lab=vdd}
T {dump side copies the vc1 side} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MP11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l54 lab=zp2}
C {lab_pin.sym} 280 50 0 0 {name=l55 lab=idp}
C {lab_pin.sym} 320 80 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP12 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l59 lab=idp}
C {lab_pin.sym} 720 -370 0 0 {name=l60 lab=pn1}
C {lab_pin.sym} 720 -400 0 0 {name=l61 lab=vdd}
T {one unit for the NMOS reference} 740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MP13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l62 lab=pn1}
C {lab_pin.sym} 680 -250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 -220 0 0 {name=l64 lab=pn2}
C {lab_pin.sym} 720 -250 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l66 lab=pn2}
C {lab_pin.sym} 680 -100 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 720 -70 0 0 {name=l68 lab=pn3}
C {lab_pin.sym} 720 -100 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MP15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 0 {name=l70 lab=pn3}
C {lab_pin.sym} 680 50 0 0 {name=l71 lab=idp}
C {lab_pin.sym} 720 80 0 0 {name=l72 lab=nbn}
C {lab_pin.sym} 720 50 0 0 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l74 lab=nbn}
C {lab_pin.sym} 680 250 0 0 {name=l75 lab=nbn}
C {lab_pin.sym} 720 280 0 0 {name=l76 lab=nr3}
C {lab_pin.sym} 720 250 0 0 {name=l77 lab=vss}
T {NMOS diode, same self-cascode form} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l78 lab=nr3}
C {lab_pin.sym} 680 400 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 720 430 0 0 {name=l80 lab=nr2}
C {lab_pin.sym} 720 400 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=l82 lab=nr2}
C {lab_pin.sym} 680 550 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 720 580 0 0 {name=l84 lab=nr1}
C {lab_pin.sym} 720 550 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MN4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l86 lab=nr1}
C {lab_pin.sym} 680 700 0 0 {name=l87 lab=nbn}
C {lab_pin.sym} 720 730 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l89 lab=vss}
T {4 um length for matching} 740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 0 {name=l90 lab=vc1}
C {lab_pin.sym} 1080 250 0 0 {name=l91 lab=nbn}
C {lab_pin.sym} 1120 280 0 0 {name=l92 lab=zn1}
C {lab_pin.sym} 1120 250 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l94 lab=zn1}
C {lab_pin.sym} 1080 400 0 0 {name=l95 lab=en}
C {lab_pin.sym} 1120 430 0 0 {name=l96 lab=yn1}
C {lab_pin.sym} 1120 400 0 0 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l98 lab=yn1}
C {lab_pin.sym} 1080 550 0 0 {name=l99 lab=ck2}
C {lab_pin.sym} 1120 580 0 0 {name=l100 lab=xn}
C {lab_pin.sym} 1120 550 0 0 {name=l101 lab=vss}
T {steering pair, minimum length} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MN8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l102 lab=xn}
C {lab_pin.sym} 1080 700 0 0 {name=l103 lab=nbn}
C {lab_pin.sym} 1120 730 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l105 lab=vss}
T {one unit} 1140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MN9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1380 250 0 0 {name=l107 lab=nbn}
C {lab_pin.sym} 1420 280 0 0 {name=l108 lab=zn2}
C {lab_pin.sym} 1420 250 0 0 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l110 lab=zn2}
C {lab_pin.sym} 1380 400 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1420 430 0 0 {name=l112 lab=yn2}
C {lab_pin.sym} 1420 400 0 0 {name=l113 lab=vss}
T {dump side copies the vc1 side} 1440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l114 lab=yn2}
C {lab_pin.sym} 1380 550 0 0 {name=l115 lab=ck1}
C {lab_pin.sym} 1420 580 0 0 {name=l116 lab=xn}
C {lab_pin.sym} 1420 550 0 0 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MN12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l118 lab=vc1}
C {lab_pin.sym} 1780 250 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 1820 280 0 0 {name=l120 lab=vmid}
C {lab_pin.sym} 1820 250 0 0 {name=l121 lab=vss}
T {hold switch, settles 1 pF within 20 ns at ss} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=MP16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 20 0 0 {name=l122 lab=vmid}
C {lab_pin.sym} 1780 50 0 0 {name=l123 lab=en}
C {lab_pin.sym} 1820 80 0 0 {name=l124 lab=vc1}
C {lab_pin.sym} 1820 50 0 0 {name=l125 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l126 lab=vc1}
C {lab_pin.sym} 2100 230 0 0 {name=l127 lab=vss}
T {1 pF: with 2 uA a 10% duty error moves vc1 about 0.7 mV a cycle} 2140 190 0 0 0.2 0.2 {}
