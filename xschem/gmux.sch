v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 260 -300 {}
N 0 300 260 300 {}
N 0 0 100 0 {}
N 100 0 120 0 {}
N 100 0 100 -220 {}
N 100 -220 340 -220 {}
N 200 0 260 0 {}
N 260 0 260 180 {}
N 260 180 340 180 {}
N 320 -180 340 -180 {}
N 320 220 340 220 {}
N 380 -300 520 -300 {}
N 260 -300 260 -320 {}
N 520 -300 520 -220 {}
N 520 -220 560 -220 {}
N 380 300 520 300 {}
N 260 300 260 280 {}
N 520 300 520 220 {}
N 520 220 560 220 {}
N 460 -200 560 -200 {}
N 460 200 560 200 {}
N 540 -180 560 -180 {}
N 540 180 560 180 {}
N 740 -200 760 -200 {}
N 740 200 760 200 {}
N 740 -220 870 -220 {}
N 740 220 780 220 {}
N 850 -260 870 -260 {}
N 850 -180 870 -180 {}
N 850 -140 870 -140 {}
N 850 180 870 180 {}
N 850 260 870 260 {}
N 850 300 870 300 {}
N 1030 -200 1070 -200 {}
N 1070 -200 1070 20 {}
N 1070 20 1110 20 {}
N 1030 240 1070 240 {}
N 1070 240 1070 20 {}
N 1190 20 1300 20 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in0}
C {ipin.sym} 0 300 0 0 {name=p2 lab=in1}
C {ipin.sym} 0 0 0 0 {name=p3 lab=sel}
C {opin.sym} 1300 20 0 0 {name=p4 lab=out}
C {iopin.sym} 0 440 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 480 0 1 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -280 0 0 {name=l21 lab=in1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 320 0 0 {name=l22 lab=in0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 160 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 240 0 0 0 {name=l1 lab=selb}
C {lab_pin.sym} 320 -180 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l3 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 -200 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 200 2 1 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 440 -300 0 0 {name=l4 lab=ck0}
C {lab_wire.sym} 440 300 0 0 {name=l5 lab=ck1}
C {lab_wire.sym} 520 -200 0 0 {name=l6 lab=d0}
C {lab_wire.sym} 520 200 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 540 -180 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 540 180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l10 lab=en1}
C {lab_pin.sym} 760 200 0 1 {name=l11 lab=spare_qb}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 950 -200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 950 240 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 820 -220 0 0 {name=l12 lab=en0}
C {lab_pin.sym} 780 220 0 1 {name=l13 lab=spare_q}
C {lab_pin.sym} 870 220 0 0 {name=l23 lab=en1}
C {lab_pin.sym} 850 -260 0 0 {name=l14 lab=in0}
C {lab_pin.sym} 850 -180 0 0 {name=l15 lab=en1}
C {lab_pin.sym} 850 -140 0 0 {name=l16 lab=in1}
C {lab_pin.sym} 850 180 0 0 {name=l17 lab=in1}
C {lab_pin.sym} 850 260 0 0 {name=l18 lab=en0}
C {lab_pin.sym} 850 300 0 0 {name=l19 lab=in0}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1150 20 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1070 100 0 1 {name=l20 lab=outb}
T {cell supplies} 40 448 0 0 0.2 0.2 {}
T {both inputs low, one nor
input on each} 240 -390 0 0 0.2 0.2 {}
T {same, pins swapped} 240 350 0 0 0.2 0.2 {}
T {minimum,
sel is slow} 110 35 0 0 0.2 0.2 {}
T {minimum, enable path
has the common low phase} 400 -150 0 0 0.2 0.2 {}

T {both enables come from this flop, so they
move together while both inputs are low and
can never disagree when sel moves at the edge} 570 -300 0 0 0.2 0.2 {}
T {load copy only: ck1 and d1 see what
ck0 and d0 see, its outputs are open} 570 255 0 0 0.2 0.2 {}
T {swapped copies in parallel, so
each clock sees the same stacks} 880 -320 0 0 0.2 0.2 {}
T {swapped copies in parallel, so
each clock sees the same stacks} 880 340 0 0 0.2 0.2 {}
T {x2 drive for the gate
and wire after it} 1110 -40 0 0 0.2 0.2 {}
