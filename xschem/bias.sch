v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=icp}
N -600 -400 -440 -400 {}
C {lab_pin.sym} -440 -400 0 0 {name=l1 lab=icp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=idp}
N -600 -360 -440 -360 {}
C {lab_pin.sym} -440 -360 0 0 {name=l2 lab=idp}
C {opin.sym} -600 -320 0 0 {name=p3 lab=vpreset}
N -600 -320 -440 -320 {}
C {lab_pin.sym} -440 -320 0 0 {name=l3 lab=vpreset}
C {opin.sym} -600 -280 0 0 {name=p4 lab=vsearch}
N -600 -280 -440 -280 {}
C {lab_pin.sym} -440 -280 0 0 {name=l4 lab=vsearch}
C {opin.sym} -600 -240 0 0 {name=p5 lab=vmid}
N -600 -240 -440 -240 {}
C {lab_pin.sym} -440 -240 0 0 {name=l5 lab=vmid}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
N -600 -200 -440 -200 {}
C {lab_pin.sym} -440 -200 0 0 {name=l6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
N -600 -160 -440 -160 {}
C {lab_pin.sym} -440 -160 0 0 {name=l7 lab=vss}
T {Start-up: M5 pulls st up until the core carries current,
then M6 turns M7 off} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -400 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -320 -400 2 0 {name=l9 lab=vss}
T {weak pull-up,
under 1 uA} -170 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -350 0 0 {name=l10 lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -270 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -370 -280 -300 {}
C {lab_pin.sym} -280 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -320 -270 2 0 {name=l12 lab=vn}
N -280 -430 -280 -500 {}
N -280 -240 -280 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -40 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -40 2 0 {name=l13 lab=st}
C {lab_pin.sym} -100 -40 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -100 -70 0 0 {name=l15 lab=vp}
C {lab_pin.sym} -100 -10 0 0 {name=l16 lab=vn}
T {kicks vp low
from zero current} -80 10 0 0 0.2 0.2 {}
T {Constant-gm core on rsil: about 10 uA for idp} 100 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -400 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -400 2 0 {name=l18 lab=vp}
T {diode} 230 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -350 0 0 {name=l19 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -270 0 0 {name=M3 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -370 120 -300 {}
C {lab_pin.sym} 120 -270 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 80 -270 2 0 {name=l21 lab=vn}
T {4x M4: sets
gm = 1/R} 230 -295 0 0 0.2 0.2 {}
N 120 -430 120 -500 {}
C {sg13g2_pr/rsil.sym} 120 40 0 0 {name=R1 w=0.5u l=190u model=rsil body=vss spiceprefix=X b=3 m=1}
N 120 -240 120 10 {}
N 120 70 120 420 {}
T {4 x 190 um of rsil} 160 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 280 -400 2 0 {name=l23 lab=vp}
C {lab_pin.sym} 320 -350 0 0 {name=l24 lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -270 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -370 320 -300 {}
C {lab_pin.sym} 320 -270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 280 -270 2 0 {name=l26 lab=vn}
T {diode} 430 -295 0 0 0.2 0.2 {}
N 320 -430 320 -500 {}
N 320 -240 320 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M9 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 500 -100 2 0 {name=l28 lab=vn}
T {idp: copy of M4} 650 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -130 0 0 {name=l29 lab=idp}
N 540 -70 540 420 {}
T {Dividers on rsil: vpreset 0.70 vdd (top of the window),
vsearch 0.60 vdd, vmid vdd/2} 800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 820 -360 0 0 {name=R2 w=0.5u l=40u model=rsil body=vss spiceprefix=X b=5 m=1}
C {sg13g2_pr/rsil.sym} 820 -160 0 0 {name=R6 w=0.5u l=40u model=rsil body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/rsil.sym} 820 40 0 0 {name=R3 w=0.5u l=40u model=rsil body=vss spiceprefix=X b=11 m=1}
N 820 -500 820 -390 {}
N 820 -330 820 -190 {}
N 820 -130 820 10 {}
N 820 70 820 420 {}
C {lab_pin.sym} 820 -260 0 0 {name=l30 lab=vpreset}
C {lab_pin.sym} 820 -60 0 0 {name=l31 lab=vsearch}
T {6 x 40 um} 860 -380 0 0 0.2 0.2 {}
T {2 x 40 um: vsearch 0.1 vdd
below vpreset, more than
the trim move and drift} 860 -180 0 0 0.2 0.2 {}
T {12 x 40 um; 11 kohm in all, so the
clamp settles 0.3 pF in a few ns} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -260 0 0 {name=R4 w=0.5u l=100u model=rsil body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/rsil.sym} 1200 40 0 0 {name=R5 w=0.5u l=100u model=rsil body=vss spiceprefix=X b=9 m=1}
N 1200 -500 1200 -290 {}
N 1200 -230 1200 10 {}
N 1200 70 1200 420 {}
C {lab_pin.sym} 1200 -110 0 0 {name=l32 lab=vmid}
T {equal halves} 1240 -280 0 0 0.2 0.2 {}
T {Pump reference: a copy of the line's starve device at vsearch,
so Icp follows the line's speed over the corners} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M8 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1480 -100 2 0 {name=l34 lab=vsearch}
T {1/10 of a stage's M3,
20 uA at slow} 1630 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l35 lab=icp}
N 1520 -70 1520 420 {}
N -300 -500 1200 -500 {}
C {lab_pin.sym} -300 -500 2 0 {name=l36 lab=vdd}
N -300 420 1520 420 {}
C {lab_pin.sym} -300 420 2 0 {name=l37 lab=vss}
