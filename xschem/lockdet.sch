v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rst}
C {opin.sym} -400 280 0 0 {name=p8 lab=lock}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {starve bias for both replicas} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.26u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l11 lab=vp}
C {lab_pin.sym} -20 -60 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l14 lab=vss}
T {copies vctrl into the pmos starve gate, as in the line} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 320 -60 0 0 {name=l18 lab=vdd}
T {diode, same ratio to the starve pmos as in the line} 340 -70 0 0 0.2 0.2 {}
T {replica stage on ref, then a plain inverter to restore the sense} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mr1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=rsp}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=ref_b}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=ref_x}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vdd}
T {line stage size, 2x min L} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=Mr2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l23 lab=ref_x}
C {lab_pin.sym} -20 350 0 0 {name=l24 lab=ref_b}
C {lab_pin.sym} 20 380 0 0 {name=l25 lab=rsn}
C {lab_pin.sym} 20 350 0 0 {name=l26 lab=vss}
T {line stage size, 2x min L} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=Mr3 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l27 lab=rsn}
C {lab_pin.sym} 280 350 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 320 380 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 350 0 0 {name=l30 lab=vss}
T {starve on vctrl, line stage size} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=Mr4 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l31 lab=rsn}
C {lab_pin.sym} 580 350 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 620 380 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 350 0 0 {name=l34 lab=vss}
T {floor current, line stage size} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Mr5 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=rsp}
C {lab_pin.sym} 320 200 0 0 {name=l38 lab=vdd}
T {pmos starve, line stage size} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mr6 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=rsp}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=vdd}
T {pmos floor, line stage size} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mr7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l43 lab=rc0}
C {lab_pin.sym} -20 550 0 0 {name=l44 lab=b0}
C {lab_pin.sym} 20 580 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l46 lab=vss}
T {switch for 1 unit} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=Mr8 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l47 lab=rc1}
C {lab_pin.sym} 280 550 0 0 {name=l48 lab=b1}
C {lab_pin.sym} 320 580 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 320 550 0 0 {name=l50 lab=vss}
T {switch for 2 units} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=Mr9 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l51 lab=rc2}
C {lab_pin.sym} 580 550 0 0 {name=l52 lab=b2}
C {lab_pin.sym} 620 580 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l54 lab=vss}
T {switch for 4 units} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cr1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l55 lab=ref_x}
C {lab_pin.sym} 0 830 0 0 {name=l56 lab=rc0}
T {unit 2x2 um, the line's band unit} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cr2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l57 lab=ref_x}
C {lab_pin.sym} 200 830 0 0 {name=l58 lab=rc1}
T {unit 2x2 um, the line's band unit} 240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cr3 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l59 lab=ref_x}
C {lab_pin.sym} 400 830 0 0 {name=l60 lab=rc1}
T {unit 2x2 um, the line's band unit} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=Cr4 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l61 lab=ref_x}
C {lab_pin.sym} 600 830 0 0 {name=l62 lab=rc2}
T {unit 2x2 um, the line's band unit} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=Cr5 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l63 lab=ref_x}
C {lab_pin.sym} 800 830 0 0 {name=l64 lab=rc2}
T {unit 2x2 um, the line's band unit} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=Cr6 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l65 lab=ref_x}
C {lab_pin.sym} 1000 830 0 0 {name=l66 lab=rc2}
T {unit 2x2 um, the line's band unit} 1040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=Cr7 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l67 lab=ref_x}
C {lab_pin.sym} 1200 830 0 0 {name=l68 lab=rc2}
T {unit 2x2 um, the line's band unit} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 200 0 0 {name=xr VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 200 0 0 {name=l69 lab=ref_x}
C {lab_pin.sym} 940 200 0 0 {name=l70 lab=ref_d}
T {restores polarity, adds one gate} 860 240 0 0 0.2 0.2 {}
T {replica stage on fb, then a plain inverter to restore the sense} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mf1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l71 lab=fsp}
C {lab_pin.sym} -20 1100 0 0 {name=l72 lab=fb_b}
C {lab_pin.sym} 20 1130 0 0 {name=l73 lab=fb_x}
C {lab_pin.sym} 20 1100 0 0 {name=l74 lab=vdd}
T {line stage size, 2x min L} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=Mf2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l75 lab=fb_x}
C {lab_pin.sym} -20 1250 0 0 {name=l76 lab=fb_b}
C {lab_pin.sym} 20 1280 0 0 {name=l77 lab=fsn}
C {lab_pin.sym} 20 1250 0 0 {name=l78 lab=vss}
T {line stage size, 2x min L} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Mf3 l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l79 lab=fsn}
C {lab_pin.sym} 280 1250 0 0 {name=l80 lab=vctrl}
C {lab_pin.sym} 320 1280 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 320 1250 0 0 {name=l82 lab=vss}
T {starve on vctrl, line stage size} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=Mf4 l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l83 lab=fsn}
C {lab_pin.sym} 580 1250 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 620 1250 0 0 {name=l86 lab=vss}
T {floor current, line stage size} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=Mf5 l=0.26u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l88 lab=vp}
C {lab_pin.sym} 320 1130 0 0 {name=l89 lab=fsp}
C {lab_pin.sym} 320 1100 0 0 {name=l90 lab=vdd}
T {pmos starve, line stage size} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=Mf6 l=1u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 620 1130 0 0 {name=l93 lab=fsp}
C {lab_pin.sym} 620 1100 0 0 {name=l94 lab=vdd}
T {pmos floor, line stage size} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=Mf7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l95 lab=fc0}
C {lab_pin.sym} -20 1450 0 0 {name=l96 lab=b0}
C {lab_pin.sym} 20 1480 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1450 0 0 {name=l98 lab=vss}
T {switch for 1 unit} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=Mf8 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 0 {name=l99 lab=fc1}
C {lab_pin.sym} 280 1450 0 0 {name=l100 lab=b1}
C {lab_pin.sym} 320 1480 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 320 1450 0 0 {name=l102 lab=vss}
T {switch for 2 units} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=Mf9 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 0 {name=l103 lab=fc2}
C {lab_pin.sym} 580 1450 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 620 1480 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 620 1450 0 0 {name=l106 lab=vss}
T {switch for 4 units} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=Cf1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l107 lab=fb_x}
C {lab_pin.sym} 0 1730 0 0 {name=l108 lab=fc0}
T {unit 2x2 um, the line's band unit} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=Cf2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l109 lab=fb_x}
C {lab_pin.sym} 200 1730 0 0 {name=l110 lab=fc1}
T {unit 2x2 um, the line's band unit} 240 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1700 0 0 {name=Cf3 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1670 0 0 {name=l111 lab=fb_x}
C {lab_pin.sym} 400 1730 0 0 {name=l112 lab=fc1}
T {unit 2x2 um, the line's band unit} 440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=Cf4 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l113 lab=fb_x}
C {lab_pin.sym} 600 1730 0 0 {name=l114 lab=fc2}
T {unit 2x2 um, the line's band unit} 640 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=Cf5 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l115 lab=fb_x}
C {lab_pin.sym} 800 1730 0 0 {name=l116 lab=fc2}
T {unit 2x2 um, the line's band unit} 840 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1700 0 0 {name=Cf6 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l117 lab=fb_x}
C {lab_pin.sym} 1000 1730 0 0 {name=l118 lab=fc2}
T {unit 2x2 um, the line's band unit} 1040 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=Cf7 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l119 lab=fb_x}
C {lab_pin.sym} 1200 1730 0 0 {name=l120 lab=fc2}
T {unit 2x2 um, the line's band unit} 1240 1690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1100 0 0 {name=xf VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 1100 0 0 {name=l121 lab=fb_x}
C {lab_pin.sym} 940 1100 0 0 {name=l122 lab=fb_d}
T {restores polarity, adds one gate} 860 1140 0 0 0.2 0.2 {}
T {window: fb must rise within one stage of ref, either side} 1800 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 0 0 0 {name=l123 lab=rst}
C {lab_pin.sym} 1840 0 0 0 {name=l124 lab=rst_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 150 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 130 0 0 {name=l125 lab=ref_d}
C {lab_pin.sym} 1710 150 0 0 {name=l126 lab=fb_b}
C {lab_pin.sym} 1710 170 0 0 {name=l127 lab=rst_n}
C {lab_pin.sym} 1890 130 0 0 {name=l128 lab=fb_ok}
C {lab_pin.sym} 1890 150 0 0 {name=l129 lab=fb_ok_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 350 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 330 0 0 {name=l130 lab=fb_d}
C {lab_pin.sym} 1710 350 0 0 {name=l131 lab=ref_b}
C {lab_pin.sym} 1710 370 0 0 {name=l132 lab=rst_n}
C {lab_pin.sym} 1890 330 0 0 {name=l133 lab=ref_ok}
C {lab_pin.sym} 1890 350 0 0 {name=l134 lab=ref_ok_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1800 550 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1740 530 0 0 {name=l135 lab=fb_ok}
C {lab_pin.sym} 1740 570 0 0 {name=l136 lab=ref_ok}
C {lab_pin.sym} 1860 550 0 0 {name=l137 lab=good}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 700 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 700 0 0 {name=l138 lab=ref_d}
C {lab_pin.sym} 1840 700 0 0 {name=l139 lab=count_clk}
T {count on the falling edge, after both samples settle} 1760 740 0 0 0.2 0.2 {}
T {eight good cycles in a row; a miss clears every bit} 2400 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 0 0 0 {name=xs0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 -20 0 0 {name=l140 lab=count_clk}
C {lab_pin.sym} 2610 0 0 0 {name=l141 lab=good}
C {lab_pin.sym} 2610 20 0 0 {name=l142 lab=rst_n}
C {lab_pin.sym} 2790 -20 0 0 {name=l143 lab=s0}
C {lab_pin.sym} 2790 0 0 0 {name=l144 lab=s0_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 200 0 0 {name=xa1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 180 0 0 {name=l145 lab=s0}
C {lab_pin.sym} 2340 220 0 0 {name=l146 lab=good}
C {lab_pin.sym} 2460 200 0 0 {name=l147 lab=d1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 200 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 180 0 0 {name=l148 lab=count_clk}
C {lab_pin.sym} 2610 200 0 0 {name=l149 lab=d1}
C {lab_pin.sym} 2610 220 0 0 {name=l150 lab=rst_n}
C {lab_pin.sym} 2790 180 0 0 {name=l151 lab=s1}
C {lab_pin.sym} 2790 200 0 0 {name=l152 lab=s1_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 400 0 0 {name=xa2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 380 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 2340 420 0 0 {name=l154 lab=good}
C {lab_pin.sym} 2460 400 0 0 {name=l155 lab=d2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 400 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 380 0 0 {name=l156 lab=count_clk}
C {lab_pin.sym} 2610 400 0 0 {name=l157 lab=d2}
C {lab_pin.sym} 2610 420 0 0 {name=l158 lab=rst_n}
C {lab_pin.sym} 2790 380 0 0 {name=l159 lab=s2}
C {lab_pin.sym} 2790 400 0 0 {name=l160 lab=s2_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 600 0 0 {name=xa3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 580 0 0 {name=l161 lab=s2}
C {lab_pin.sym} 2340 620 0 0 {name=l162 lab=good}
C {lab_pin.sym} 2460 600 0 0 {name=l163 lab=d3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 600 0 0 {name=xs3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 580 0 0 {name=l164 lab=count_clk}
C {lab_pin.sym} 2610 600 0 0 {name=l165 lab=d3}
C {lab_pin.sym} 2610 620 0 0 {name=l166 lab=rst_n}
C {lab_pin.sym} 2790 580 0 0 {name=l167 lab=s3}
C {lab_pin.sym} 2790 600 0 0 {name=l168 lab=s3_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 800 0 0 {name=xa4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 780 0 0 {name=l169 lab=s3}
C {lab_pin.sym} 2340 820 0 0 {name=l170 lab=good}
C {lab_pin.sym} 2460 800 0 0 {name=l171 lab=d4}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 800 0 0 {name=xs4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 780 0 0 {name=l172 lab=count_clk}
C {lab_pin.sym} 2610 800 0 0 {name=l173 lab=d4}
C {lab_pin.sym} 2610 820 0 0 {name=l174 lab=rst_n}
C {lab_pin.sym} 2790 780 0 0 {name=l175 lab=s4}
C {lab_pin.sym} 2790 800 0 0 {name=l176 lab=s4_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 1000 0 0 {name=xa5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 980 0 0 {name=l177 lab=s4}
C {lab_pin.sym} 2340 1020 0 0 {name=l178 lab=good}
C {lab_pin.sym} 2460 1000 0 0 {name=l179 lab=d5}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 1000 0 0 {name=xs5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 980 0 0 {name=l180 lab=count_clk}
C {lab_pin.sym} 2610 1000 0 0 {name=l181 lab=d5}
C {lab_pin.sym} 2610 1020 0 0 {name=l182 lab=rst_n}
C {lab_pin.sym} 2790 980 0 0 {name=l183 lab=s5}
C {lab_pin.sym} 2790 1000 0 0 {name=l184 lab=s5_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 1200 0 0 {name=xa6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 1180 0 0 {name=l185 lab=s5}
C {lab_pin.sym} 2340 1220 0 0 {name=l186 lab=good}
C {lab_pin.sym} 2460 1200 0 0 {name=l187 lab=d6}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 1200 0 0 {name=xs6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 1180 0 0 {name=l188 lab=count_clk}
C {lab_pin.sym} 2610 1200 0 0 {name=l189 lab=d6}
C {lab_pin.sym} 2610 1220 0 0 {name=l190 lab=rst_n}
C {lab_pin.sym} 2790 1180 0 0 {name=l191 lab=s6}
C {lab_pin.sym} 2790 1200 0 0 {name=l192 lab=s6_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 1400 0 0 {name=xa7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 1380 0 0 {name=l193 lab=s6}
C {lab_pin.sym} 2340 1420 0 0 {name=l194 lab=good}
C {lab_pin.sym} 2460 1400 0 0 {name=l195 lab=d7}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2700 1400 0 0 {name=xs7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2610 1380 0 0 {name=l196 lab=count_clk}
C {lab_pin.sym} 2610 1400 0 0 {name=l197 lab=d7}
C {lab_pin.sym} 2610 1420 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 2790 1380 0 0 {name=l199 lab=lock}
C {lab_pin.sym} 2790 1400 0 0 {name=l200 lab=s7_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -200 0 0 {name=xbr VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 -200 0 0 {name=l200 lab=ref}
C {lab_pin.sym} -160 -200 0 0 {name=l201 lab=ref_b}
T {input buffer: the detector's inputs have slow edges, and the sampling flops need sharp data} -260 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -100 0 0 {name=xbf VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 -100 0 0 {name=l202 lab=fb}
C {lab_pin.sym} -160 -100 0 0 {name=l203 lab=fb_b}
T {matched buffer on fb} -260 -150 0 0 0.2 0.2 {}
