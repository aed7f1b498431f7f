v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -760 -100 0 0 {name=p2 lab=en}
C {iopin.sym} -60 -20 0 0 {name=p3 lab=idp}
C {iopin.sym} 2870 -220 0 0 {name=p4 lab=vmid}
C {iopin.sym} 3650 0 0 0 {name=p5 lab=vc1}
C {iopin.sym} -760 -440 0 0 {name=p6 lab=vdd}
C {iopin.sym} -760 440 0 0 {name=p7 lab=vss}
N -760 -440 3650 -440 {lab=vdd}
N -760 440 3650 440 {lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -640 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -480 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -640 -100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
N -760 -300 -680 -300 {lab=clk}
N -600 -300 -520 -300 {lab=ck1}
C {lab_pin.sym} -560 -300 3 0 {name=l8 sig_type=std_logic lab=ck1}
N -440 -300 -360 -300 {lab=ck2}
C {lab_pin.sym} -400 -300 3 0 {name=l9 sig_type=std_logic lab=ck2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -320 -300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -280 -300 2 0 {name=l10 sig_type=std_logic lab=ck3}
T {x2 strong and x4 small keep ck2 sharp. With
an inv_4 on ck2 the rest point sat 0.4% higher} -500 -240 0 0 0.2 0.2 {}
N -760 -100 -680 -100 {lab=en}
C {lab_pin.sym} -600 -100 2 0 {name=l11 sig_type=std_logic lab=enb}
T {x1 and x2 clock both steering pairs,
so up and down switch on the same edges} -760 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP1 l=2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l12 sig_type=std_logic lab=idp}
C {lab_pin.sym} 20 -360 2 0 {name=l13 sig_type=std_logic lab=vdd}
T {5 units, 10 uA from the bias} 150 -372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=MP2 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -270 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {copies the steering switch} 150 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP3 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -180 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {copies the enable switch} 150 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MP4 l=0.5u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -90 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {5 cascodes} 150 -102 0 0 0.2 0.2 {}
N 20 -390 20 -440 {lab=vdd}
N 20 -330 20 -300 {lab=}
N 20 -240 20 -210 {lab=}
N 20 -150 20 -120 {lab=}
N 20 -60 20 -20 {lab=idp}
N 20 -20 -60 -20 {lab=idp}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -360 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -360 0 0 {name=l20 sig_type=std_logic lab=idp}
C {lab_pin.sym} 470 -360 2 0 {name=l21 sig_type=std_logic lab=vdd}
N 470 -390 470 -440 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 360 0 0 {name=MN1 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 390 470 440 {lab=vss}
C {lab_pin.sym} 470 360 2 0 {name=l22 sig_type=std_logic lab=vss}
N 470 -330 470 240 {lab=vcn}
N 470 240 470 330 {lab=vcn}
N 470 240 390 240 {lab=vcn}
N 390 240 390 360 {lab=vcn}
N 390 360 430 360 {lab=vcn}
C {lab_pin.sym} 390 240 1 0 {name=l23 sig_type=std_logic lab=vcn}
T {long diode, puts the
cascode sources about
0.2 V above vss} 600 348 0 0 0.2 0.2 {}
T {one unit} 600 -372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -360 0 0 {name=MP6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -390 920 -440 {lab=vdd}
C {lab_pin.sym} 920 -360 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN2 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 390 920 440 {lab=vss}
C {lab_pin.sym} 920 360 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 360 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 920 -330 920 -240 {lab=vcp}
N 920 -240 920 330 {lab=vcp}
N 920 -240 840 -240 {lab=vcp}
N 840 -240 840 -360 {lab=vcp}
N 840 -360 880 -360 {lab=vcp}
C {lab_pin.sym} 840 -240 1 0 {name=l27 sig_type=std_logic lab=vcp}
T {small diode, puts the
cascode sources about
0.15 V below vdd} 1050 -372 0 0 0.2 0.2 {}
T {copies MN1, one unit} 1050 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=MP7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -360 0 0 {name=l28 sig_type=std_logic lab=idp}
C {lab_pin.sym} 1320 -360 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {one unit} 1450 -372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -270 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -270 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -180 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -90 0 0 {name=MP10 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -90 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1320 -90 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 1320 -390 1320 -440 {lab=vdd}
N 1320 -330 1320 -300 {lab=}
N 1320 -240 1320 -210 {lab=}
N 1320 -150 1320 -120 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l36 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1320 360 2 0 {name=l37 sig_type=std_logic lab=vss}
T {one unit, long for matching} 1450 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 270 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 270 2 0 {name=l39 sig_type=std_logic lab=vss}
T {copies the steering switch} 1450 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 180 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 180 2 0 {name=l41 sig_type=std_logic lab=vss}
T {copies the enable switch} 1450 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 90 0 0 {name=MN6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l42 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1320 90 2 0 {name=l43 sig_type=std_logic lab=vss}
T {wide cascode, low gate drive} 1450 78 0 0 0.2 0.2 {}
N 1320 390 1320 440 {lab=vss}
N 1320 330 1320 300 {lab=}
N 1320 240 1320 210 {lab=}
N 1320 150 1320 120 {lab=}
N 1320 -60 1320 0 {lab=nbn}
N 1320 0 1320 60 {lab=nbn}
C {lab_pin.sym} 1320 0 2 0 {name=l44 sig_type=std_logic lab=nbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -360 0 0 {name=MP11 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -360 0 0 {name=l45 sig_type=std_logic lab=idp}
C {lab_pin.sym} 1920 -360 2 0 {name=l46 sig_type=std_logic lab=vdd}
T {two units, 4 uA each way} 2050 -372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -270 0 0 {name=MP12 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -270 0 0 {name=l47 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1920 -270 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {steers to vc1 while clk is low} 2050 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -180 0 0 {name=MP13 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -180 0 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1920 -180 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {enable} 2050 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -90 0 0 {name=MP14 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -90 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1920 -90 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {cascode, holds 1 percent to 0.35 V from vdd} 2050 -102 0 0 0.2 0.2 {}
N 1920 -390 1920 -440 {lab=vdd}
N 1920 -330 1920 -300 {lab=}
N 1920 -240 1920 -210 {lab=}
N 1920 -150 1920 -120 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 360 0 0 {name=MN7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 360 0 0 {name=l53 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1920 360 2 0 {name=l54 sig_type=std_logic lab=vss}
T {two units} 2050 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 270 0 0 {name=MN8 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 270 0 0 {name=l55 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1920 270 2 0 {name=l56 sig_type=std_logic lab=vss}
T {steers to vc1 while clk is high} 2050 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=MN9 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 180 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 180 2 0 {name=l58 sig_type=std_logic lab=vss}
T {enable} 2050 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 90 0 0 {name=MN10 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 90 0 0 {name=l59 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1920 90 2 0 {name=l60 sig_type=std_logic lab=vss}
T {cascode, holds 1 percent to 0.35 V} 2050 78 0 0 0.2 0.2 {}
N 1920 390 1920 440 {lab=vss}
N 1920 330 1920 300 {lab=}
N 1920 240 1920 210 {lab=}
N 1920 150 1920 120 {lab=}
N 1920 -60 1920 0 {lab=vc1}
N 1920 0 1920 60 {lab=vc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -270 0 0 {name=MP15 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=MP16 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -90 0 0 {name=MP17 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -270 0 0 {name=l61 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 2420 -270 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -180 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -180 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -90 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2420 -90 2 0 {name=l66 sig_type=std_logic lab=vdd}
N 1920 -315 2420 -315 {lab=xp}
N 2420 -315 2420 -300 {lab=xp}
N 2420 -240 2420 -210 {lab=}
N 2420 -150 2420 -120 {lab=}
C {lab_pin.sym} 2420 -60 3 0 {name=l67 sig_type=std_logic lab=vss}
T {dump side copies the vc1 side;
switches and cascodes are two units
like the mirrors, so each unit sees
the diode branch's drop} 2550 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 270 0 0 {name=MN11 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=MN12 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 90 0 0 {name=MN13 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 270 0 0 {name=l68 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 2420 270 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 180 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 180 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 90 0 0 {name=l72 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 90 2 0 {name=l73 sig_type=std_logic lab=vss}
N 1920 315 2420 315 {lab=xn}
N 2420 315 2420 300 {lab=xn}
N 2420 240 2420 210 {lab=}
N 2420 150 2420 120 {lab=}
C {lab_pin.sym} 2420 60 1 0 {name=l74 sig_type=std_logic lab=vdd}
N 1920 0 2970 0 {lab=vc1}
N 2970 0 3500 0 {lab=vc1}
N 3500 0 3650 0 {lab=vc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -120 0 0 {name=MP18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 120 0 0 {name=MN14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2930 -120 0 0 {name=l75 sig_type=std_logic lab=en}
C {lab_pin.sym} 2970 -120 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2930 120 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2970 120 2 0 {name=l78 sig_type=std_logic lab=vss}
N 2970 -90 2970 0 {lab=vc1}
N 2970 90 2970 0 {lab=vc1}
N 2970 -150 2970 -220 {lab=vmid}
N 2970 -220 2870 -220 {lab=vmid}
N 2970 150 2970 220 {lab=vmid}
N 2970 220 2870 220 {lab=vmid}
C {lab_pin.sym} 2870 220 0 0 {name=l79 sig_type=std_logic lab=vmid}
T {presets vc1 to vmid while en is low} 3100 -240 0 0 0.2 0.2 {}
T {No capacitor of its own: C1 (about 83 fF) is
the two trimmed cells' gates, these drains and
the route, which gives b = 2 K_t I_dp / C1 near
0.035 to 0.04. A cap_cmim loses 10% at the fast
corner, where the bias current already rises
most, and would widen b's spread over corners} 3540 40 0 0 0.2 0.2 {}
