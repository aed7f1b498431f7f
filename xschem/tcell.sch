v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vc1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=b2}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2x min L for flicker, 2x the NMOS for mobility} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {2x min L for flicker} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {one tenth of the dstage starve, always on} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=1.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {one tenth of the dstage floor (W/L)} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M9 l=0.26u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vc1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=sx}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {vc1 series device, wide so vc1 at the top adds little} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M10 l=0.26u w=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=sx}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {other nine tenths of the starve} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M11 l=1u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=sx}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {other nine tenths of the floor} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M7 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
T {one tenth of the PMOS starve} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M8 l=1.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
T {PMOS floor, twice its share so the rise stays within 4 d at low vc1} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M12 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=vq}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=sy}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
T {vc1 series device, 16x the M15 diode} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M13 l=0.26u w=10.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l41 lab=sy}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=vp}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {other nine tenths of the PMOS starve} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M14 l=1u w=2.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l45 lab=sy}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
T {other nine tenths of the PMOS floor} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M15 l=0.26u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=vq}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vq}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {diode for the PMOS series gate} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M16 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=vq}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=vc1}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vq2}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
T {stacked pair, cuts the PMOS series current at low vc1} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M17 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=vq2}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=vc1}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
T {lower device of the stack} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M5 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=vp}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
T {1/24 of M3, keeps static current low} 820 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M6 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l65 lab=vp}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=vp}
C {lab_pin.sym} 1060 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
T {1/24 of M7, diode for the PMOS starve gate} 1080 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=cb0}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=b0}
C {lab_pin.sym} 1320 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
T {switch for 1 unit} 1340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M21 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=cb1}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=b1}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {switch for 2 units} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M22 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=cb2}
C {lab_pin.sym} 240 660 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 280 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
T {switch for 4 units} 300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l81 lab=out}
C {lab_pin.sym} 520 690 0 0 {name=l82 lab=cb0}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l83 lab=out}
C {lab_pin.sym} 780 690 0 0 {name=l84 lab=cb1}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1040 690 0 0 {name=l86 lab=cb1}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 1080 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l87 lab=out}
C {lab_pin.sym} 1300 690 0 0 {name=l88 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 1340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l89 lab=out}
C {lab_pin.sym} 0 910 0 0 {name=l90 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l91 lab=out}
C {lab_pin.sym} 260 910 0 0 {name=l92 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=C7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l93 lab=out}
C {lab_pin.sym} 520 910 0 0 {name=l94 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 560 920 0 0 0.2 0.2 {}
