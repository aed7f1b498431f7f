v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 80 -300 {}
N 160 -300 200 -300 {}
N 200 -300 240 -300 {}
N 200 -300 200 -500 {}
N 200 -500 240 -500 {}
N 320 -500 380 -500 {}
N 460 -500 520 -500 {}
N 320 -300 380 -300 {}
N 540 -300 600 -300 {}
N 600 -360 600 -240 {}
N 640 -410 640 -360 {}
N 640 -190 640 -240 {}
N 640 -330 640 -270 {}
N 640 -300 720 -300 {}
N 800 -300 860 -300 {}
N 940 -300 1010 -300 {}
N 0 300 80 300 {}
N 160 300 200 300 {}
N 200 300 240 300 {}
N 200 300 200 500 {}
N 200 500 240 500 {}
N 320 500 380 500 {}
N 460 500 520 500 {}
N 320 300 380 300 {}
N 540 300 600 300 {}
N 600 360 600 240 {}
N 640 410 640 360 {}
N 640 190 640 240 {}
N 640 330 640 270 {}
N 640 300 720 300 {}
N 800 300 860 300 {}
N 940 300 1010 300 {}
N 1190 -300 1220 -300 {}
N 1220 -300 1220 -40 {}
N 1220 -40 1260 -40 {}
N 1190 300 1240 300 {}
N 1240 300 1240 0 {}
N 1240 0 1260 0 {}
N 1380 0 1420 0 {}
N 1420 0 1420 80 {}
N 1420 80 1470 80 {}
N 1650 60 1720 60 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 300 0 0 {name=p2 lab=fb}
C {ipin.sym} 0 820 0 0 {name=p5 lab=vctrl}
C {ipin.sym} 0 860 0 0 {name=p6 lab=b0}
C {ipin.sym} 0 900 0 0 {name=p7 lab=b1}
C {ipin.sym} 0 940 0 0 {name=p8 lab=b2}
C {ipin.sym} 0 700 0 0 {name=p4 lab=rst}
C {ipin.sym} 0 740 0 0 {name=p11 lab=clr}
C {opin.sym} 1720 60 0 0 {name=p3 lab=miss}
C {iopin.sym} 0 1000 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 1040 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 120 -300 0 0 {name=xiref1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2: squares
the slow input} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 280 -500 0 0 {name=xiref2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 -500 0 0 {name=xiref6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_wire.sym} 360 -500 0 0 {name=l1 lab=ref_q}
C {lab_pin.sym} 520 -500 0 1 {name=l32 lab=ref_qb}
T {inv_2 pair: sharp copies, since the first
inverter's edge is too slow, and the second
drives a sample} 600 -515 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 280 -300 0 0 {name=xiref3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_4: drives the
stage's 4u/2u input} 240 -220 0 0 0.2 0.2 {}
C {xschem/dstage.sym} 460 -300 0 0 {name=xwref}
C {lab_pin.sym} 420 -240 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 447 -240 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 473 -240 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 500 -240 0 0 {name=l5 lab=b2}
C {lab_pin.sym} 440 -360 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 480 -360 0 1 {name=l7 lab=vss}
T {one line stage on vctrl and the band} 400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -360 0 0 {name=Mref1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -240 0 0 {name=Mref2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -410 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 640 -190 0 1 {name=l9 lab=vss}
T {4u/2u at 0.26u as a line
stage's input, so the
replica sees the line's load} 730 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 -300 0 0 {name=xiref4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -300 0 0 {name=xiref5 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2 pair: squares
the starved edge} 730 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 120 300 0 0 {name=xifb1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2: squares
the slow input} 80 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 280 500 0 0 {name=xifb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 500 0 0 {name=xifb6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_wire.sym} 360 500 0 0 {name=l10 lab=fb_q}
C {lab_pin.sym} 520 500 0 1 {name=l33 lab=fb_qb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 280 300 0 0 {name=xifb3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_4: drives the
stage's 4u/2u input} 240 180 0 0 0.2 0.2 {}
C {xschem/dstage.sym} 460 300 0 0 {name=xwfb}
C {lab_pin.sym} 420 360 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 447 360 0 0 {name=l12 lab=b0}
C {lab_pin.sym} 473 360 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 500 360 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 440 240 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 480 240 0 1 {name=l16 lab=vss}
T {matched copy on fb} 400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 0 {name=Mfb1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=Mfb2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 410 0 1 {name=l18 lab=vss}
T {4u/2u at 0.26u as a line
stage's input, so the
replica sees the line's load} 730 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 760 300 0 0 {name=xifb4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 300 0 0 {name=xifb5 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_2 pair: squares
the starved edge} 730 230 0 0 0.2 0.2 {}
C {lab_wire.sym} 980 -300 0 0 {name=l20 lab=ref_w}
C {lab_wire.sym} 980 300 0 0 {name=l21 lab=fb_w}
T {The window runs from a data pin's edge to the
delayed edge on the other side's clock pin, less
the flip-flop's setup time. Every flip-flop input
is a squared edge: with 300 ps edges a sample
could sit in the master for 300 ps before resolving.} 300 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 0 0 0 {name=xarm VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 -20 0 0 {name=l34 lab=ref_n}
C {lab_pin.sym} 940 20 0 0 {name=l35 lab=fb_n}
C {lab_pin.sym} 1060 0 0 1 {name=l36 lab=armed}
T {While ref and fb are both
low, both samples reset
to no miss.} 960 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 -280 0 0 {name=l22 lab=fb_qb}
C {lab_pin.sym} 1010 -260 0 0 {name=l23 lab=armed}
C {lab_pin.sym} 1010 320 0 0 {name=l24 lab=ref_qb}
C {lab_pin.sym} 1010 340 0 0 {name=l25 lab=armed}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 -280 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 320 0 0 {name=xearly VDD=vdd VSS=vss prefix=sg13g2_ }
T {late: fb not yet high
at the delayed ref edge} 1020 -230 0 0 0.2 0.2 {}
T {early: ref not yet high
at the delayed fb edge} 1020 370 0 0 0.2 0.2 {}
C {lab_wire.sym} 1220 -150 0 0 {name=l26 lab=late}
C {lab_wire.sym} 1240 170 0 0 {name=l27 lab=early}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1320 0 0 0 {name=xany VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 40 0 0 {name=l28 lab=rst}
C {lab_wire.sym} 1420 40 0 0 {name=l29 lab=hold_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1560 60 0 0 {name=xflag VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1470 40 0 0 {name=l30 lab=clr}
C {lab_pin.sym} 1470 60 0 0 {name=l31 lab=vdd}
T {Only the rising edge of clr clears the flag. A miss
holds RESET_B low from its comparison until ref and
fb are both low (about 0.4 T), so a clear in that
time leaves the flag set, and rst holds it set.} 1300 130 0 0 0.2 0.2 {}
C {lab_wire.sym} 180 -300 0 0 {name=l60 lab=ref_n}
C {lab_wire.sym} 180 300 0 0 {name=l61 lab=fb_n}
T {armed from the first inverters: at the
shortest window (fast, band 0) the flip-flops
must leave reset well before the delayed edge} 900 40 0 0 0.2 0.2 {}
