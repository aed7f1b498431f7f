v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -120 20 -150 {}
N 20 -150 20 -200 {}
N 20 0 120 0 {}
N 20 120 20 150 {}
N 20 150 20 200 {}
N -40 -120 -20 -120 {}
N -40 120 -20 120 {}
N 20 -90 20 -30 {}
N 20 30 20 90 {}
N -200 0 -20 0 {}
N 320 -120 320 -150 {}
N 320 -150 320 -200 {}
N 320 0 420 0 {}
N 320 120 320 150 {}
N 320 150 320 200 {}
N 260 -120 280 -120 {}
N 260 120 280 120 {}
N 20 60 240 60 {}
N 240 60 240 0 {}
N 240 0 280 0 {}
N 320 -90 320 -30 {}
N 320 30 320 90 {}
N 620 -120 620 -150 {}
N 620 -150 620 -200 {}
N 620 0 720 0 {}
N 620 120 620 150 {}
N 620 150 620 200 {}
N 320 -60 520 -60 {}
N 580 -120 520 -120 {}
N 520 -120 520 120 {}
N 520 120 580 120 {}
N 570 0 580 0 {}
N 620 -90 620 -30 {}
N 620 30 620 90 {}
N 620 -60 840 -60 {}
N 840 -60 840 0 {}
N 920 -120 920 -150 {}
N 920 -150 920 -200 {}
N 920 0 1020 0 {}
N 920 120 920 150 {}
N 920 150 920 200 {}
N 860 -120 880 -120 {}
N 860 120 880 120 {}
N 920 -90 920 -30 {}
N 920 30 920 90 {}
N 840 0 880 0 {}
N 1220 -120 1220 -150 {}
N 1220 -150 1220 -200 {}
N 1220 0 1320 0 {}
N 1220 120 1220 150 {}
N 1220 150 1220 200 {}
N 1160 -120 1180 -120 {}
N 1160 120 1180 120 {}
N 920 60 1140 60 {}
N 1140 60 1140 0 {}
N 1140 0 1180 0 {}
N 1220 -90 1220 -30 {}
N 1220 30 1220 90 {}
N 1520 -120 1520 -150 {}
N 1520 -150 1520 -200 {}
N 1520 0 1620 0 {}
N 1520 120 1520 150 {}
N 1520 150 1520 200 {}
N 1220 -60 1420 -60 {}
N 1480 -120 1420 -120 {}
N 1420 -120 1420 120 {}
N 1420 120 1480 120 {}
N 1470 0 1480 0 {}
N 1520 -90 1520 -30 {}
N 1520 30 1520 90 {}
N 1520 -60 1740 -60 {}
N 1740 -60 1740 300 {}
N 1740 300 -140 300 {}
N -140 300 -140 600 {}
N 20 480 20 450 {}
N 20 450 20 400 {}
N 20 600 120 600 {}
N 20 720 20 750 {}
N 20 750 20 800 {}
N -40 480 -20 480 {}
N -40 720 -20 720 {}
N 20 510 20 570 {}
N 20 630 20 690 {}
N -140 600 -20 600 {}
N 320 480 320 450 {}
N 320 450 320 400 {}
N 320 600 420 600 {}
N 320 720 320 750 {}
N 320 750 320 800 {}
N 260 480 280 480 {}
N 260 720 280 720 {}
N 20 660 240 660 {}
N 240 660 240 600 {}
N 240 600 280 600 {}
N 320 510 320 570 {}
N 320 630 320 690 {}
N 620 480 620 450 {}
N 620 450 620 400 {}
N 620 600 720 600 {}
N 620 720 620 750 {}
N 620 750 620 800 {}
N 320 540 520 540 {}
N 580 480 520 480 {}
N 520 480 520 720 {}
N 520 720 580 720 {}
N 570 600 580 600 {}
N 620 510 620 570 {}
N 620 630 620 690 {}
N 920 480 920 450 {}
N 920 450 920 400 {}
N 920 720 920 750 {}
N 920 750 920 800 {}
N 880 480 840 480 {}
N 840 480 840 720 {}
N 840 720 880 720 {}
N 620 540 840 540 {}
N 920 510 920 690 {}
N 1220 480 1220 450 {}
N 1220 450 1220 400 {}
N 1220 720 1220 750 {}
N 1220 750 1220 800 {}
N 1180 480 1140 480 {}
N 1140 480 1140 720 {}
N 1140 720 1180 720 {}
N 920 540 1140 540 {}
N 1220 510 1220 690 {}
N 1220 600 1460 600 {}
N -200 -200 20 -200 {}
N 20 -200 320 -200 {}
N 320 -200 620 -200 {}
N 620 -200 920 -200 {}
N 920 -200 1220 -200 {}
N 1220 -200 1520 -200 {}
N -200 200 20 200 {}
N 20 200 320 200 {}
N 320 200 620 200 {}
N 620 200 920 200 {}
N 920 200 1220 200 {}
N 1220 200 1520 200 {}
N -40 400 20 400 {}
N 20 400 320 400 {}
N 320 400 620 400 {}
N 620 400 920 400 {}
N 920 400 1220 400 {}
N -40 800 20 800 {}
N 20 800 320 800 {}
N 320 800 620 800 {}
N 620 800 920 800 {}
N 920 800 1220 800 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} 1460 600 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -120 0 0 {name=l2 lab=q1}
C {lab_pin.sym} -40 120 0 0 {name=l3 lab=q1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -120 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 260 120 0 0 {name=l7 lab=clk}
C {lab_wire.sym} 90 60 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 480 -60 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 570 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 620 60 0 1 {name=l13 lab=z1}
C {lab_wire.sym} 800 -60 0 0 {name=l14 lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -120 0 0 {name=l16 lab=q2}
C {lab_pin.sym} 860 120 0 0 {name=l17 lab=q2}
C {lab_pin.sym} 920 -60 0 1 {name=l18 lab=a2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -120 0 0 {name=l20 lab=q1}
C {lab_pin.sym} 1160 120 0 0 {name=l21 lab=q1}
C {lab_wire.sym} 990 60 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1220 60 0 1 {name=l23 lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -120 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1380 -60 0 0 {name=l25 lab=m2}
C {lab_pin.sym} 1470 0 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 1520 60 0 1 {name=l27 lab=z2}
C {lab_wire.sym} 1700 -60 0 0 {name=l28 lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 600 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 480 0 0 {name=l30 lab=q3}
C {lab_pin.sym} -40 720 0 0 {name=l31 lab=q3}
C {lab_pin.sym} 20 540 0 1 {name=l32 lab=a3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 600 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 480 0 0 {name=l34 lab=q2}
C {lab_pin.sym} 260 720 0 0 {name=l35 lab=q2}
C {lab_wire.sym} 90 660 0 0 {name=l36 lab=n3}
C {lab_pin.sym} 320 660 0 1 {name=l37 lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 600 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 480 540 0 0 {name=l39 lab=m3}
C {lab_pin.sym} 570 600 0 0 {name=l40 lab=q2}
C {lab_pin.sym} 620 660 0 1 {name=l41 lab=z3}
C {lab_wire.sym} 800 540 0 0 {name=l42 lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1080 540 0 0 {name=l43 lab=qb}
C {lab_pin.sym} -40 400 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -40 800 0 0 {name=l45 lab=vss}
T {feedback input,
toggles} 105 -142 0 0 0.2 0.2 {}
T {in series with M1,
so twice the
NMOS width} 110 14 0 0 0.2 0.2 {}
T {minimum width, still
900 MHz at slow} 105 98 0 0 0.2 0.2 {}
T {precharge} 405 -142 0 0 0.2 0.2 {}
T {evaluate} 410 14 0 0 0.2 0.2 {}
T {clocked foot} 405 98 0 0 0.2 0.2 {}
T {drives the next stage
and feedback} 705 -142 0 0 0.2 0.2 {}
T {clocked output
stack} 710 14 0 0 0.2 0.2 {}
T {clocked output
stack} 705 98 0 0 0.2 0.2 {}
T {feedback input,
toggles} 1005 -142 0 0 0.2 0.2 {}
T {in series with M10,
so twice the
NMOS width} 1010 14 0 0 0.2 0.2 {}
T {minimum width, still
900 MHz at slow} 1005 98 0 0 0.2 0.2 {}
T {precharge} 1305 -142 0 0 0.2 0.2 {}
T {evaluate} 1310 14 0 0 0.2 0.2 {}
T {clocked foot} 1305 98 0 0 0.2 0.2 {}
T {drives the next stage
and feedback} 1605 -142 0 0 0.2 0.2 {}
T {clocked output
stack} 1610 14 0 0 0.2 0.2 {}
T {clocked output
stack} 1605 98 0 0 0.2 0.2 {}
T {feedback input,
toggles} 105 458 0 0 0.2 0.2 {}
T {in series with M19,
so twice the
NMOS width} 110 614 0 0 0.2 0.2 {}
T {minimum width, still
900 MHz at slow} 105 698 0 0 0.2 0.2 {}
T {precharge} 405 458 0 0 0.2 0.2 {}
T {evaluate} 410 614 0 0 0.2 0.2 {}
T {clocked foot} 405 698 0 0 0.2 0.2 {}
T {drives the next stage
and feedback} 705 458 0 0 0.2 0.2 {}
T {clocked output
stack} 710 614 0 0 0.2 0.2 {}
T {clocked output
stack} 705 698 0 0 0.2 0.2 {}
T {small, isolates the
dynamic node} 1005 458 0 0 0.2 0.2 {}
T {small, isolates the
dynamic node} 1005 698 0 0 0.2 0.2 {}
T {drives the clock gate
and logic, about 10 fF} 1305 458 0 0 0.2 0.2 {}
T {drives the clock gate
and logic, about 10 fF} 1305 698 0 0 0.2 0.2 {}
