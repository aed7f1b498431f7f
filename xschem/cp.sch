v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=up}
N -700 -600 -540 -600 {}
C {lab_pin.sym} -540 -600 0 0 {name=l1 lab=up}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=upb}
N -700 -560 -540 -560 {}
C {lab_pin.sym} -540 -560 0 0 {name=l2 lab=upb}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=dn}
N -700 -520 -540 -520 {}
C {lab_pin.sym} -540 -520 0 0 {name=l3 lab=dn}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=dnb}
N -700 -480 -540 -480 {}
C {lab_pin.sym} -540 -480 0 0 {name=l4 lab=dnb}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=icp}
N -700 -440 -540 -440 {}
C {lab_pin.sym} -540 -440 0 0 {name=l5 lab=icp}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=preset}
N -700 -400 -540 -400 {}
C {lab_pin.sym} -540 -400 0 0 {name=l6 lab=preset}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=cp_en}
N -700 -360 -540 -360 {}
C {lab_pin.sym} -540 -360 0 0 {name=l7 lab=cp_en}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=vpreset}
N -700 -320 -540 -320 {}
C {lab_pin.sym} -540 -320 0 0 {name=l8 lab=vpreset}
C {iopin.sym} -700 -280 0 0 {name=p9 lab=vsearch}
N -700 -280 -540 -280 {}
C {lab_pin.sym} -540 -280 0 0 {name=l9 lab=vsearch}
C {ipin.sym} -700 -240 0 0 {name=p10 lab=b0}
N -700 -240 -540 -240 {}
C {lab_pin.sym} -540 -240 0 0 {name=l10 lab=b0}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=b1}
N -700 -200 -540 -200 {}
C {lab_pin.sym} -540 -200 0 0 {name=l11 lab=b1}
C {ipin.sym} -700 -160 0 0 {name=p12 lab=b2}
N -700 -160 -540 -160 {}
C {lab_pin.sym} -540 -160 0 0 {name=l12 lab=b2}
C {iopin.sym} 3300 200 0 0 {name=p13 lab=vctrl}
C {iopin.sym} -700 -80 0 0 {name=p14 lab=vdd}
N -700 -80 -540 -80 {}
C {lab_pin.sym} -540 -80 0 0 {name=l13 lab=vdd}
C {iopin.sym} -700 -40 0 0 {name=p15 lab=vss}
N -700 -40 -540 -40 {}
C {lab_pin.sym} -540 -40 0 0 {name=l14 lab=vss}
T {Reference: icp sinks the bias current. The band units sit beside M3, so
the pump current is icp 16/(16 + 8 b), which follows the line's Kdl with band} -60 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -560 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -20 -560 2 0 {name=l16 lab=vss}
T {copy of the
enable switch} 130 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -430 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -530 20 -460 {}
C {lab_pin.sym} 20 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -430 2 0 {name=l18 lab=icp}
T {mirror input,
long for matching} 130 -455 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -380 0 0 {name=l19 lab=rm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -330 {}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -20 -300 2 0 {name=l21 lab=vcp}
T {cascode} 130 -325 0 0 0.2 0.2 {}
N 20 -590 20 -700 {}
C {lab_pin.sym} 20 -270 0 0 {name=l22 lab=icp}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -560 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -560 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 240 -560 2 0 {name=l24 lab=b0n}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -430 0 0 {name=M41 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -530 280 -460 {}
C {lab_pin.sym} 280 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 -430 2 0 {name=l26 lab=icp}
N 280 -590 280 -700 {}
N 280 -400 280 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -560 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 440 -560 2 0 {name=l28 lab=b1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -430 0 0 {name=M43 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -530 480 -460 {}
C {lab_pin.sym} 480 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 440 -430 2 0 {name=l30 lab=icp}
N 480 -590 480 -700 {}
N 480 -400 480 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -560 0 0 {name=M44 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -560 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 640 -560 2 0 {name=l32 lab=b2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -430 0 0 {name=M45 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -530 680 -460 {}
C {lab_pin.sym} 680 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 640 -430 2 0 {name=l34 lab=icp}
N 680 -590 680 -700 {}
N 680 -400 680 -350 {}
N 20 -350 680 -350 {}
T {band units 8u, 16u, 32u at 1u (x = 2),
switched at the source like M1} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 -140 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 -140 2 0 {name=l35 lab=b0}
C {lab_pin.sym} 420 -140 0 0 {name=l36 lab=b0n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 -140 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 -140 2 0 {name=l37 lab=b1}
C {lab_pin.sym} 620 -140 0 0 {name=l38 lab=b1n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 -140 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 -140 2 0 {name=l39 lab=b2}
C {lab_pin.sym} 820 -140 0 0 {name=l40 lab=b2n}
T {Gate voltages: vcp and vcn set the cascodes, vbn the down mirror} 1000 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -560 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -560 2 0 {name=l42 lab=icp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -430 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -530 1020 -460 {}
C {lab_pin.sym} 1020 -430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 980 -430 2 0 {name=l44 lab=nb}
T {diode} 1130 -455 0 0 0.2 0.2 {}
N 1020 -590 1020 -700 {}
N 1020 -400 1020 700 {}
C {lab_pin.sym} 1020 -510 0 0 {name=l45 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -560 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1180 -560 2 0 {name=l47 lab=vcp}
T {narrow diode:
vcp sits a Vdsat
below the mirror gate} 1330 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -430 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -530 1220 -460 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1180 -430 2 0 {name=l49 lab=nb}
N 1220 -590 1220 -700 {}
N 1220 -400 1220 700 {}
C {lab_pin.sym} 1220 -510 0 0 {name=l50 lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=M9 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -560 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 -560 2 0 {name=l52 lab=icp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -430 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -530 1420 -460 {}
C {lab_pin.sym} 1420 -430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1380 -430 2 0 {name=l54 lab=vcn}
T {narrow diode
for vcn} 1530 -455 0 0 0.2 0.2 {}
N 1420 -590 1420 -700 {}
N 1420 -400 1420 700 {}
C {lab_pin.sym} 1420 -510 0 0 {name=l55 lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -560 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1580 -560 2 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -430 0 0 {name=M13 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -530 1620 -460 {}
C {lab_pin.sym} 1620 -430 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1580 -430 2 0 {name=l59 lab=icp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M14 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -400 1620 -330 {}
C {lab_pin.sym} 1620 -300 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1580 -300 2 0 {name=l61 lab=vcp}
C {lab_pin.sym} 1620 -250 0 0 {name=l62 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -170 0 0 {name=M15 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -270 1620 -200 {}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 -170 2 0 {name=l64 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=M16 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -140 1620 -70 {}
C {lab_pin.sym} 1620 -40 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1580 -40 2 0 {name=l66 lab=vbn}
T {down mirror input,
diode through M15} 1730 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 90 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -10 1620 60 {}
C {lab_pin.sym} 1620 90 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1580 90 2 0 {name=l68 lab=vdd}
T {copy of M28} 1730 65 0 0 0.2 0.2 {}
N 1620 -590 1620 -700 {}
N 1620 120 1620 700 {}
T {Pump: both currents run all the time and are steered
between vctrl and dump, which follows vctrl} 2000 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -560 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 -560 2 0 {name=l70 lab=dis}
T {off while clamped} 2130 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -430 0 0 {name=M22 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -530 2020 -460 {}
C {lab_pin.sym} 2020 -430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1980 -430 2 0 {name=l72 lab=icp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M23 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -400 2020 -330 {}
C {lab_pin.sym} 2020 -300 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1980 -300 2 0 {name=l74 lab=vcp}
C {lab_pin.sym} 2020 -250 0 0 {name=l75 lab=uc}
N 2020 -590 2020 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -80 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -80 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -270 2020 -140 {}
N 2020 -140 1980 -140 {}
N 1980 -140 1980 -110 {}
N 2020 -140 2180 -140 {}
N 2180 -140 2180 -110 {}
C {lab_pin.sym} 1940 -80 2 0 {name=l76 lab=upb}
C {lab_pin.sym} 1980 -80 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2140 -80 2 0 {name=l78 lab=up}
C {lab_pin.sym} 2180 -80 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 120 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 120 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 120 2 0 {name=l80 lab=dn}
C {lab_pin.sym} 1980 120 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2140 120 2 0 {name=l82 lab=dnb}
C {lab_pin.sym} 2180 120 0 0 {name=l83 lab=vss}
N 1980 -50 1980 90 {}
N 2180 -50 2180 90 {}
N 1980 20 3300 20 {}
N 3300 20 3300 200 {}
C {lab_pin.sym} 2180 60 0 0 {name=l84 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 300 0 0 {name=M24 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 300 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2020 300 2 0 {name=l86 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 430 0 0 {name=M25 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 330 2060 400 {}
C {lab_pin.sym} 2060 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 430 2 0 {name=l88 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 560 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 460 2060 530 {}
C {lab_pin.sym} 2060 560 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2020 560 2 0 {name=l90 lab=en}
T {off while clamped} 2170 535 0 0 0.2 0.2 {}
N 2060 590 2060 700 {}
N 1980 150 1980 220 {}
N 1980 220 2060 220 {}
N 2060 220 2060 270 {}
N 2180 150 2180 220 {}
N 2180 220 2060 220 {}
T {steering: 2u/1u, small enough
for little charge, wide enough
for headroom at the window ends} 2220 -40 0 0 0.2 0.2 {}
T {dump follower} 2500 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -400 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2480 -400 2 0 {name=l92 lab=fa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -270 0 0 {name=M31 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -370 2520 -300 {}
C {lab_pin.sym} 2520 -270 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2480 -270 2 0 {name=l94 lab=vctrl}
N 2520 -430 2520 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2680 -400 2 0 {name=l96 lab=fa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -270 0 0 {name=M32 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -370 2720 -300 {}
C {lab_pin.sym} 2720 -270 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2680 -270 2 0 {name=l98 lab=dump}
T {unity-gain pair
holds dump at vctrl} 2830 -295 0 0 0.2 0.2 {}
N 2720 -430 2720 -700 {}
C {lab_pin.sym} 2520 -350 0 0 {name=l99 lab=fa}
C {lab_pin.sym} 2720 -350 0 0 {name=l100 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -40 0 0 {name=M35 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -240 2520 -100 {}
N 2520 -100 2600 -100 {}
N 2600 -100 2600 -70 {}
N 2720 -240 2720 -100 {}
N 2720 -100 2600 -100 {}
N 2600 -10 2600 700 {}
C {lab_pin.sym} 2560 -40 2 0 {name=l101 lab=vbn}
C {lab_pin.sym} 2600 -40 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2820 200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l103 lab=dump}
N 2820 230 2820 700 {}
T {96 fF holds dump
during a pulse} 2860 180 0 0 0.2 0.2 {}
T {Clamps: cp_en low holds vctrl at vsearch (band search);
preset with cp_en high holds it at vpreset (fastest line)} -60 60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 180 2 0 {name=l104 lab=preset}
C {lab_pin.sym} -60 220 2 0 {name=l105 lab=cp_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 60 200 160 200 {}
C {lab_pin.sym} 240 200 0 0 {name=l106 lab=dis}
C {lab_pin.sym} 70 200 0 0 {name=l107 lab=en}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 340 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 320 2 0 {name=l108 lab=preset}
C {lab_pin.sym} -60 360 2 0 {name=l109 lab=cp_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 340 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
N 60 340 160 340 {}
C {lab_pin.sym} 240 340 0 0 {name=l110 lab=pren}
C {lab_pin.sym} 70 340 0 0 {name=l111 lab=pre}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 460 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 460 2 0 {name=l112 lab=cp_en}
C {lab_pin.sym} 240 460 0 0 {name=l113 lab=srch}
T {en = cp_en and not preset} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 2 0 {name=l114 lab=pre}
C {lab_pin.sym} 620 300 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 700 300 2 0 {name=l116 lab=pren}
C {lab_pin.sym} 740 300 0 0 {name=l117 lab=vdd}
N 620 270 620 240 {}
N 620 240 740 240 {}
N 740 240 740 270 {}
N 620 330 620 380 {}
N 620 380 740 380 {}
N 740 380 740 330 {}
C {lab_pin.sym} 620 240 0 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 620 380 0 0 {name=l119 lab=vpreset}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 300 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 2 0 {name=l120 lab=srch}
C {lab_pin.sym} 920 300 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1000 300 2 0 {name=l122 lab=cp_en}
C {lab_pin.sym} 1040 300 0 0 {name=l123 lab=vdd}
N 920 270 920 240 {}
N 920 240 1040 240 {}
N 1040 240 1040 270 {}
N 920 330 920 380 {}
N 920 380 1040 380 {}
N 1040 380 1040 330 {}
C {lab_pin.sym} 920 240 0 0 {name=l124 lab=vctrl}
C {lab_pin.sym} 920 380 0 0 {name=l125 lab=vsearch}
T {pass gates, pmos for the top of the window} 600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 320 0 0 {name=C1 model=cap_cmim w=14.14u l=14.14u m=1 spiceprefix=X}
N 3300 200 3300 290 {}
N 3300 350 3300 700 {}
T {200 um2, 0.3 pF: with icp from
the line replica, a = 0.03 to 0.2} 3340 300 0 0 0.2 0.2 {}
N -80 -700 2720 -700 {}
C {lab_pin.sym} -80 -700 2 0 {name=l126 lab=vdd}
N 1000 700 3300 700 {}
C {lab_pin.sym} 1000 700 2 0 {name=l127 lab=vss}
