lockdet leaf bench: miss flag held by preset, no miss through 30 ps and 50 ps steps, set by a 0.2 T offset either way, and a miss between a sample and its clear kept
.include ../../build/xschem/dstage.spice
.include ../../build/xschem/lockdet.spice

.param t600=1.6667n
.param t0=3n
.param vc=0.6
.param edge=50p

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* preset holds the flag through the first four comparisons
vrst rst_s 0 pwl(0 {vdd} 't0+3.5*t600' {vdd} 't0+3.5*t600+50p' 0)
xbrst rst rst_s vdd 0 sg13g2_buf_2

* Both inputs come from drive-1 AND gates into 40 fF, as start_ctl drives the
* detector in the loop; that gives edges near 300 ps.
vref ref_s 0 pulse(0 {vdd} {t0} {edge} {edge} {0.3*t600-edge} {t600})
xgr ref ref_s vdd vdd 0 sg13g2_and2_1
Cwr ref 0 40f

* fb, one copy a case: aligned, 30 ps late from cycle 16, 80 ps late from 24
* (a 50 ps step), 0.2 T early over 32 to 39, 0.2 T late over 40 to 47, aligned
* again, and 0.2 T late for cycle 56 alone. Each switch falls at 0.75 T, where
* every copy is low. The early copy is high for 60% so that only the early side
* can flag it, and the others for 40% so that the jump to it leaves fb low for
* longer than the replica stage.
vf0 f0 0 pulse(0 {vdd} {t0} {edge} {edge} {0.4*t600-edge} {t600})
vf1 f1 0 pulse(0 {vdd} 't0+30p' {edge} {edge} {0.4*t600-edge} {t600})
vf2 f2 0 pulse(0 {vdd} 't0+80p' {edge} {edge} {0.4*t600-edge} {t600})
vf3 f3 0 pulse(0 {vdd} 't0+0.2*t600' {edge} {edge} {0.4*t600-edge} {t600})
vf4 f4 0 pulse(0 {vdd} 't0-0.2*t600' {edge} {edge} {0.6*t600-edge} {t600})
.func sw(n) 't0+(n-0.25)*t600'
bsel fb_s 0 v=time < sw(16) ? v(f0) : time < sw(24) ? v(f1) : time < sw(32) ? v(f2) :
+ time < sw(40) ? v(f4) : time < sw(48) ? v(f3) : time < sw(56) ? v(f0) : time < sw(57) ? v(f3) : v(f0)
xgf fb fb_s vdd vdd 0 sg13g2_and2_1
Cwf fb 0 40f

* The logic samples the flag every 8 cycles, here at the reference source's
* edge, and raises clr some time later. The clear is timed from the detector's
* own comparison, so that at every corner it comes just after a miss in the
* comparison that follows the sample has reached the flag. clr stays high for
* 4 cycles, since only its rising edge may clear.
bclr clr_b 0 v=((time-t0)/t600 > 7.9 && (time-t0)/t600 - 8*floor((time-t0)/(8*t600)) < 4
+ && (v(xdut.ref_w) > vdd/2 || v(clr_x) > vdd/2)) ? vdd : 0
Rclr clr_b clr_x 10k
Cclr clr_x 0 20f
xgc clr clr_x vdd vdd 0 sg13g2_and2_1
Cwc clr 0 40f

xdut ref fb vctrl b0 b1 b2 rst clr miss vdd 0 lockdet
xload miss_n miss vdd 0 sg13g2_inv_1

* a 10 ps ceiling on the time step reads every flag and time as a 5 ps one does, and the
* squared edges within 1 ps, in four fifths of the time
.tran 5p 't0+72.6*t600' 0 10p

* preset: flag high through preset and up to the first clear, low after it
.meas tran miss_pre min v(miss) from=0.5n to='t0+8*t600'
.meas tran miss_16 find v(miss) at='t0+16*t600'
.meas tran released param='miss_pre > vdd/2 && miss_16 < vdd/2 ? 1 : 0'

