* vcdl: eight stages, the trimmed cell on tap 8 and its copy for the replica path
* Drawn in layout/vcdl.tcl; the extraction carries its wiring, and the routes to the
* circuits around it are in the levels above.

.subckt vcdl in t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss

* stages; the odd ones rest high while the line rests low (line_g held low by
* start_ctl), so they carry plate keepers (dstagek) and the even ones do not
x1 in n1 vctrl b0 b1 b2 vdd vss dstagek
x2 n1 n2 vctrl b0 b1 b2 vdd vss dstage
x3 n2 n3 vctrl b0 b1 b2 vdd vss dstagek
x4 n3 t4 vctrl b0 b1 b2 vdd vss dstage

* squarer: stage 5 gets a sharp edge, as stage 1 gets from the line gate, where tap 4's
* own ramp made it 1.6 times slower; only the rising edge on tap 4 is timed.
* The first inverter is balanced: an n-heavy one tripped early on tap 4's rise but late
* on its fall, and the stretched high phase left a 40% low phase to die in the second
* half at 300 MHz fast. The second is p-heavy for a sharp rise into stage 5.
XMsap s4 t4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1
XMsan s4 t4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
XMsbp t4s s4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XMsbn t4s s4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1

x5 t4s n5 vctrl b0 b1 b2 vdd vss dstagek
x6 n5 n6 vctrl b0 b1 b2 vdd vss dstage
x7 n6 n7 vctrl b0 b1 b2 vdd vss dstagek
x8 n7 t8 vctrl b0 b1 b2 vdd vss dstage

* trimmed cell and its replica copy, side by side at the end of the row
xtc t8 tc vc1 vdd vss tcell
xtr t8 tr vc1 vdd vss tcell

.ends vcdl
