* vcdl: eight dstage, the trimmed cell on tap 8 and its copy for the replica path
* Wire loads assume a row of stages at about 15 um pitch: 15 um between stages,
* 40 um more from each tap to the pulse generators, 20 um from the line gate.

.subckt vcdl in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss

* stages
x1 in n1 vctrl b0 b1 b2 vdd vss dstage
x2 n1 n2 vctrl b0 b1 b2 vdd vss dstage
x3 n2 n3 vctrl b0 b1 b2 vdd vss dstage
x4 n3 t4 vctrl b0 b1 b2 vdd vss dstage
x5 t4 n5 vctrl b0 b1 b2 vdd vss dstage
x6 n5 n6 vctrl b0 b1 b2 vdd vss dstage
x7 n6 n7 vctrl b0 b1 b2 vdd vss dstage
x8 n7 t8 vctrl b0 b1 b2 vdd vss dstage

* trimmed cell and its replica copy, side by side at the end of the row
xtc t8 tc vc1 vdd vss tcell
xtr t8 tr vc1 vdd vss tcell

* wire loads, 0.2 fF/um plus 1 fF a fanout
Cwin in vss 5f
Cwn1 n1 vss 4f
Cwn2 n2 vss 4f
Cwn3 n3 vss 4f
Cwt4 t4 vss 13f
Cwn5 n5 vss 4f
Cwn6 n6 vss 4f
Cwn7 n7 vss 4f
Cwt8 t8 vss 6f
Cwtc tc vss 9f
Cwtr tr vss 9f

* control lines run the length of the row, one gate a stage
Cwvctrl vctrl vss 35f
Cwvc1 vc1 vss 6f
Cwb0 b0 vss 10f
Cwb1 b1 vss 10f
Cwb2 b2 vss 10f
.ends vcdl
