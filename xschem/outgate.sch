v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -140 100 -140 {}
N 100 -140 640 -140 {}
N 100 -140 100 -60 {}
N 100 -60 160 -60 {}
N 0 140 140 140 {}
N 0 180 140 180 {}
N 240 -60 280 -60 {}
N 280 -60 280 -20 {}
N 280 -20 330 -20 {}
N 0 0 330 0 {}
N 260 160 280 160 {}
N 280 160 280 140 {}
N 280 140 280 20 {}
N 280 20 330 20 {}
N 280 140 620 140 {}
N 620 140 620 60 {}
N 620 60 680 60 {}
N 510 0 530 0 {}
N 640 -140 640 -20 {}
N 640 -20 680 -20 {}
N 510 -20 600 -20 {}
N 600 -20 600 20 {}
N 600 20 680 20 {}
N 800 20 900 20 {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 0 0 0 {name=p2 lab=en}
C {ipin.sym} 0 140 0 0 {name=p3 lab=force}
C {ipin.sym} 0 180 0 0 {name=p7 lab=preset}
C {opin.sym} 900 20 0 0 {name=p4 lab=out}
C {iopin.sym} 0 280 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 320 0 1 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -60 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 160 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 320 -20 0 0 {name=l1 lab=clkb}
C {lab_wire.sym} 450 140 0 0 {name=l2 lab=forceb}
C {lab_pin.sym} 530 0 0 1 {name=l3 lab=gateb}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 740 20 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 580 -20 0 0 {name=l4 lab=gate}
T {cell supplies} 40 288 0 0 0.2 0.2 {}
T {minimum, flip-flop
clock only} 160 -130 0 0 0.2 0.2 {}
T {minimum, one gate
and a reset} 160 200 0 0 0.2 0.2 {}
T {takes en on the falling clk edge,
so gate moves only while clk is low} 320 50 0 0 0.2 0.2 {}
T {x2 drive for the buffer's
first stage} 700 -80 0 0 0.2 0.2 {}
