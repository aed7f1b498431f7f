v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
T {small, loads outgate lightly} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=a1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
T {taper about 3} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=a3}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
T {taper about 3} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=a3}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=vdd}
T {200 fF in under 100 ps at ss, 1.14 V, 125 C} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=a3}
C {lab_pin.sym} 920 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l36 lab=vss}
