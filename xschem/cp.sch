v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=icp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=preset}
C {ipin.sym} -400 240 0 0 {name=p7 lab=cp_en}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vpreset}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {icp reference} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=rs1}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vdd}
T {copy of the enable switch} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l16 lab=rs1}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=icp}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=rm}
C {lab_pin.sym} 20 300 0 0 {name=l19 lab=vdd}
T {mirror, wide and long for low Vdsat and matching} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l20 lab=rm}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 20 480 0 0 {name=l22 lab=icp}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=vdd}
T {cascode, keeps Vds equal to the output side} 40 440 0 0 0.2 0.2 {}
T {cascode bias} 500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l25 lab=icp}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 520 0 0 0 {name=l27 lab=vdd}
T {plain copy, only biases vcp} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 480 150 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 520 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 520 150 0 0 {name=l31 lab=vss}
T {diode for the vcp sink} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 480 300 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 520 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l35 lab=vss}
T {sinks 10 uA from the vcp diode} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 520 480 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 520 450 0 0 {name=l39 lab=vdd}
T {a quarter of the mirror W, sets mirror Vds near 0.15 V} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=icp}
C {lab_pin.sym} 1020 30 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1020 0 0 0 {name=l43 lab=vdd}
T {plain copy, only biases vcn} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 980 150 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1020 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l47 lab=vss}
T {a quarter of the mirror W, sets mirror Vds near 0.15 V} 1040 140 0 0 0.2 0.2 {}
T {down reference} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1520 30 0 0 {name=l50 lab=ds1}
C {lab_pin.sym} 1520 0 0 0 {name=l51 lab=vdd}
T {copy of the enable switch} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l52 lab=ds1}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=icp}
C {lab_pin.sym} 1520 330 0 0 {name=l54 lab=dm}
C {lab_pin.sym} 1520 300 0 0 {name=l55 lab=vdd}
T {same as the up mirror} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=M14 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l56 lab=dm}
C {lab_pin.sym} 1480 450 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} 1520 480 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1520 450 0 0 {name=l59 lab=vdd}
T {same as the up cascode} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M15 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=vcn}
C {lab_pin.sym} 1520 630 0 0 {name=l62 lab=dn2}
C {lab_pin.sym} 1520 600 0 0 {name=l63 lab=vss}
T {cascode, same as the down output} 1540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M16 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l64 lab=dn2}
C {lab_pin.sym} 1480 750 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1520 780 0 0 {name=l66 lab=dn1}
C {lab_pin.sym} 1520 750 0 0 {name=l67 lab=vss}
T {mirror, same as the down output} 1540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 0 {name=l68 lab=dn1}
C {lab_pin.sym} 1480 1050 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 1080 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1520 1050 0 0 {name=l71 lab=vss}
T {copy of the enable switch} 1540 1040 0 0 0.2 0.2 {}
T {up current, steered} 2000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l73 lab=dis}
C {lab_pin.sym} 2020 30 0 0 {name=l74 lab=us1}
C {lab_pin.sym} 2020 0 0 0 {name=l75 lab=vdd}
T {enable, wide so it drops only a few mV} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=M22 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l76 lab=us1}
C {lab_pin.sym} 1980 150 0 0 {name=l77 lab=icp}
C {lab_pin.sym} 2020 180 0 0 {name=l78 lab=um}
C {lab_pin.sym} 2020 150 0 0 {name=l79 lab=vdd}
T {up mirror} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M23 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l80 lab=um}
C {lab_pin.sym} 1980 300 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 2020 330 0 0 {name=l82 lab=uc}
C {lab_pin.sym} 2020 300 0 0 {name=l83 lab=vdd}
T {up cascode} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 450 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l84 lab=uc}
C {lab_pin.sym} 1980 450 0 0 {name=l85 lab=upb}
C {lab_pin.sym} 2020 480 0 0 {name=l86 lab=vctrl}
C {lab_pin.sym} 2020 450 0 0 {name=l87 lab=vdd}
T {steering switch, wide enough to stay in triode at the window edge} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 450 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 0 {name=l88 lab=uc}
C {lab_pin.sym} 2380 450 0 0 {name=l89 lab=up}
C {lab_pin.sym} 2420 480 0 0 {name=l90 lab=dump}
C {lab_pin.sym} 2420 450 0 0 {name=l91 lab=vdd}
T {same as its partner so the kicks cancel} 2440 440 0 0 0.2 0.2 {}
T {down current, steered} 2800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l92 lab=vctrl}
C {lab_pin.sym} 2780 0 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 2820 30 0 0 {name=l94 lab=dc}
C {lab_pin.sym} 2820 0 0 0 {name=l95 lab=vss}
T {steering switch, wide enough to stay in triode at the window edge} 2840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l96 lab=dump}
C {lab_pin.sym} 3180 0 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 3220 30 0 0 {name=l98 lab=dc}
C {lab_pin.sym} 3220 0 0 0 {name=l99 lab=vss}
T {same as its partner so the kicks cancel} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 150 0 0 {name=M24 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 120 0 0 {name=l100 lab=dc}
C {lab_pin.sym} 2780 150 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 2820 180 0 0 {name=l102 lab=dm2}
C {lab_pin.sym} 2820 150 0 0 {name=l103 lab=vss}
T {down cascode} 2840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M25 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l104 lab=dm2}
C {lab_pin.sym} 2780 300 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 2820 330 0 0 {name=l106 lab=dm1}
C {lab_pin.sym} 2820 300 0 0 {name=l107 lab=vss}
T {down mirror} 2840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 450 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 420 0 0 {name=l108 lab=dm1}
C {lab_pin.sym} 2780 450 0 0 {name=l109 lab=en}
C {lab_pin.sym} 2820 480 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2820 450 0 0 {name=l111 lab=vss}
T {enable} 2840 440 0 0 0.2 0.2 {}
T {dump node follows vctrl} 3600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M31 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l112 lab=fa}
C {lab_pin.sym} 3580 0 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 3620 30 0 0 {name=l114 lab=ft}
C {lab_pin.sym} 3620 0 0 0 {name=l115 lab=vss}
T {input pair, weak inversion for range down to 0.35 V} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M32 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l116 lab=dump}
C {lab_pin.sym} 3980 0 0 0 {name=l117 lab=dump}
C {lab_pin.sym} 4020 30 0 0 {name=l118 lab=ft}
C {lab_pin.sym} 4020 0 0 0 {name=l119 lab=vss}
T {input pair, unity-gain feedback} 4040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 150 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 120 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 3580 150 0 0 {name=l121 lab=fa}
C {lab_pin.sym} 3620 180 0 0 {name=l122 lab=fa}
C {lab_pin.sym} 3620 150 0 0 {name=l123 lab=vdd}
T {mirror load} 3640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 150 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 120 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 3980 150 0 0 {name=l125 lab=fa}
C {lab_pin.sym} 4020 180 0 0 {name=l126 lab=dump}
C {lab_pin.sym} 4020 150 0 0 {name=l127 lab=vdd}
T {mirror load} 4040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=M35 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l128 lab=ft}
C {lab_pin.sym} 3580 300 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 3620 330 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 3620 300 0 0 {name=l131 lab=vss}
T {10 uA tail from the down reference} 3640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 350 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 320 0 0 {name=l132 lab=dump}
C {lab_pin.sym} 4000 380 0 0 {name=l133 lab=vss}
T {96 fF holds the dump node during a pulse} 4040 340 0 0 0.2 0.2 {}
T {preset clamp} 3000 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 3000 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2940 -20 0 0 {name=l134 lab=preset}
C {lab_pin.sym} 2940 20 0 0 {name=l135 lab=cp_en}
C {lab_pin.sym} 3060 0 0 0 {name=l136 lab=en}
T {en = cp_en and not preset} 2960 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 150 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 150 0 0 {name=l137 lab=en}
C {lab_pin.sym} 3040 150 0 0 {name=l138 lab=dis}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 2980 300 0 0 {name=l140 lab=dis}
C {lab_pin.sym} 3020 330 0 0 {name=l141 lab=vpreset}
C {lab_pin.sym} 3020 300 0 0 {name=l142 lab=vss}
T {clamp, settles 0.5 pF in a few ns} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 450 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 420 0 0 {name=l143 lab=vpreset}
C {lab_pin.sym} 2980 450 0 0 {name=l144 lab=en}
C {lab_pin.sym} 3020 480 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 3020 450 0 0 {name=l146 lab=vdd}
T {clamp pmos carries most near vdd - 0.35 V} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 650 0 0 {name=C1 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 620 0 0 {name=l147 lab=vctrl}
C {lab_pin.sym} 3000 680 0 0 {name=l148 lab=vss}
T {333 um2, 0.5 pF loop filter} 3040 640 0 0 0.2 0.2 {}
