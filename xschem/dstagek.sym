v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist dstagek"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 40 -40 60 {}
L 4 -13 40 -13 60 {}
L 4 13 40 13 60 {}
L 4 40 40 40 60 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=vctrl dir=in}
B 5 -15.5 57.5 -10.5 62.5 {name=b0 dir=in}
B 5 10.5 57.5 15.5 62.5 {name=b1 dir=in}
B 5 37.5 57.5 42.5 62.5 {name=b2 dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
T {@name} -50 -35 0 0 0.2 0.2 {}
T {dstage} -30 -10 0 0 0.25 0.25 {}
