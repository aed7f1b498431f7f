lockdet leaf bench: lock held through 30 ps and 50 ps steps of fb, lost at a T/4 step
.include ../../build/xschem/dstage.spice
.include ../../build/xschem/lockdet.spice

.param t600=1.6667n
.param vc=0.6
.param edge=50p

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vrst rst_s 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
xbrst rst rst_s vdd 0 sg13g2_buf_2

* Both inputs come from drive-1 AND gates into 40 fF, as start_ctl drives the
* detector in the loop; that gives edges near 300 ps.
vref ref_s 0 pulse(0 {vdd} 3n {edge} {edge} {0.3*t600-edge} {t600})
xgr ref ref_s vdd vdd 0 sg13g2_and2_1
Cwr ref 0 40f

* fb at 55% duty: aligned, then 30 ps late at cycle 12, 80 ps late at cycle 16
* and T/4 late at cycle 21. Each switch falls where every copy is low.
vf0 f0 0 pulse(0 {vdd} 3n {edge} {edge} {0.55*t600-edge} {t600})
vf1 f1 0 pulse(0 {vdd} 3.03n {edge} {edge} {0.55*t600-edge} {t600})
vf2 f2 0 pulse(0 {vdd} 3.08n {edge} {edge} {0.55*t600-edge} {t600})
vf3 f3 0 pulse(0 {vdd} '3n+t600/4' {edge} {edge} {0.55*t600-edge} {t600})
.param tsw1='3n+11.75*t600' tsw2='3n+15.75*t600' tsw3='3n+20.75*t600'
bsel fb_s 0 v=time < tsw1 ? v(f0) : time < tsw2 ? v(f1) : time < tsw3 ? v(f2) : v(f3)
xgf fb fb_s vdd vdd 0 sg13g2_and2_1
Cwf fb 0 40f

xdut ref fb vctrl b0 b1 b2 rst lock vdd 0 lockdet
xload lock_n lock vdd 0 sg13g2_inv_1

.tran 5p '3n+24*t600'

* lock after release, held from cycle 11 to the T/4 step, lost after it
.meas tran t_release when v(rst)={vdd/2} fall=1
.meas tran t_lock when v(lock)={vdd/2} rise=1
.meas tran cycles_to_lock param='(t_lock-t_release)/t600'
.meas tran lock_min min v(lock) from='3n+11*t600' to='tsw3+0.5*t600'
.meas tran lock_end find v(lock) at='3n+23.9*t600'
.meas tran held param='lock_min > vdd/2 ? 1 : 0'
.meas tran dropped param='lock_end < vdd/2 ? 1 : 0'

* window: squared ref to its squared, delayed copy that clocks the fb sample
.meas tran window trig v(xdut.ref_q) val={vdd/2} rise=8 targ v(xdut.ref_w) val={vdd/2} rise=8
.meas tran window_ps param='window*1e12'

* input edges at the gates, and edges at the flip-flop inputs that carry ref, fb and the window
.meas tran ref_edge trig v(ref) val={0.1*vdd} rise=8 targ v(ref) val={0.9*vdd} rise=8
.meas tran fb_edge trig v(fb) val={0.1*vdd} rise=8 targ v(fb) val={0.9*vdd} rise=8
.meas tran in_edge_ps param='max(ref_edge, fb_edge)*1e12'
.meas tran e_rq_r trig v(xdut.ref_q) val={0.1*vdd} rise=8 targ v(xdut.ref_q) val={0.9*vdd} rise=8
.meas tran e_rq_f trig v(xdut.ref_q) val={0.9*vdd} fall=8 targ v(xdut.ref_q) val={0.1*vdd} fall=8
.meas tran e_fq_r trig v(xdut.fb_q) val={0.1*vdd} rise=8 targ v(xdut.fb_q) val={0.9*vdd} rise=8
.meas tran e_fq_f trig v(xdut.fb_q) val={0.9*vdd} fall=8 targ v(xdut.fb_q) val={0.1*vdd} fall=8
.meas tran e_rw_r trig v(xdut.ref_w) val={0.1*vdd} rise=8 targ v(xdut.ref_w) val={0.9*vdd} rise=8
.meas tran e_rw_f trig v(xdut.ref_w) val={0.9*vdd} fall=8 targ v(xdut.ref_w) val={0.1*vdd} fall=8
.meas tran e_fw_r trig v(xdut.fb_w) val={0.1*vdd} rise=8 targ v(xdut.fb_w) val={0.9*vdd} rise=8
.meas tran e_fw_f trig v(xdut.fb_w) val={0.9*vdd} fall=8 targ v(xdut.fb_w) val={0.1*vdd} fall=8
.meas tran e_cc_r trig v(xdut.count_clk) val={0.1*vdd} rise=8 targ v(xdut.count_clk) val={0.9*vdd} rise=8
.meas tran e_cc_f trig v(xdut.count_clk) val={0.9*vdd} fall=8 targ v(xdut.count_clk) val={0.1*vdd} fall=8
.meas tran edge_ps param='max(max(max(e_rq_r, e_rq_f), max(e_fq_r, e_fq_f)), max(max(max(e_rw_r, e_rw_f), max(e_fw_r, e_fw_f)), max(e_cc_r, e_cc_f)))*1e12'
.end
