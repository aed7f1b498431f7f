v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 80 -300 {}
N 160 -300 200 -300 {}
N 200 -300 240 -300 {}
N 200 -300 200 -420 {}
N 200 -420 240 -420 {}
N 320 -420 380 -420 {}
N 320 -300 380 -300 {}
N 540 -300 600 -300 {}
N 600 -360 600 -300 {}
N 600 -300 600 -240 {}
N 640 -390 640 -410 {}
N 640 -390 640 -360 {}
N 640 -210 640 -190 {}
N 640 -240 640 -210 {}
N 640 -330 640 -300 {}
N 640 -300 640 -270 {}
N 640 -300 720 -300 {}
N 800 -300 840 -300 {}
N 840 -300 860 -300 {}
N 840 -300 840 -420 {}
N 840 -420 860 -420 {}
N 0 300 80 300 {}
N 160 300 200 300 {}
N 200 300 240 300 {}
N 200 300 200 420 {}
N 200 420 240 420 {}
N 320 420 380 420 {}
N 320 300 380 300 {}
N 540 300 600 300 {}
N 600 240 600 300 {}
N 600 300 600 360 {}
N 640 210 640 190 {}
N 640 210 640 240 {}
N 640 390 640 410 {}
N 640 360 640 390 {}
N 640 270 640 300 {}
N 640 300 640 330 {}
N 640 300 720 300 {}
N 800 300 840 300 {}
N 840 300 860 300 {}
N 840 300 840 420 {}
N 840 420 860 420 {}
N 940 -420 980 -420 {}
N 1060 -420 1100 -420 {}
N 940 420 980 420 {}
N 940 -300 1010 -300 {}
N 940 300 1010 300 {}
N 1190 -300 1220 -300 {}
N 1220 -300 1220 -20 {}
N 1220 -20 1260 -20 {}
N 1190 300 1240 300 {}
N 1240 300 1240 20 {}
N 1240 20 1260 20 {}
N 1380 0 1420 0 {}
N 1500 0 1600 0 {}
N 1600 0 1710 0 {}
N 1710 -100 1710 -20 {}
N 1710 100 1710 20 {}
N 2110 -100 2110 -20 {}
N 2110 100 2110 20 {}
N 1890 -20 1940 -20 {}
N 2060 0 2110 0 {}
N 1940 140 1940 20 {}
N 2510 -100 2510 -20 {}
N 2510 100 2510 20 {}
N 2290 -20 2340 -20 {}
N 2460 0 2510 0 {}
N 2340 140 2340 20 {}
N 2910 -100 2910 -20 {}
N 2910 100 2910 20 {}
N 2690 -20 2740 -20 {}
N 2860 0 2910 0 {}
N 2740 140 2740 20 {}
N 3310 -100 3310 -20 {}
N 3310 100 3310 20 {}
N 3090 -20 3140 -20 {}
N 3260 0 3310 0 {}
N 3140 140 3140 20 {}
N 3710 -100 3710 -20 {}
N 3710 100 3710 20 {}
N 3490 -20 3540 -20 {}
N 3660 0 3710 0 {}
N 3540 140 3540 20 {}
N 4110 -100 4110 -20 {}
N 4110 100 4110 20 {}
N 3890 -20 3940 -20 {}
N 4060 0 4110 0 {}
N 3940 140 3940 20 {}
N 4510 -100 4510 -20 {}
N 4510 100 4510 20 {}
N 4290 -20 4340 -20 {}
N 4460 0 4510 0 {}
N 4340 140 4340 20 {}
N 4690 -20 4800 -20 {}
N 1640 -100 1710 -100 {}
N 1710 -100 2110 -100 {}
N 2110 -100 2510 -100 {}
N 2510 -100 2910 -100 {}
N 2910 -100 3310 -100 {}
N 3310 -100 3710 -100 {}
N 3710 -100 4110 -100 {}
N 4110 -100 4510 -100 {}
N 1640 100 1710 100 {}
N 1710 100 2110 100 {}
N 2110 100 2510 100 {}
N 2510 100 2910 100 {}
N 2910 100 3310 100 {}
N 3310 100 3710 100 {}
N 3710 100 4110 100 {}
N 4110 100 4510 100 {}
N 1600 140 1940 140 {}
N 1940 140 2340 140 {}
N 2340 140 2740 140 {}
N 2740 140 3140 140 {}
N 3140 140 3540 140 {}
N 3540 140 3940 140 {}
N 3940 140 4340 140 {}
N 1600 0 1600 140 {}
N 0 700 80 700 {}
N 160 700 220 700 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 300 0 0 {name=p2 lab=fb}
C {ipin.sym} 0 820 0 0 {name=p5 lab=vctrl}
C {ipin.sym} 0 860 0 0 {name=p6 lab=b0}
C {ipin.sym} 0 900 0 0 {name=p7 lab=b1}
C {ipin.sym} 0 940 0 0 {name=p8 lab=b2}
C {ipin.sym} 0 700 0 0 {name=p4 lab=rst}
C {opin.sym} 4800 -20 0 0 {name=p3 lab=lock}
C {iopin.sym} 0 1000 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 1040 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 120 -300 0 0 {name=xiref1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2: squares
the slow input} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 280 -420 0 0 {name=xiref2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 380 -420 0 1 {name=l1 lab=ref_q}
T {sharp copy for the
other side's sample} 250 -470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 280 -300 0 0 {name=xiref3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_4: drives the
stage's 4u/2u input} 240 -270 0 0 0.2 0.2 {}
C {xschem/dstage.sym} 460 -300 0 0 {name=xwref}
C {lab_pin.sym} 420 -240 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 447 -240 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 473 -240 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 500 -240 0 0 {name=l5 lab=b2}
C {lab_pin.sym} 440 -360 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 480 -360 0 1 {name=l7 lab=vss}
T {one line stage on vctrl and the band} 400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -360 0 0 {name=Mref1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -240 0 0 {name=Mref2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -410 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 640 -190 0 1 {name=l9 lab=vss}
T {4u/2u at 0.26u as a line
stage's input, so the
replica sees the line's load} 730 -375 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 -300 0 0 {name=xiref4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -300 0 0 {name=xiref5 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2 pair: squares
the starved edge} 730 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 120 300 0 0 {name=xifb1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2: squares
the slow input} 80 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 280 420 0 0 {name=xifb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 380 420 0 1 {name=l10 lab=fb_q}
T {sharp copy for the
other side's sample} 250 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 280 300 0 0 {name=xifb3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_4: drives the
stage's 4u/2u input} 240 330 0 0 0.2 0.2 {}
C {xschem/dstage.sym} 460 300 0 0 {name=xwfb}
C {lab_pin.sym} 420 360 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 447 360 0 0 {name=l12 lab=b0}
C {lab_pin.sym} 473 360 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 500 360 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 440 240 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 480 240 0 1 {name=l16 lab=vss}
T {matched copy on fb} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 0 {name=Mfb1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=Mfb2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 410 0 1 {name=l18 lab=vss}
T {4u/2u at 0.26u as a line
stage's input, so the
replica sees the line's load} 730 225 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 300 0 0 {name=xifb4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 300 0 0 {name=xifb5 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2 pair: squares
the starved edge} 730 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 -420 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1020 -420 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1100 -420 0 1 {name=l19 lab=count_clk}
T {counter clock: eight flip-flops,
so inv_4 then inv_8} 880 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 420 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
T {dummy: same load on fb_an} 880 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 980 -300 0 0 {name=l20 lab=ref_w}
C {lab_wire.sym} 980 300 0 0 {name=l21 lab=fb_w}
C {lab_pin.sym} 1010 -280 0 0 {name=l22 lab=fb_q}
C {lab_pin.sym} 1010 -260 0 0 {name=l23 lab=rst_n}
C {lab_pin.sym} 1010 320 0 0 {name=l24 lab=ref_q}
C {lab_pin.sym} 1010 340 0 0 {name=l25 lab=rst_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 -280 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 320 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1190 -280 0 1 {name=l26 lab=fb_ok_n}
C {lab_pin.sym} 1190 320 0 1 {name=l27 lab=ref_ok_n}
T {fb has risen by the delayed ref edge} 1020 -230 0 0 0.2 0.2 {}
T {ref is still high at the delayed fb edge} 1020 210 0 0 0.2 0.2 {}
T {The flip-flop's setup time (about 70 ps at typ)
comes off each side of the window, and three gates
after the stage give most of it back. Every flip-flop
input is a squared edge: with 300 ps edges a sample
could sit in the master for 300 ps before resolving.} 300 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1320 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1460 0 0 0 {name=x4b VDD=vdd VSS=vss prefix=sg13g2_ }
T {good drives
eight inputs} 1300 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 1550 0 0 0 {name=l28 lab=good}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 0 0 0 {name=xs0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1890 0 0 1 {name=l29 lab=s0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2200 0 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2000 0 0 0 {name=xa1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2290 0 0 1 {name=l30 lab=s1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2600 0 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 0 0 0 {name=xa2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2690 0 0 1 {name=l31 lab=s2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 0 0 0 {name=xs3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2800 0 0 0 {name=xa3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3090 0 0 1 {name=l32 lab=s3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3400 0 0 0 {name=xs4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3200 0 0 0 {name=xa4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3490 0 0 1 {name=l33 lab=s4_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3800 0 0 0 {name=xs5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3600 0 0 0 {name=xa5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3890 0 0 1 {name=l34 lab=s5_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 4200 0 0 0 {name=xs6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4000 0 0 0 {name=xa6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 4290 0 0 1 {name=l35 lab=s6_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 4600 0 0 0 {name=xs7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 0 0 0 {name=xa7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 4690 0 0 1 {name=l36 lab=s7_n}
C {lab_pin.sym} 1640 -100 0 0 {name=l37 lab=count_clk}
C {lab_pin.sym} 1640 100 0 0 {name=l38 lab=rst_n}
T {Eight good cycles in a row raise lock; one miss clears every bit.
The counter steps on the falling window edge, after both samples.} 1700 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 700 0 1 {name=l39 lab=rst_n}
