v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {n-heavy, trips near 0.5 V, early on the slow tap edge} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 240 30 0 0 {name=l10 lab=a}
C {lab_pin.sym} 200 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 240 0 0 0 {name=l12 lab=vdd}
T {small p, the tap sees 2.6 um of gate} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l13 lab=s}
C {lab_pin.sym} 460 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=a}
C {lab_pin.sym} 460 0 0 0 {name=l16 lab=vss}
T {only the rise of s is timed} 470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M4 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 30 0 0 {name=l18 lab=s}
C {lab_pin.sym} 640 0 0 0 {name=l19 lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vdd}
T {p-heavy, sharp rise of s starts the pulse} 690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 900 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l23 lab=s}
C {lab_pin.sym} 900 0 0 0 {name=l24 lab=vss}
T {delay chain, minimum devices} 910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=s}
C {lab_pin.sym} 1120 0 0 0 {name=l28 lab=vdd}
T {delay chain} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 1340 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 1340 0 0 0 {name=l32 lab=vss}
T {delay chain} 1350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1560 30 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 1520 0 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 1560 0 0 0 {name=l36 lab=vdd}
T {delay chain} 1570 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 20 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=vss}
T {d3 fall ends the pulse, width 64 ps fast to 141 ps slow} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 240 250 0 0 {name=l42 lab=d3}
C {lab_pin.sym} 200 220 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 240 220 0 0 {name=l44 lab=vdd}
T {recovery has half a period} 250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=M11 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 460 250 0 0 {name=l46 lab=ns}
C {lab_pin.sym} 420 220 0 0 {name=l47 lab=s}
C {lab_pin.sym} 460 220 0 0 {name=l48 lab=vss}
T {s nearest the output, it switches last} 470 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=M12 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l49 lab=ns}
C {lab_pin.sym} 680 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 680 220 0 0 {name=l52 lab=vss}
T {d3 is on before s arrives} 690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 900 250 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 860 220 0 0 {name=l55 lab=s}
C {lab_pin.sym} 900 220 0 0 {name=l56 lab=vdd}
T {NAND pull-up} 910 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 220 0 0 {name=M14 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 250 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1080 220 0 0 {name=l59 lab=d3}
C {lab_pin.sym} 1120 220 0 0 {name=l60 lab=vdd}
T {NAND pull-up, fast end of the pulse} 1130 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 220 0 0 {name=M15 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 190 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1340 250 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 1340 220 0 0 {name=l64 lab=vss}
T {fast fall into about 26 fF} 1350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 220 0 0 {name=M16 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 190 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1560 250 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1520 220 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1560 220 0 0 {name=l68 lab=vdd}
T {p-heavy rise into two htd rst gates and 14 fF of route} 1570 260 0 0 0.2 0.2 {}
