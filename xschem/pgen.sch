v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vss}
T {Pulse on each rising input edge, as wide as the three-inverter delay} -100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Map l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {small p keeps the tap load low} -20 -138 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Man l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n-heavy, trips early on a slow tap} -20 108 0 0 0.18 0.18 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 1 {name=l9 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=Md1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=Md1n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 90 0 0 {name=l13 sig_type=std_logic lab=vss}
N 300 -60 300 0 {}
N 300 0 300 60 {}
N 340 -30 340 0 {}
N 340 0 340 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=Md2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -90 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=Md2n l=0.17u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 90 0 0 {name=l17 sig_type=std_logic lab=vss}
T {l=0.17 sets the pulse width} 540 108 0 0 0.18 0.18 {}
N 540 -60 540 0 {}
N 540 0 540 60 {}
N 580 -30 580 0 {}
N 580 0 580 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=Md3p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {wide p, early end} 780 -138 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Md3n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 90 0 0 {name=l21 sig_type=std_logic lab=vss}
N 780 -60 780 0 {}
N 780 0 780 60 {}
N 820 -30 820 0 {}
N 820 0 820 30 {}
N 160 0 300 0 {}
N 340 0 540 0 {}
N 580 0 780 0 {}
N 20 0 160 0 {}
C {lab_pin.sym} 160 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -160 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -160 0 0 {name=l25 sig_type=std_logic lab=a}
T {series p sized for the set stack and 5 fF of route} 1080 -238 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 1120 -130 1120 -90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l29 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 130 0 0 {name=l31 sig_type=std_logic lab=vss}
T {d3 ends the pulse} 1280 148 0 0 0.18 0.18 {}
T {wide n: re-arms within a short low gap} 300 108 0 0 0.18 0.18 {}
T {wide p: re-arms fast} 540 -138 0 0 0.18 0.18 {}
T {wide n: re-arms fast} 780 108 0 0 0.18 0.18 {}
N 1120 -30 1120 30 {}
N 1120 30 1120 70 {}
N 1120 30 1320 30 {}
N 1320 30 1320 70 {}
N 820 0 960 0 {}
N 960 0 960 -60 {}
N 960 -60 1080 -60 {}
N 960 0 960 240 {}
N 960 240 1240 240 {}
N 1240 240 1240 100 {}
N 1240 100 1280 100 {}
N 1320 30 1420 30 {}
C {lab_pin.sym} 1420 30 0 0 {name=l32 sig_type=std_logic lab=out}
