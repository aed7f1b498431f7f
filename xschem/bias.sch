v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=icp}
C {opin.sym} -400 -360 0 0 {name=p2 lab=idp}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vpreset}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=vp}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {long L for low supply sensitivity} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=vp}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
T {matches M1} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=rs}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=vn}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {K = 4 against M4} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 420 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {unit NMOS, moderate inversion at 10 uA} 440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R1 w=0.5u l=190u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
T {sets gm, about 10 uA a branch} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=st}
C {lab_pin.sym} 780 -200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=vdd}
T {weak pull-up, well under 1 uA} 840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l23 lab=st}
C {lab_pin.sym} 820 130 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=vn}
C {lab_pin.sym} 820 100 0 0 {name=l26 lab=vss}
T {pulls st low once vn is up} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 1220 130 0 0 {name=l28 lab=vn}
C {lab_pin.sym} 1180 100 0 0 {name=l29 lab=st}
C {lab_pin.sym} 1220 100 0 0 {name=l30 lab=vss}
T {kick from vp into the M4 diode} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M8 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l31 lab=icp}
C {lab_pin.sym} 1620 130 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 1620 100 0 0 {name=l34 lab=vss}
T {1:1 with M4, 10 uA to the main pump} 1640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M9 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l35 lab=idp}
C {lab_pin.sym} 2020 130 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 2020 100 0 0 {name=l38 lab=vss}
T {1:1 with M4, 10 uA to the duty pump} 2040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 -200 0 0 {name=R2 w=0.5u l=40u model=rsil body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2400 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2400 -170 0 0 {name=l40 lab=vpreset}
T {8 of 25 equal segments, vpreset = 0.68 vdd} 2440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 200 0 0 {name=R3 w=0.5u l=40u model=rsil body=vss spiceprefix=X b=16 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l41 lab=vpreset}
C {lab_pin.sym} 2400 230 0 0 {name=l42 lab=vss}
T {17 of 25 segments} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 -200 0 0 {name=R4 w=0.5u l=100u model=rsil body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2800 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2800 -170 0 0 {name=l44 lab=vmid}
T {equal pair, vmid = vdd/2} 2840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 200 0 0 {name=R5 w=0.5u l=100u model=rsil body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l45 lab=vmid}
C {lab_pin.sym} 2800 230 0 0 {name=l46 lab=vss}
T {equal pair, vmid = vdd/2} 2840 180 0 0 0.2 0.2 {}
