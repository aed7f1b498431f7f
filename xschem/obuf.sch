v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -110 {}
N 20 -110 20 -160 {}
N 20 80 20 110 {}
N 20 110 20 160 {}
N 20 -50 20 50 {}
N -20 -80 -40 -80 {}
N -40 -80 -40 80 {}
N -40 80 -20 80 {}
N -200 0 -40 0 {}
N 380 -80 380 -110 {}
N 380 -110 380 -160 {}
N 380 80 380 110 {}
N 380 110 380 160 {}
N 380 -50 380 50 {}
N 340 -80 320 -80 {}
N 320 -80 320 80 {}
N 320 80 340 80 {}
N 20 0 320 0 {}
N 740 -80 740 -110 {}
N 740 -110 740 -160 {}
N 740 80 740 110 {}
N 740 110 740 160 {}
N 740 -50 740 50 {}
N 700 -80 680 -80 {}
N 680 -80 680 80 {}
N 680 80 700 80 {}
N 380 0 680 0 {}
N 1100 -80 1100 -110 {}
N 1100 -110 1100 -160 {}
N 1100 80 1100 110 {}
N 1100 110 1100 160 {}
N 1100 -50 1100 50 {}
N 1060 -80 1040 -80 {}
N 1040 -80 1040 80 {}
N 1040 80 1060 80 {}
N 740 0 1040 0 {}
N 1100 0 1400 0 {}
N -200 -160 20 -160 {}
N 20 -160 380 -160 {}
N 380 -160 740 -160 {}
N 740 -160 1100 -160 {}
N -200 160 20 160 {}
N 20 160 380 160 {}
N 380 160 740 160 {}
N 740 160 1100 160 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1400 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 170 0 0 0 {name=l1 lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 530 0 0 0 {name=l2 lab=a2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 80 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 890 0 0 0 {name=l3 lab=a3}
T {weak, widens clk_out's high
time by about 65 ps at typ} 105 -102 0 0 0.2 0.2 {}
T {strong against M1. It cancels the
slow rise through outgate's and3} 105 58 0 0 0.2 0.2 {}
T {taper about 3} 465 -102 0 0 0.2 0.2 {}
T {taper about 3} 465 58 0 0 0.2 0.2 {}
T {taper about 3} 825 -102 0 0 0.2 0.2 {}
T {taper about 3} 825 58 0 0 0.2 0.2 {}
T {200 fF in under 100 ps
at ss, 1.14 V, 125 C} 1185 -102 0 0 0.2 0.2 {}
T {half of M7, same load} 1185 58 0 0 0.2 0.2 {}