* aligned, 30 ps and 80 ps: no miss from the first clear to the offset
.meas tran miss_steps max v(miss) from='t0+9.5*t600' to='t0+32*t600'
.meas tran held param='miss_steps < vdd/2 ? 1 : 0'

* 0.2 T early, then 0.2 T late: each sample flagged, the early one with the late
* side quiet
.meas tran miss_40 find v(miss) at='t0+40*t600'
.meas tran miss_48 find v(miss) at='t0+48*t600'
.meas tran late_in_early max v(xdut.late) from='t0+31.5*t600' to='t0+40*t600'
.meas tran offset_misses param='(miss_40 > vdd/2 && late_in_early < vdd/2 ? 1 : 0) + (miss_48 > vdd/2 ? 1 : 0)'

* cycle 56's late edge is compared after the sample at 56, and the miss is on
* the flag's reset when the clear edge comes. The sample at 64 must see it, and
* the clear after that drop it.
.meas tran miss_56 find v(miss) at='t0+56*t600'
.meas tran miss_64 find v(miss) at='t0+64*t600'
.meas tran miss_72 find v(miss) at='t0+72*t600'
.meas tran t_compare when v(xdut.ref_w)={vdd/2} rise=1 from='t0+56*t600'
.meas tran t_clear when v(clr)={vdd/2} rise=1 from='t0+56*t600'
.meas tran t_set when v(xdut.hold_n)={vdd/2} fall=1 from='t0+56*t600'
.meas tran compare_ps param='(t_compare-t0-56*t600)*1e12'
.meas tran clear_ps param='(t_clear-t0-56*t600)*1e12'
.meas tran set_to_clear_ps param='(t_clear-t_set)*1e12'
.meas tran kept param='miss_56 < vdd/2 && compare_ps > 0 && set_to_clear_ps > 0 && miss_64 > vdd/2 && miss_72 < vdd/2 ? 1 : 0'

* window: ref's edge at the early side's data pin to the late side's clock edge
.meas tran window trig v(xdut.ref_qb) val={vdd/2} fall=8 targ v(xdut.ref_w) val={vdd/2} rise=8
.meas tran window_ps param='window*1e12'

* input edges at the gates, and edges at every flip-flop pin that carries ref, fb or the window
.meas tran ref_edge trig v(ref) val={0.1*vdd} rise=8 targ v(ref) val={0.9*vdd} rise=8
.meas tran fb_edge trig v(fb) val={0.1*vdd} rise=8 targ v(fb) val={0.9*vdd} rise=8
.meas tran in_edge_ps param='max(ref_edge, fb_edge)*1e12'
.meas tran e_rq_r trig v(xdut.ref_qb) val={0.1*vdd} rise=8 targ v(xdut.ref_qb) val={0.9*vdd} rise=8
.meas tran e_rq_f trig v(xdut.ref_qb) val={0.9*vdd} fall=8 targ v(xdut.ref_qb) val={0.1*vdd} fall=8
.meas tran e_fq_r trig v(xdut.fb_qb) val={0.1*vdd} rise=8 targ v(xdut.fb_qb) val={0.9*vdd} rise=8
.meas tran e_fq_f trig v(xdut.fb_qb) val={0.9*vdd} fall=8 targ v(xdut.fb_qb) val={0.1*vdd} fall=8
.meas tran e_rw_r trig v(xdut.ref_w) val={0.1*vdd} rise=8 targ v(xdut.ref_w) val={0.9*vdd} rise=8
.meas tran e_rw_f trig v(xdut.ref_w) val={0.9*vdd} fall=8 targ v(xdut.ref_w) val={0.1*vdd} fall=8
.meas tran e_fw_r trig v(xdut.fb_w) val={0.1*vdd} rise=8 targ v(xdut.fb_w) val={0.9*vdd} rise=8
.meas tran e_fw_f trig v(xdut.fb_w) val={0.9*vdd} fall=8 targ v(xdut.fb_w) val={0.1*vdd} fall=8
.meas tran edge_ps param='max(max(max(e_rq_r, e_rq_f), max(e_fq_r, e_fq_f)), max(max(e_rw_r, e_rw_f), max(e_fw_r, e_fw_f)))*1e12'
.end
