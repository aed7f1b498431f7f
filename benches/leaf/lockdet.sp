* lockdet leaf bench: lock count with fb aligned and with fb 300 ps late
.include ../../build/xschem/lockdet.spice

.param t600=1.6667n
.param edge=50p
.param vc=0.4

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vrst rst_s 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xbrst rst rst_s vdd 0 sg13g2_buf_2

vref ref_s 0 pulse(0 {vdd} 1n {edge} {edge} {t600/2-edge} {t600})
vfa fa_s 0 pulse(0 {vdd} 1n {edge} {edge} {t600/2-edge} {t600})
vfb fb_s 0 pulse(0 {vdd} 1.3n {edge} {edge} {t600/2-edge} {t600})

* band 001; lock goes to a synchronizer flip-flop
.subckt case ref_s fb_s rst vctrl lock vdd
xbr ref ref_s vdd 0 sg13g2_buf_2
xbf fb fb_s vdd 0 sg13g2_buf_2
xdut ref fb vctrl vdd 0 0 rst lock vdd 0 lockdet
xload lock_n lock vdd 0 sg13g2_inv_1
.ends

xa ref_s fa_s rst vctrl lock_a vdd case
xb ref_s fb_s rst vctrl lock_b vdd case

.tran 20p 24n

.meas tran window trig v(xa.ref) val={vdd/2} rise=4 targ v(xa.xdut.ref_d) val={vdd/2} rise=4
.meas tran window_ps param='window*1e12'
.meas tran la find v(lock_a) at=23.5n
.meas tran lb find v(lock_b) at=23.5n
.meas tran lock_aligned param='la > vdd/2 ? 1 : 0'
.meas tran lock_late param='lb > vdd/2 ? 1 : 0'
.meas tran t_lock when v(lock_a)={vdd/2} rise=1
.meas tran t_release when v(rst)={vdd/2} fall=1
.meas tran cycles_to_lock param='(t_lock-t_release)/t600'
.end
