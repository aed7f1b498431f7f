v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -80 -100 0 0 {name=p2 lab=arm}
C {ipin.sym} -80 120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -80 400 0 0 {name=p4 lab=b0}
C {ipin.sym} -80 440 0 0 {name=p5 lab=b1}
C {ipin.sym} -80 480 0 0 {name=p6 lab=b2}
C {ipin.sym} -80 600 0 0 {name=p7 lab=clr}
C {ipin.sym} -80 640 0 0 {name=p8 lab=preset}
C {iopin.sym} -80 760 0 0 {name=p9 lab=vdd}
C {iopin.sym} -80 800 0 0 {name=p10 lab=vss}
C {opin.sym} 2420 20 0 0 {name=p11 lab=live}
C {opin.sym} 2420 340 0 0 {name=p12 lab=flag}
N -80 120 -20 120 {}
C {lab_pin.sym} -20 120 0 1 {name=l1 lab=vctrl}
N -80 400 -20 400 {}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=b0}
N -80 440 -20 440 {}
C {lab_pin.sym} -20 440 0 1 {name=l3 lab=b1}
N -80 480 -20 480 {}
C {lab_pin.sym} -20 480 0 1 {name=l4 lab=b2}
N -80 600 -20 600 {}
C {lab_pin.sym} -20 600 0 1 {name=l5 lab=clr}
N -80 640 -20 640 {}
C {lab_pin.sym} -20 640 0 1 {name=l6 lab=preset}
N -80 760 -20 760 {}
C {lab_pin.sym} -20 760 0 1 {name=l7 lab=vdd}
N -80 800 -20 800 {}
C {lab_pin.sym} -20 800 0 1 {name=l8 lab=vss}
N -80 -300 0 -300 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 -300 0 0 {name=xin1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 80 -300 120 -300 {}
C {lab_wire.sym} 100 -300 0 0 {name=w1 lab=ref_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 160 -300 0 0 {name=xin2 VDD=vdd VSS=vss prefix=sg13g2_ }
T {inv_1 pair: squares ref\nwith a light load on it} 0 -380 0 0 0.2 0.2 {}
N 200 -300 880 -300 {}
C {lab_wire.sym} 560 -300 0 0 {name=w2 lab=ref_q}
N 200 -300 200 -200 {}
N 200 -200 240 -200 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 280 -200 0 0 {name=xdel1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 320 -200 360 -200 {}
C {lab_wire.sym} 340 -200 0 0 {name=w3 lab=del1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 -200 0 0 {name=xdel2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 440 -200 480 -200 {}
C {lab_wire.sym} 460 -200 0 0 {name=w4 lab=del2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -200 0 0 {name=xdel3 VDD=vdd VSS=vss prefix=sg13g2_ }
N 560 -200 600 -200 {}
C {lab_wire.sym} 580 -200 0 0 {name=w5 lab=del3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -200 0 0 {name=xdel4 VDD=vdd VSS=vss prefix=sg13g2_ }
N 680 -200 720 -200 {}
C {lab_wire.sym} 700 -200 0 0 {name=w6 lab=del4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 -200 0 0 {name=xdel5 VDD=vdd VSS=vss prefix=sg13g2_ }
N 800 -200 840 -200 {}
N 840 -200 840 -260 {}
N 840 -260 880 -260 {}
C {lab_wire.sym} 840 -230 0 0 {name=w8 lab=del5}
T {two delay gates and three inverters: the refill\npulse lasts about 340 ps at typ and 470 ps at\nslow, under the 500 ps high phase of a 30%\nreference at 600 MHz} 280 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 960 -260 0 0 {name=xpre VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 880 -220 0 0 {name=l9 lab=arm_n}
T {refill while the pulse is high\nor while disarmed} 900 -340 0 0 0.2 0.2 {}
N -80 -100 0 -100 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 -100 0 0 {name=xarm VDD=vdd VSS=vss prefix=sg13g2_ }
N 80 -100 120 -100 {}
C {lab_pin.sym} 120 -100 0 1 {name=l10 lab=arm_n}
N 1040 -260 1060 -260 {}
N 1060 -260 1060 -160 {}
N 1060 -160 1080 -160 {}
C {lab_wire.sym} 1060 -210 0 0 {name=w9 lab=pre_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=Mpre l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 -160 0 1 {name=l12 lab=vdd}
T {wide: refills the largest\nband within the pulse\nafter a long stop} 1140 -260 0 0 0.2 0.2 {}
N 1120 -130 1120 0 {}
N 1120 0 2000 0 {}
C {lab_wire.sym} 1300 0 0 0 {name=w10 lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 30 0 0 {name=Msw l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=vss}
T {about 1/7 of the stage's\nswitch M2, kept so the\nmirror sees its drop} 880 10 0 0 0.2 0.2 {}
N 1120 60 1120 90 {}
C {lab_wire.sym} 1120 75 0 0 {name=w11 lab=sn}
N 1120 90 1260 90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=Mmir l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 1120 120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l17 lab=vss}
T {half a finger of the stage's\nstarve M3: 1/8 of its\ncurrent on vctrl} 900 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=Mflr l=1u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1260 120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 150 0 1 {name=l20 lab=vss}
T {1/8 of the\nstage's floor M4} 1200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 40 0 0 {name=Cfix model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
N 1380 0 1380 10 {}
C {lab_pin.sym} 1380 70 0 1 {name=l21 lab=vss}
T {0.8 of a unit: stands for the\nstage's fixed load, so band 0\nat slow and band 7 at fast\nboth time out near 2T} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 40 0 0 {name=Cu1 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1500 0 1500 10 {}
N 1500 70 1500 70 {}
N 1500 70 1500 100 {}
C {lab_wire.sym} 1500 85 0 0 {name=w21 lab=cb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 130 0 0 {name=Ms0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1500 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1500 160 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 40 0 0 {name=Cu2 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1600 0 1600 10 {}
C {sg13g2_pr/cap_cmim.sym} 1660 40 0 0 {name=Cu3 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1660 0 1660 10 {}
N 1600 70 1660 70 {}
N 1600 70 1600 100 {}
C {lab_wire.sym} 1600 85 0 0 {name=w23 lab=cb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 130 0 0 {name=Ms1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 130 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1600 130 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1600 160 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 40 0 0 {name=Cu4 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1760 0 1760 10 {}
C {sg13g2_pr/cap_cmim.sym} 1820 40 0 0 {name=Cu5 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1820 0 1820 10 {}
C {sg13g2_pr/cap_cmim.sym} 1880 40 0 0 {name=Cu6 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1880 0 1880 10 {}
C {sg13g2_pr/cap_cmim.sym} 1940 40 0 0 {name=Cu7 model=cap_cmim w=5.83u l=5.83u m=1 spiceprefix=X}
N 1940 0 1940 10 {}
N 1760 70 1940 70 {}
N 1760 70 1760 100 {}
C {lab_wire.sym} 1760 85 0 0 {name=w27 lab=cb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 130 0 0 {name=Ms2 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l28 lab=b2}
C {lab_pin.sym} 1760 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1760 160 0 1 {name=l30 lab=vss}
T {seven units of 5.83u square (51 fF), binary as\nthe stage's band caps, so the time-out scales with\nthe band as the line does; with 1/8 of the stage's\ncurrent that is about 2T in lock. Switches on the\nbottom plate as in dstage} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2040 0 0 0 {name=xcmp VDD=vdd VSS=vss prefix=sg13g2_ }
T {trips near vdd/2, where\nthe stage's own output\nswitches} 1980 -80 0 0 0.2 0.2 {}
N 2080 0 2140 0 {}
C {lab_wire.sym} 2110 0 0 0 {name=w40 lab=late}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 2200 20 0 0 {name=xlive VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2140 40 0 0 {name=l31 lab=arm}
N 2260 20 2420 20 {}
T {and2_2: live drives htd,\npfd, pumps and the gate} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2200 200 0 0 {name=xset VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2140 180 0 0 {name=l32 lab=live}
C {lab_pin.sym} 2140 220 0 0 {name=l33 lab=flag}
N 2260 200 2300 200 {}
C {lab_pin.sym} 2300 200 0 1 {name=l34 lab=flag_n}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2200 340 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2140 300 0 0 {name=l35 lab=clr}
C {lab_pin.sym} 2140 340 0 0 {name=l36 lab=preset}
C {lab_pin.sym} 2140 380 0 0 {name=l37 lab=flag_n}
N 2260 340 2420 340 {}
T {NOR latch: live sets it,\nclr or preset clears it,\nand the clear wins} 2160 420 0 0 0.2 0.2 {}
