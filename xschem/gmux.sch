v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=in1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=sel}
C {opin.sym} -600 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 -200 0 0 {name=l7 lab=in0}
C {lab_pin.sym} -260 -200 0 0 {name=l8 lab=in0b}
T {x1 x2: same clock inverter on both inputs} -340 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 100 0 0 {name=l9 lab=in1}
C {lab_pin.sym} -260 100 0 0 {name=l10 lab=in1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 400 0 0 {name=l11 lab=sel}
C {lab_pin.sym} -260 400 0 0 {name=l12 lab=selb}
T {minimum, sel is slow} -340 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -220 0 0 {name=l13 lab=sel}
C {lab_pin.sym} -60 -180 0 0 {name=l14 lab=en1}
C {lab_pin.sym} 60 -200 0 0 {name=l15 lab=d0}
T {x4 x5: minimum, enable path has half a period} -40 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 100 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 80 0 0 {name=l16 lab=selb}
C {lab_pin.sym} -60 120 0 0 {name=l17 lab=en0}
C {lab_pin.sym} 60 100 0 0 {name=l18 lab=d1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -200 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -220 0 0 {name=l19 lab=in0b}
C {lab_pin.sym} 210 -200 0 0 {name=l20 lab=d0}
C {lab_pin.sym} 210 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 390 -220 0 0 {name=l22 lab=en0}
C {lab_pin.sym} 390 -200 0 0 {name=l23 lab=en0b}
T {x6 x7: enables move on falling input edges} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 100 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 80 0 0 {name=l24 lab=in1b}
C {lab_pin.sym} 210 100 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 210 120 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 390 80 0 0 {name=l27 lab=en1}
C {lab_pin.sym} 390 100 0 0 {name=l28 lab=en1b}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 650 -50 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 570 -110 0 0 {name=l29 lab=in0}
C {lab_pin.sym} 570 -70 0 0 {name=l30 lab=en0}
C {lab_pin.sym} 570 -30 0 0 {name=l31 lab=en1}
C {lab_pin.sym} 570 10 0 0 {name=l32 lab=in1}
C {lab_pin.sym} 730 -50 0 0 {name=l33 lab=outb}
T {x8 x10: swapped copies in parallel, so each clock sees the same stacks} 610 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 650 250 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 570 190 0 0 {name=l34 lab=in1}
C {lab_pin.sym} 570 230 0 0 {name=l35 lab=en1}
C {lab_pin.sym} 570 270 0 0 {name=l36 lab=en0}
C {lab_pin.sym} 570 310 0 0 {name=l37 lab=in0}
C {lab_pin.sym} 730 250 0 0 {name=l38 lab=outb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -50 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 -50 0 0 {name=l39 lab=outb}
C {lab_pin.sym} 940 -50 0 0 {name=l40 lab=out}
T {x2 drive for the gate and wire after it} 860 -130 0 0 0.2 0.2 {}
