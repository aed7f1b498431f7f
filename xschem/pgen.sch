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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {n-heavy, trips early on the slow tap edge} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {small, keeps the tap load low} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {minimum n} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {p-heavy, fast rise of d2} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=d3}
C {lab_pin.sym} 820 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {n-heavy, fast fall ends the pulse at about 100 ps} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l26 lab=d3}
C {lab_pin.sym} 980 0 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vdd}
T {small, recovery has half a period} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l30 lab=ns}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=in}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
T {in on top: the late input switches fastest} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=ns}
C {lab_pin.sym} 1420 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l35 lab=d3}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=vss}
T {stack of two, wide for a short in-to-out delay} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l39 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l40 lab=vdd}
T {NAND pull-up, ends the pulse into the larger output stage} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 180 200 0 0 {name=l43 lab=d3}
C {lab_pin.sym} 220 200 0 0 {name=l44 lab=vdd}
T {NAND pull-up, ends the pulse} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M11 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l45 lab=out}
C {lab_pin.sym} 420 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=vss}
T {drives two htd inputs and up to 15 fF of route} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M12 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l50 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=vdd}
T {p/n 2:1, the rising edge is in the loop delay} 640 240 0 0 0.2 0.2 {}
