v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -40 0 0 {name=p1 lab=in}
C {opin.sym} 1160 -75 0 0 {name=p2 lab=out}
C {ipin.sym} -560 200 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -560 420 0 0 {name=p4 lab=b0}
C {ipin.sym} -560 460 0 0 {name=p5 lab=b1}
C {ipin.sym} -560 500 0 0 {name=p6 lab=b2}
C {iopin.sym} -560 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -560 620 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 1 {name=M6 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 160 0 1 {name=M5 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -270 -400 130 {}
N -400 -330 -400 -420 {}
N -400 190 -400 280 {}
C {lab_pin.sym} -400 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -400 160 0 0 {name=l2 lab=vss}
N -360 -300 -320 -300 {}
N -320 -300 -320 -210 {}
N -320 -210 -400 -210 {}
C {lab_pin.sym} -400 -150 0 0 {name=l3 lab=vp}
N -560 200 -360 200 {}
N -360 200 -360 160 {}
T {1/16 of M7: the PMOS starve
gate follows vctrl; a smaller
mirror lags a vctrl step} -520 -340 0 0 0.25 0.25 {}
T {1/16 of M3} -520 220 0 0 0.25 0.25 {}
N -400 -420 200 -420 {}
C {lab_pin.sym} -400 -420 2 0 {name=l4 lab=vdd}
N -560 -480 -520 -480 {}
C {lab_pin.sym} -520 -480 0 0 {name=l5 lab=vdd}
N -560 620 -520 620 {}
C {lab_pin.sym} -520 620 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.26u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M8 l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3 l=0.26u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 150 0 0 {name=M4 l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -330 20 -420 {}
N 180 -330 180 -420 {}
N 20 -270 20 -180 {}
N 180 -270 180 -270 {}
N 180 -270 20 -270 {}
N 20 -120 20 -30 {}
N 20 30 20 120 {}
N 180 120 180 120 {}
N 180 120 20 120 {}
N 20 180 20 280 {}
N 180 180 180 280 {}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 -300 2 0 {name=l13 lab=vp}
C {lab_pin.sym} 140 -300 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 140 150 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} -20 150 2 0 {name=l16 lab=vctrl}
C {lab_pin.sym} 20 -250 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 20 50 0 0 {name=l18 lab=sn}
N -560 -40 -80 -40 {}
N -80 -40 -80 -150 {}
N -80 -150 -20 -150 {}
N -80 -40 -80 0 {}
N -80 0 -20 0 {}
T {floor: sets the slow end
at vctrl = 0.35 V} 220 -340 0 0 0.25 0.25 {}
T {min L: the switch pair adds
little gate load to the
previous stage} 40 -200 0 0 0.25 0.25 {}
T {} -200 60 0 0 0.25 0.25 {}
T {floor: long and narrow,
a small current that
sets the slow end} 200 300 0 0 0.25 0.25 {}
T {2x min L for flicker; with M7 and
the pair, sets band 0 fast enough
for 600 MHz at slow once drawn} -120 300 0 0 0.25 0.25 {}
N 20 -120 20 -75 {}
N 20 -75 1160 -75 {}
C {sg13g2_pr/cap_cmim.sym} 340 20 0 0 {name=C1 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 340 -75 340 -10 {}
N 340 50 340 120 {}
C {sg13g2_pr/cap_cmim.sym} 460 20 0 0 {name=C2 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 460 -75 460 -10 {}
N 460 50 460 120 {}
C {sg13g2_pr/cap_cmim.sym} 560 20 0 0 {name=C3 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 560 -75 560 -10 {}
N 560 50 560 120 {}
C {sg13g2_pr/cap_cmim.sym} 700 20 0 0 {name=C4 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 700 -75 700 -10 {}
N 700 50 700 120 {}
C {sg13g2_pr/cap_cmim.sym} 800 20 0 0 {name=C5 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 800 -75 800 -10 {}
N 800 50 800 120 {}
C {sg13g2_pr/cap_cmim.sym} 900 20 0 0 {name=C6 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 900 -75 900 -10 {}
N 900 50 900 120 {}
C {sg13g2_pr/cap_cmim.sym} 1000 20 0 0 {name=C7 model=cap_cmim w=3.05u l=3.05u m=1 spiceprefix=X}
N 1000 -75 1000 -10 {}
N 1000 50 1000 120 {}
T {} 200 80 0 0 0.25 0.25 {}
N 340 120 340 170 {}
N 460 120 560 120 {}
N 700 120 1000 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 120 340 170 {}
N 340 230 340 280 {}
C {lab_pin.sym} 340 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 300 200 2 0 {name=l20 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=M21 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 120 460 170 {}
N 460 230 460 280 {}
C {lab_pin.sym} 460 200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l22 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M22 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 120 800 170 {}
N 800 230 800 280 {}
C {lab_pin.sym} 800 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 760 200 2 0 {name=l24 lab=b2}
N -560 420 -500 420 {}
C {lab_pin.sym} -500 420 0 0 {name=l25 lab=b0}
N -560 460 -500 460 {}
C {lab_pin.sym} -500 460 0 0 {name=l26 lab=b1}
N -560 500 -500 500 {}
C {lab_pin.sym} -500 500 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 340 150 0 0 {name=l28 lab=cb0}
C {lab_pin.sym} 460 150 0 0 {name=l29 lab=cb1}
C {lab_pin.sym} 800 150 0 0 {name=l30 lab=cb2}
N -400 280 820 280 {}
C {lab_pin.sym} -400 280 2 0 {name=l31 lab=vss}
T {7 units of 3.05u square (14 fF):
bands step by one unit} 1080 -40 0 0 0.25 0.25 {}
T {switches on the bottom plate
so each cap swings rail to rail;
width in step with its units} 880 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 20 0 0 {name=MK0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 20 0 0 {name=MK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 20 0 0 {name=MK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -10 1280 -40 {}
N 1280 50 1280 80 {}
N 1420 -10 1420 -40 {}
N 1420 50 1420 80 {}
N 1560 -10 1560 -40 {}
N 1560 50 1560 80 {}
C {lab_pin.sym} 1280 -40 0 0 {name=l40 lab=cb0}
C {lab_pin.sym} 1280 80 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1240 20 0 0 {name=l42 lab=b0}
C {lab_pin.sym} 1280 20 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -40 0 0 {name=l44 lab=cb1}
C {lab_pin.sym} 1420 80 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1380 20 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 1420 20 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1560 -40 0 0 {name=l48 lab=cb2}
C {lab_pin.sym} 1560 80 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1520 20 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1560 20 2 0 {name=l51 lab=vdd}
T {plate keepers, on while their band is off:
an off plate rests at the output's level, so the
first falling edge after the line rests high does
not pull it below ground and through its switch.
Minimum size: each adds about 0.3 fF of junction
to the output, so only the stages that rest high
(odd stages) carry them} 1240 120 0 0 0.25 0.25 {}
