v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=line}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=fb}
C {ipin.sym} -300 -430 0 0 {name=p11 lab=t4}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=preset}
C {opin.sym} -300 -280 0 0 {name=p5 lab=ref_g}
C {opin.sym} -300 -250 0 0 {name=p6 lab=line_g}
C {opin.sym} -300 -220 0 0 {name=p7 lab=fb_g}
C {opin.sym} -300 -190 0 0 {name=p8 lab=early}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
T {Line gate opens on the first falling line edge after preset, the reference gate one edge later} -100 -400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -250 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -250 0 0 {name=l11 sig_type=std_logic lab=preset}
C {lab_pin.sym} 40 -250 0 1 {name=l12 sig_type=std_logic lab=clear_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -120 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -120 0 0 {name=l13 sig_type=std_logic lab=line}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -80 0 0 {name=l15 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 290 -120 0 1 {name=l16 sig_type=std_logic lab=q1}
C {lab_pin.sym} 290 -100 0 1 {name=l17 sig_type=std_logic lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 40 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 20 0 0 {name=l18 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 110 40 0 0 {name=l19 sig_type=std_logic lab=q1}
C {lab_pin.sym} 110 60 0 0 {name=l20 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 290 20 0 1 {name=l21 sig_type=std_logic lab=q2}
N 40 -120 80 -120 {}
N 80 -120 110 -120 {}
C {lab_pin.sym} 80 -120 0 0 {name=l22 sig_type=std_logic lab=line_n}
T {q1 leads q2 by one line edge, so the line runs once before the detector sees the reference} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -160 0 0 {name=Mt2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -160 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -190 0 0 {name=l24 sig_type=std_logic lab=line}
C {lab_pin.sym} 520 -160 0 0 {name=l25 sig_type=std_logic lab=bp}
T {p twice n for equal rise and fall} 520 -238 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -40 0 0 {name=Mt1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -10 0 0 {name=l27 sig_type=std_logic lab=line}
C {lab_pin.sym} 520 -40 0 0 {name=l28 sig_type=std_logic lab=bn}
T {pass gate, g under 40 ps at slow} 500 8 0 0 0.18 0.18 {}
T {bn/bp shut it from line_g's rise until the line is low again} 600 -210 0 0 0.18 0.18 {}
N 560 -130 560 -100 {}
N 560 -100 560 -70 {}
N 560 -100 680 -100 {lab=line_g}
N 680 -100 720 -100 {lab=line_g}
C {lab_pin.sym} 720 -100 0 0 {name=l29 sig_type=std_logic lab=line_g}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=Mt3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -10 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l32 sig_type=std_logic lab=q1_n}
T {holds the line low until start} 660 40 0 0 0.18 0.18 {}
N 720 -70 720 -100 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 520 120 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} 460 140 0 0 {name=l34 sig_type=std_logic lab=q2}
C {lab_pin.sym} 580 120 0 1 {name=l35 sig_type=std_logic lab=ref_g}
T {matched to the fb gate} 480 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 520 240 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 220 0 0 {name=l36 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 260 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 240 0 1 {name=l38 sig_type=std_logic lab=fb_g}
T {early: a feedback edge before the first gated reference edge} 820 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 140 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 120 0 0 {name=l39 sig_type=std_logic lab=ref_g}
C {lab_pin.sym} 810 140 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 160 0 0 {name=l41 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 990 140 0 1 {name=l42 sig_type=std_logic lab=ref_seen_n}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 280 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 260 0 0 {name=l43 sig_type=std_logic lab=early}
C {lab_pin.sym} 840 300 0 0 {name=l44 sig_type=std_logic lab=ref_seen_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1120 280 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1030 260 0 0 {name=l45 sig_type=std_logic lab=fb_g}
C {lab_pin.sym} 1030 300 0 0 {name=l46 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1210 260 0 1 {name=l47 sig_type=std_logic lab=early}
N 960 280 1000 280 {lab=early_d}
N 1000 280 1030 280 {lab=early_d}
T {The line carries one pulse of about T/2 for each reference edge, whatever the input duty: a 30% pulse dies in the slow part of the line} 840 -470 0 0 0.3 0.3 {}
T {blocked: set by line_g's rise, cleared once line and line_g are both low} 840 -430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -360 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -380 0 0 {name=l50 sig_type=std_logic lab=line}
C {lab_pin.sym} 840 -340 0 0 {name=l51 sig_type=std_logic lab=line_g}
N 960 -360 1000 -360 {lab=rearm}
N 1000 -380 1040 -380 {lab=rearm}
N 1000 -380 1000 -360 {lab=rearm}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 -360 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 -340 0 0 {name=l52 sig_type=std_logic lab=bn}
N 1160 -360 1200 -360 {lab=b}
N 1200 -360 1200 -320 {lab=b}
N 1200 -320 1240 -320 {lab=b}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1300 -360 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 -400 0 0 {name=l53 sig_type=std_logic lab=line_g}
C {lab_pin.sym} 1240 -360 0 0 {name=l54 sig_type=std_logic lab=q1_n}
N 1360 -360 1420 -360 {lab=bn}
C {lab_pin.sym} 1390 -360 0 1 {name=l55 sig_type=std_logic lab=bn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1460 -360 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1500 -360 0 1 {name=l56 sig_type=std_logic lab=bp}
T {nmos gate bn, pmos gate bp; q1_n keeps it shut until start} 1300 -310 0 0 0.18 0.18 {}
T {clear: armed once tap 4 is low with line_g high, fires on tap 4's rise, ends when line_g is low} 840 -305 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 880 -240 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -240 0 0 {name=l57 sig_type=std_logic lab=line_g}
C {lab_pin.sym} 920 -240 0 1 {name=l58 sig_type=std_logic lab=lgn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 -180 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 -200 0 0 {name=l83 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 900 -160 0 0 {name=l84 sig_type=std_logic lab=line_n}
T {tap 4 sees one small inverter: each fF on it adds to q} 1600 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -260 0 0 {name=Mq1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -200 0 0 {name=Mq2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -290 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -170 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -200 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1620 -230 1640 -230 {lab=t4}
N 1640 -260 1640 -200 {lab=t4}
C {lab_pin.sym} 1620 -230 0 0 {name=l87 sig_type=std_logic lab=t4}
N 1680 -230 1720 -230 {lab=t4n}
C {lab_pin.sym} 1720 -230 0 1 {name=l88 sig_type=std_logic lab=t4n}
N 1020 -180 1030 -180 {lab=t4l}
N 1030 -220 1030 -180 {lab=t4l}
N 1030 -220 1040 -220 {lab=t4l}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 -240 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 -260 0 0 {name=l61 sig_type=std_logic lab=lgn}
T {arms while tap 4 or line is low} 880 -140 0 0 0.18 0.18 {}
N 1160 -240 1200 -240 {lab=arm_s}
N 1200 -260 1240 -260 {lab=arm_s}
N 1200 -260 1200 -240 {lab=arm_s}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 -240 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 -220 0 0 {name=l63 sig_type=std_logic lab=arm}
N 1360 -240 1400 -240 {lab=arm_n}
N 1400 -240 1400 -220 {lab=arm_n}
N 1400 -220 1440 -220 {lab=arm_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 -140 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 -160 0 0 {name=l64 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 1240 -120 0 0 {name=l65 sig_type=std_logic lab=arm_n}
C {lab_pin.sym} 1360 -140 0 1 {name=l66 sig_type=std_logic lab=arm}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 -200 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 -180 0 0 {name=l67 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 1560 -200 0 1 {name=l68 sig_type=std_logic lab=clr}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -40 0 0 {name=Md l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -40 0 0 {name=l69 sig_type=std_logic lab=clr}
C {lab_pin.sym} 840 -40 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -10 0 1 {name=l71 sig_type=std_logic lab=vss}
N 840 -70 840 -100 {lab=line_g}
N 720 -100 840 -100 {lab=line_g}
T {clears line_g on tap 4: 2 um beats the holder's 0.3/1 um} 760 18 0 0 0.18 0.18 {}
T {weak holder: keeps line_g while the pass gate is shut} 1580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -60 0 0 {name=Mh1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 20 0 0 {name=Mh2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -90 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -60 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 50 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 20 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1580 -20 1600 -20 {lab=line_g}
N 1600 -60 1600 20 {lab=line_g}
N 1600 -60 1620 -60 {lab=line_g}
N 1600 20 1620 20 {lab=line_g}
C {lab_pin.sym} 1580 -20 0 0 {name=l76 sig_type=std_logic lab=line_g}
N 1660 -30 1660 -10 {lab=lgb}
N 1660 -20 1740 -20 {lab=lgb}
N 1740 -60 1740 20 {lab=lgb}
N 1740 -60 1760 -60 {lab=lgb}
N 1740 20 1760 20 {lab=lgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -60 0 0 {name=Mh3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 20 0 0 {name=Mh4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -60 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 50 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 20 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1800 -30 1800 -10 {lab=line_g}
N 1800 -20 1840 -20 {lab=line_g}
C {lab_pin.sym} 1840 -20 0 1 {name=l81 sig_type=std_logic lab=line_g}
T {1 um long: the pass gate and the clear overdrive it} 1740 70 0 0 0.18 0.18 {}
C {lab_pin.sym} 1400 -240 0 1 {name=l82 sig_type=std_logic lab=arm_n}
