v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -400 0 0 {name=p1 lab=in}
C {opin.sym} -560 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -560 -310 0 0 {name=p4 lab=vss}
T {Pulse on each rising input edge, as wide as the three-inverter delay} -560 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Map l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {small p keeps the tap load low} 40 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Man l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n-heavy, trips early on a slow tap} 40 72 0 0 0.2 0.2 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
C {lab_pin.sym} -20 0 0 1 {name=l9 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=Md1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=Md1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 90 0 0 {name=l13 sig_type=std_logic lab=vss}
N 240 -60 240 0 {}
N 240 0 240 60 {}
N 280 -30 280 0 {}
N 280 0 280 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=Md2p l=0.17u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -90 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=Md2n l=0.17u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 90 0 0 {name=l17 sig_type=std_logic lab=vss}
T {l=0.17 sets the pulse width} 460 72 0 0 0.2 0.2 {}
N 400 -60 400 0 {}
N 400 0 400 60 {}
N 440 -30 440 0 {}
N 440 0 440 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=Md3p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -60 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -90 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {wide p, early end} 620 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=Md3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 90 0 0 {name=l21 sig_type=std_logic lab=vss}
N 560 -60 560 0 {}
N 560 0 560 60 {}
N 600 -30 600 0 {}
N 600 0 600 30 {}
N 20 0 240 0 {}
N 280 0 400 0 {}
N 440 0 560 0 {}
C {lab_pin.sym} 20 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -160 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -160 0 0 {name=l25 sig_type=std_logic lab=a}
T {series p sized for the set stack and 5 fF of route} 900 -148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -30 0 0 {name=l27 sig_type=std_logic lab=out}
N 880 -130 880 -90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l30 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 130 0 0 {name=l32 sig_type=std_logic lab=vss}
T {d3 ends the pulse} 1040 112 0 0 0.2 0.2 {}
N 880 -30 880 30 {}
N 880 30 880 70 {}
N 880 30 1020 30 {}
N 1020 30 1020 70 {}
N 600 0 700 0 {}
N 700 0 700 -60 {}
N 700 -60 840 -60 {}
N 700 0 700 180 {}
N 700 180 960 180 {}
N 960 180 960 100 {}
N 960 100 980 100 {}
