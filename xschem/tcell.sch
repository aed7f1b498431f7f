v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -200 20 -200 {lab=vdd}
N 20 -200 340 -200 {lab=vdd}
N 340 -200 480 -200 {lab=vdd}
N -140 220 20 220 {lab=vss}
N 20 220 160 220 {lab=vss}
N 160 220 340 220 {lab=vss}
N 340 220 480 220 {lab=vss}
C {ipin.sym} -140 -70 0 0 {name=p1 lab=in}
C {opin.sym} 480 -70 0 0 {name=p2 lab=out}
C {ipin.sym} 80 110 0 0 {name=p3 lab=vc1}
C {iopin.sym} -140 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -140 220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 110 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -120 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -20 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -150 20 -200 {lab=vdd}
N 20 -90 20 -70 {lab=x}
N 20 -70 20 -50 {lab=x}
N -20 -120 -20 -70 {lab=in}
N -20 -70 -20 -20 {lab=in}
N -140 -70 -20 -70 {lab=in}
N 20 10 20 45 {lab=s}
N 20 45 20 80 {lab=s}
N 20 45 160 45 {lab=s}
N 160 45 160 80 {lab=s}
N 20 140 20 220 {lab=vss}
N 160 140 160 220 {lab=vss}
N 80 110 120 110 {lab=vc1}
C {lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 20 -70 300 -70 {lab=x}
N 300 -120 300 -70 {lab=x}
N 300 -70 300 -20 {lab=x}
N 340 -150 340 -200 {lab=vdd}
N 340 -90 340 -70 {lab=out}
N 340 -70 340 -50 {lab=out}
N 340 -70 480 -70 {lab=out}
N 340 10 340 220 {lab=vss}
C {lab_pin.sym} 20 -120 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -120 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -20 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 110 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 110 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -20 2 0 {name=l12 sig_type=std_logic lab=vss}
T {light on the tap, recharges x} 40 -180 0 0 0.25 0.25 {}
T {n-heavy, trips early on the slow tap edge} 40 0 0 0 0.25 0.25 {}
T {floor, sets the slow end} -60 170 0 0 0.25 0.25 {}
T {vc1 path, higher vc1 is faster} 180 100 0 0 0.25 0.25 {}
T {p-heavy, early rise into the pgen} 360 -180 0 0 0.25 0.25 {}
T {only the fall, not timed} 360 0 0 0 0.25 0.25 {}
