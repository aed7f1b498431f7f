v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -70 0 0 {name=p1 lab=in}
C {opin.sym} 1000 -70 0 0 {name=p2 lab=out}
C {ipin.sym} 220 180 0 0 {name=p3 lab=vc1}
C {iopin.sym} -160 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -160 300 0 0 {name=p5 lab=vss}
N -160 -280 20 -280 {lab=vdd}
N 20 -280 720 -280 {lab=vdd}
N 720 -280 1000 -280 {lab=vdd}
N -160 300 20 300 {lab=vss}
N 20 300 320 300 {lab=vss}
N 320 300 720 300 {lab=vss}
N 720 300 1000 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M4 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -170 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -200 20 -280 {lab=vdd}
N 20 -140 20 -70 {lab=x}
N 20 -70 20 -10 {lab=x}
N -20 -170 -20 -70 {lab=in}
N -20 -70 -20 20 {lab=in}
N -160 -70 -20 -70 {lab=in}
N 20 50 20 100 {lab=s}
N 20 100 20 150 {lab=s}
N 20 100 320 100 {lab=s}
N 320 100 320 150 {lab=s}
N 20 210 20 300 {lab=vss}
N 320 210 320 300 {lab=vss}
N 220 180 280 180 {lab=vc1}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 20 -70 680 -70 {lab=x}
N 680 -170 680 -70 {lab=x}
N 680 -70 680 20 {lab=x}
N 720 -200 720 -280 {lab=vdd}
N 720 -140 720 -70 {lab=out}
N 720 -70 720 -10 {lab=out}
N 720 -70 1000 -70 {lab=out}
N 720 50 720 300 {lab=vss}
C {lab_pin.sym} 20 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -170 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 20 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 20 2 0 {name=l12 sig_type=std_logic lab=vss}
T {small, keeps the input trip low} 140 -200 0 0 0.25 0.25 {}
T {n-heavy, trips early on the slow tap edge;
the two cells load tap 8 about
as much as one dstage does} 140 0 0 0 0.25 0.25 {}
T {floor, sets the slowest
delay at vc1 = 0.35 V} -200 240 0 0 0.25 0.25 {}
T {vc1 path, higher vc1 is faster;
wide, so the top of the window
is close to a plain gate delay} 440 160 0 0 0.25 0.25 {}
T {p-heavy, early rise
into the pgen} 840 -200 0 0 0.25 0.25 {}
T {small, the fall
is not timed} 840 0 0 0 0.25 0.25 {}
