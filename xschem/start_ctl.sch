v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=line}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=fb}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=preset}
C {opin.sym} -300 -280 0 0 {name=p5 lab=ref_g}
C {opin.sym} -300 -250 0 0 {name=p6 lab=line_g}
C {opin.sym} -300 -220 0 0 {name=p7 lab=fb_g}
C {opin.sym} -300 -190 0 0 {name=p8 lab=early}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
T {Line gate opens on the first falling line edge after preset, the reference gate one edge later} -100 -400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -250 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -250 0 0 {name=l11 sig_type=std_logic lab=preset}
C {lab_pin.sym} 40 -250 0 1 {name=l12 sig_type=std_logic lab=clear_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -120 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -120 0 0 {name=l13 sig_type=std_logic lab=line}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 -100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -80 0 0 {name=l15 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 290 -120 0 1 {name=l16 sig_type=std_logic lab=q1}
C {lab_pin.sym} 290 -100 0 1 {name=l17 sig_type=std_logic lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 40 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 20 0 0 {name=l18 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 110 40 0 0 {name=l19 sig_type=std_logic lab=q1}
C {lab_pin.sym} 110 60 0 0 {name=l20 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 290 20 0 1 {name=l21 sig_type=std_logic lab=q2}
N 40 -120 80 -120 {}
N 80 -120 110 -120 {}
C {lab_pin.sym} 80 -120 0 0 {name=l22 sig_type=std_logic lab=line_n}
T {q1 leads q2 by one line edge, so the line runs once before the detector sees the reference} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -160 0 0 {name=Mt2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -160 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -190 0 0 {name=l24 sig_type=std_logic lab=line}
C {lab_pin.sym} 520 -160 0 0 {name=l25 sig_type=std_logic lab=q1_n}
T {p twice n for equal rise and fall} 520 -238 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -40 0 0 {name=Mt1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -10 0 0 {name=l27 sig_type=std_logic lab=line}
C {lab_pin.sym} 520 -40 0 0 {name=l28 sig_type=std_logic lab=q1}
T {pass gate, g under 40 ps at slow} 520 8 0 0 0.18 0.18 {}
N 560 -130 560 -100 {}
N 560 -100 560 -70 {}
N 560 -100 680 -100 {lab=line_g}
N 680 -100 720 -100 {lab=line_g}
C {lab_pin.sym} 720 -100 0 0 {name=l29 sig_type=std_logic lab=line_g}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=Mt3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -10 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l32 sig_type=std_logic lab=q1_n}
T {holds the line low while shut} 680 8 0 0 0.18 0.18 {}
N 720 -70 720 -100 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 520 120 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} 460 140 0 0 {name=l34 sig_type=std_logic lab=q2}
C {lab_pin.sym} 580 120 0 1 {name=l35 sig_type=std_logic lab=ref_g}
T {matched to the fb gate} 480 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 520 240 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 220 0 0 {name=l36 sig_type=std_logic lab=fb}
C {lab_pin.sym} 460 260 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 240 0 1 {name=l38 sig_type=std_logic lab=fb_g}
T {early: a feedback edge before the first gated reference edge} 820 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 140 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 120 0 0 {name=l39 sig_type=std_logic lab=ref_g}
C {lab_pin.sym} 810 140 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 160 0 0 {name=l41 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 990 140 0 1 {name=l42 sig_type=std_logic lab=ref_seen_n}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 280 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 260 0 0 {name=l43 sig_type=std_logic lab=early}
C {lab_pin.sym} 840 300 0 0 {name=l44 sig_type=std_logic lab=ref_seen_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1120 280 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1030 260 0 0 {name=l45 sig_type=std_logic lab=fb_g}
C {lab_pin.sym} 1030 300 0 0 {name=l46 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1210 260 0 1 {name=l47 sig_type=std_logic lab=early}
N 960 280 1000 280 {lab=early_d}
N 1000 280 1030 280 {lab=early_d}
