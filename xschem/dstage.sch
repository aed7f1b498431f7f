v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=b2}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {vctrl starve, wide so the fast end is reached at the slow corner} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {floor current, sets the slow end at vctrl 0.35 V} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M7 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {PMOS starve, twice M3 for mobility} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M8 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {PMOS floor, twice M4} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=vp}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {1/24 of M3, keeps static current low} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M6 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
T {1/24 of M7, diode for the PMOS starve gate} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=cb0}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
T {switch for 1 unit} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M21 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=cb1}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {switch for 2 units} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M22 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=cb2}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
T {switch for 4 units} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1300 250 0 0 {name=l46 lab=cb0}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l47 lab=out}
C {lab_pin.sym} 0 470 0 0 {name=l48 lab=cb1}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 260 470 0 0 {name=l50 lab=cb1}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l51 lab=out}
C {lab_pin.sym} 520 470 0 0 {name=l52 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=C5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l53 lab=out}
C {lab_pin.sym} 780 470 0 0 {name=l54 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 820 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1040 470 0 0 {name=l56 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 1080 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=C7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1300 470 0 0 {name=l58 lab=cb2}
T {unit 2x2 um, about 6.3 fF, over the kit minimum} 1340 480 0 0 0.2 0.2 {}
