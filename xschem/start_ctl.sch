v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=line}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=preset}
C {opin.sym} -400 160 0 0 {name=p5 lab=ref_g}
C {opin.sym} -400 200 0 0 {name=p6 lab=line_g}
C {opin.sym} -400 240 0 0 {name=p7 lab=fb_g}
C {opin.sym} -400 280 0 0 {name=p8 lab=early}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {release sequence on falling edges of line} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l11 lab=line}
C {lab_pin.sym} 40 0 0 0 {name=l12 lab=line_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 100 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 40 100 0 0 {name=l14 lab=clear_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l15 lab=line_n}
C {lab_pin.sym} 210 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l17 lab=clear_n}
C {lab_pin.sym} 390 -20 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 390 0 0 0 {name=l19 lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 180 0 0 {name=l20 lab=line_n}
C {lab_pin.sym} 210 200 0 0 {name=l21 lab=q1}
C {lab_pin.sym} 210 220 0 0 {name=l22 lab=clear_n}
C {lab_pin.sym} 390 180 0 0 {name=l23 lab=q2}
C {lab_pin.sym} 390 200 0 0 {name=l24 lab=q2_n}
T {gates; ref and fb see the same cell and pin} 700 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 700 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 -20 0 0 {name=l25 lab=line}
C {lab_pin.sym} 640 20 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 760 0 0 0 {name=l27 lab=line_g}
T {drive 2 for the first line stage} 660 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 150 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 130 0 0 {name=l28 lab=ref}
C {lab_pin.sym} 640 170 0 0 {name=l29 lab=q2}
C {lab_pin.sym} 760 150 0 0 {name=l30 lab=ref_g}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 280 0 0 {name=l31 lab=fb}
C {lab_pin.sym} 640 320 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 760 300 0 0 {name=l33 lab=fb_g}
T {first event after release} 1100 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 0 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 -20 0 0 {name=l34 lab=ref_g}
C {lab_pin.sym} 1010 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1010 20 0 0 {name=l36 lab=clear_n}
C {lab_pin.sym} 1190 -20 0 0 {name=l37 lab=ref_seen}
C {lab_pin.sym} 1190 0 0 0 {name=l38 lab=ref_seen_n}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1100 200 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 180 0 0 {name=l39 lab=early}
C {lab_pin.sym} 1040 220 0 0 {name=l40 lab=ref_seen_n}
C {lab_pin.sym} 1160 200 0 0 {name=l41 lab=early_d}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 350 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 330 0 0 {name=l42 lab=fb_g}
C {lab_pin.sym} 1010 350 0 0 {name=l43 lab=early_d}
C {lab_pin.sym} 1010 370 0 0 {name=l44 lab=clear_n}
C {lab_pin.sym} 1190 330 0 0 {name=l45 lab=early}
C {lab_pin.sym} 1190 350 0 0 {name=l46 lab=early_n}
T {early samples on every fb_g edge but keeps its first value through the or gate} 1100 450 0 0 0.2 0.2 {}
