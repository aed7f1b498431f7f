v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=en}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=force}
C {opin.sym} -600 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 -200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -260 -200 0 0 {name=l8 lab=clkb}
T {minimum, flip-flop clock only} -340 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 100 0 0 {name=l9 lab=force}
C {lab_pin.sym} -260 100 0 0 {name=l10 lab=forceb}
T {minimum, one gate and a reset} -340 20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -120 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} -90 -100 0 0 {name=l12 lab=en}
C {lab_pin.sym} -90 -80 0 0 {name=l13 lab=forceb}
C {lab_pin.sym} 90 -120 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 90 -100 0 0 {name=l15 lab=gateb}
T {takes en on the falling clk edge, so gate moves only while clk is low} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 350 -100 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 290 -140 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 290 -100 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 290 -60 0 0 {name=l18 lab=forceb}
C {lab_pin.sym} 410 -100 0 0 {name=l19 lab=out}
T {x2 drive for the buffer's first stage} 310 -180 0 0 0.2 0.2 {}
