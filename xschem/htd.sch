v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=set}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=rst}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=force}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=b0}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=b1}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=b2}
C {opin.sym} -300 -190 0 0 {name=p8 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
T {Set and reset stacks on xb, each armed by k once out has held its level for the hold-off} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=Mrp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -190 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {weak p, only the fall is timed} -20 -238 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mrn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -10 0 0 {name=l14 sig_type=std_logic lab=vss}
T {n-heavy: trips early on the slow tap} -20 8 0 0 0.18 0.18 {}
N -20 -160 -20 -100 {}
N -20 -100 -20 -40 {}
N 20 -130 20 -100 {}
N 20 -100 20 -70 {}
N -20 -100 -60 -100 {}
C {lab_pin.sym} -60 -100 0 1 {name=l15 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=Mp1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -220 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -250 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -220 0 0 {name=l18 sig_type=std_logic lab=k}
T {arm, wide so the stack stays fast} 280 -298 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mp2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {reset, next to xb and small, as it loads the squaring inverter} 280 -178 0 0 0.18 0.18 {}
N 320 -190 320 -130 {}
N 20 -100 160 -100 {}
N 160 -100 280 -100 {}
C {lab_pin.sym} 160 -100 0 0 {name=l20 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Mn1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l22 sig_type=std_logic lab=set}
T {set pulse, next to xb} 280 88 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=Mn2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 160 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l25 sig_type=std_logic lab=k}
T {arm} 280 208 0 0 0.18 0.18 {}
N 320 70 320 130 {}
N 320 -70 320 -30 {}
N 320 -30 320 10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=Mf l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=forceb}
T {force holds xb high} 420 -178 0 0 0.18 0.18 {}
N 460 -70 460 -30 {}
N 460 -30 320 -30 {}
C {lab_pin.sym} 320 -30 0 0 {name=l29 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=Mfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=vss}
N -20 140 -20 200 {}
N -20 200 -20 260 {}
N 20 170 20 200 {}
N 20 200 20 230 {}
N -20 200 -60 200 {}
C {lab_pin.sym} -60 200 0 1 {name=l34 sig_type=std_logic lab=force}
N 20 200 60 200 {}
C {lab_pin.sym} 60 200 0 0 {name=l35 sig_type=std_logic lab=forceb}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -90 0 0 {name=Mop l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -90 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -120 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {drives gmux, outgate and route} 600 -168 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 30 0 0 {name=Mon l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 60 0 0 {name=l39 sig_type=std_logic lab=vss}
T {n-heavy: the fall ends q} 600 78 0 0 0.18 0.18 {}
N 600 -90 600 -30 {}
N 600 -30 600 30 {}
N 640 -60 640 -30 {}
N 640 -30 640 0 {}
N 460 -30 600 -30 {}
C {lab_pin.sym} 640 -30 0 0 {name=l40 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 190 0 0 {name=Mkp l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 310 0 0 {name=Mkn l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 340 0 0 {name=l44 sig_type=std_logic lab=vss}
T {weak keeper, long devices} 600 358 0 0 0.18 0.18 {}
N 600 190 600 250 {}
N 600 250 600 310 {}
N 640 220 640 250 {}
N 640 250 640 280 {}
N 600 250 560 250 {}
C {lab_pin.sym} 560 250 0 1 {name=l45 sig_type=std_logic lab=out}
N 640 250 680 250 {}
C {lab_pin.sym} 680 250 0 0 {name=l46 sig_type=std_logic lab=xb}
T {Hold-off: copies of the line gate and two line stages, then two stages at double drive; 0.35 T (600 MHz, slow) to 0.41 T (300 MHz, fast) in lock} -560 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mtp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 410 0 0 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 440 0 0 {name=l49 sig_type=std_logic lab=vss}
T {line gate copy} -20 362 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mtn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 590 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 560 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 20 470 20 500 {}
N 20 500 20 530 {}
C {xschem/dstage.sym} 240 500 0 0 {name=x1}
C {lab_pin.sym} 200 560 0 0 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 227 560 0 0 {name=l54 sig_type=std_logic lab=b0}
C {lab_pin.sym} 253 560 0 1 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 560 0 1 {name=l56 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 440 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 440 0 1 {name=l58 sig_type=std_logic lab=vss}
C {xschem/dstage.sym} 480 500 0 0 {name=x2}
C {lab_pin.sym} 440 560 0 0 {name=l59 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 467 560 0 0 {name=l60 sig_type=std_logic lab=b0}
C {lab_pin.sym} 493 560 0 1 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 560 0 1 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 460 440 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 1 {name=l64 sig_type=std_logic lab=vss}
C {xschem/dstage.sym} 720 500 0 0 {name=x3}
C {lab_pin.sym} 680 560 0 0 {name=l65 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 707 560 0 0 {name=l66 sig_type=std_logic lab=b0}
C {lab_pin.sym} 733 560 0 1 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 760 560 0 1 {name=l68 sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 440 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 440 0 1 {name=l70 sig_type=std_logic lab=vss}
C {xschem/dstage.sym} 980 440 0 0 {name=x4a}
C {lab_pin.sym} 940 500 0 0 {name=l71 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 967 500 0 0 {name=l72 sig_type=std_logic lab=b0}
C {lab_pin.sym} 993 500 0 1 {name=l73 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 500 0 1 {name=l74 sig_type=std_logic lab=b2}
C {lab_pin.sym} 960 380 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 380 0 1 {name=l76 sig_type=std_logic lab=vss}
C {xschem/dstage.sym} 980 620 0 0 {name=x4b}
C {lab_pin.sym} 940 680 0 0 {name=l77 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 967 680 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 993 680 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 560 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 560 0 1 {name=l82 sig_type=std_logic lab=vss}
T {band loads off: half a stage} 940 690 0 0 0.2 0.2 {}
N 20 500 100 500 {}
N 100 500 160 500 {}
N 320 500 360 500 {}
N 360 500 400 500 {}
N 560 500 600 500 {}
N 600 500 640 500 {}
N 800 500 860 500 {}
N 860 500 860 440 {}
N 860 440 900 440 {}
N 860 500 860 620 {}
N 860 620 900 620 {}
N 1060 440 1100 440 {}
N 1100 440 1100 530 {}
N 1100 530 1100 620 {}
N 1100 620 1060 620 {}
C {sg13g2_pr/cap_cmim.sym} 100 730 0 0 {name=Cw0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 760 0 0 {name=l83 sig_type=std_logic lab=vss}
T {route of a drawn line stage} 120 725 0 0 0.2 0.2 {}
N 100 500 100 700 {}
C {sg13g2_pr/cap_cmim.sym} 360 730 0 0 {name=Cw1 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 760 0 0 {name=l84 sig_type=std_logic lab=vss}
N 360 500 360 700 {}
C {sg13g2_pr/cap_cmim.sym} 600 730 0 0 {name=Cw2 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 760 0 0 {name=l85 sig_type=std_logic lab=vss}
N 600 500 600 700 {}
C {sg13g2_pr/cap_cmim.sym} 860 730 0 0 {name=Cw3 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 760 0 0 {name=l86 sig_type=std_logic lab=vss}
N 860 620 860 700 {}
C {lab_pin.sym} 100 500 0 0 {name=l87 sig_type=std_logic lab=c0}
C {lab_pin.sym} 360 500 0 0 {name=l88 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 500 0 0 {name=l89 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 500 0 0 {name=l90 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1100 530 0 0 {name=l91 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 420 0 0 {name=Mqp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 420 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 390 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 520 0 0 {name=Mqp2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 520 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l95 sig_type=std_logic lab=force}
T {force disarms the set} 1220 442 0 0 0.18 0.18 {}
T {p-heavy pair: k rises early
on the slow c4 edge, so a set
just after the hold-off is kept} 1300 300 0 0 0.18 0.18 {}
N 1260 450 1260 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=Mqn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 660 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 690 0 0 {name=l97 sig_type=std_logic lab=vss}
T {copy of the squaring inverter} 1220 708 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 660 0 0 {name=Mqn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 660 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 690 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 660 0 0 {name=l100 sig_type=std_logic lab=force}
N 1260 550 1260 590 {}
N 1260 590 1260 630 {}
N 1260 590 1400 590 {}
N 1400 590 1400 630 {}
N 1100 530 1180 530 {}
N 1180 530 1180 420 {}
N 1180 420 1220 420 {}
N 1180 530 1180 660 {}
N 1180 660 1220 660 {}
C {lab_pin.sym} 1400 590 0 0 {name=l101 sig_type=std_logic lab=k}
C {xschem/dstage.sym} 720 620 0 0 {name=x3b}
C {lab_pin.sym} 640 620 0 0 {name=l102 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 620 0 1 {name=l103 sig_type=std_logic lab=c3}
C {lab_pin.sym} 680 680 0 0 {name=l104 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 707 680 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 733 680 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 680 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 560 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 560 0 1 {name=l109 sig_type=std_logic lab=vss}
T {band loads off: double drive} 680 690 0 0 0.2 0.2 {}
