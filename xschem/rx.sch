v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -110 {}
N 20 -110 20 -160 {}
N 20 80 20 110 {}
N 20 110 20 160 {}
N 20 -50 20 50 {}
N -20 -80 -40 -80 {}
N -40 -80 -40 80 {}
N -40 80 -20 80 {}
N 420 -80 420 -110 {}
N 420 -110 420 -160 {}
N 420 80 420 110 {}
N 420 110 420 160 {}
N 420 -50 420 50 {}
N 380 -80 360 -80 {}
N 360 -80 360 80 {}
N 360 80 380 80 {}
N -200 0 -40 0 {}
N 20 0 360 0 {}
N 420 0 720 0 {}
N -200 -160 20 -160 {}
N 20 -160 420 -160 {}
N -200 160 20 160 {}
N 20 160 420 160 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 720 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=M3 l=0.13u w=9.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M4 l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 200 0 0 0 {name=l1 lab=mid}
T {ratio to M2 sets the trip
point near vdd/2} 105 -102 0 0 0.2 0.2 {}
T {small, keeps the load on
the kit buffer low; scaled
with M3 and M4 so mid's
edge holds} 105 58 0 0 0.2 0.2 {}
T {drives about 110 fF: start_ctl's
open gate with the line's input
behind it, gmuxd, div8 and the route;
sized so rxo reaches gmuxd with
clk_corr's edge at gmux (83 against
87 ps, 20 to 80%, at slow)} 505 -150 0 0 0.2 0.2 {}
T {M2 and M3 set for equal rise
and fall delay at every corner} 505 58 0 0 0.2 0.2 {}
