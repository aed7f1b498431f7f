* start_ctl leaf bench: early flag for a short and a long loop, gate matching, and the line
* pulse cleared by tap 4 for a 30% and a 60% reference
.include ../../build/xschem/start_ctl.spice

.param t600=1.6667n
.param t300=3.3333n
.param edge=50p

vdd vdd 0 {vdd}
vpst pst_s 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0)
xbp preset pst_s vdd 0 sg13g2_buf_2

* loop delay of two kit delay cells per stage
.subckt pair in out vdd
x1 mid in vdd 0 sg13g2_dlygate4sd3_1
x2 out mid vdd 0 sg13g2_dlygate4sd3_1
.ends

* the receiver drives ref and line, a buffer gives fb a clock edge, kit inverters load ref_g and fb_g
* t4 stands for the line's tap 4, half way along the loop
.subckt case clk_s fb_d t4 ref ref_g line_g fb_g early vdd preset
xbr ref clk_s vdd 0 sg13g2_buf_2
xbl line clk_s vdd 0 sg13g2_buf_2
xbf fb fb_d vdd 0 sg13g2_buf_2
xdut ref line fb t4 preset ref_g line_g fb_g early vdd 0 start_ctl
* the detector's inputs are close to a drive-2 inverter each
xlr ref_load ref_g vdd 0 sg13g2_inv_2
xlf fb_load fb_g vdd 0 sg13g2_inv_2
.ends

v600 c600 0 pulse(0 {vdd} 1n {edge} {edge} {t600/2-edge} {t600})
v300 c300 0 pulse(0 {vdd} 1n {edge} {edge} {t300/2-edge} {t300})

* one delay cell, for tap 4 at an odd count
.subckt single in out vdd
x1 out in vdd 0 sg13g2_dlygate4sd3_1
.ends

* 600 MHz, loop of 2 cells (short) and 10 cells (long)
xa c600 fba a0 refa refga linega fbga earlya vdd preset case
xta linega a0 vdd single
xda1 linega fba vdd pair
xb c600 fbb b2h refb refgb linegb fbgb earlyb vdd preset case
xdb1 linegb b1 vdd pair
xdb2 b1 b2 vdd pair
xtb b2 b2h vdd single
xdb3 b2 b3 vdd pair
xdb4 b3 b4 vdd pair
xdb5 b4 fbb vdd pair

* 300 MHz, loop of 4 cells (short) and 18 cells (long)
xc c300 fbc c1 refc refgc linegc fbgc earlyc vdd preset case
xdc1 linegc c1 vdd pair
xdc2 c1 fbc vdd pair
xd c300 fbd d4h refd refgd linegd fbgd earlyd vdd preset case
xtd d4 d4h vdd single
xdd1 linegd d1 vdd pair
xdd2 d1 d2 vdd pair
xdd3 d2 d3 vdd pair
xdd4 d3 d4 vdd pair
xdd5 d4 d5 vdd pair
xdd6 d5 d6 vdd pair
xdd7 d6 d7 vdd pair
xdd8 d7 d8 vdd pair
xdd9 d8 fbd vdd pair

* 600 MHz, 30% and 60% reference, loop of 2 cells with tap 4 after the first: the line pulse
* must end soon after tap 4's rise whatever the reference's duty (a cell is 0.3 to 0.6 ns)
v30 c30 0 pulse(0 {vdd} 1n {edge} {edge} {0.3*t600-edge} {t600})
v60 c60 0 pulse(0 {vdd} 1n {edge} {edge} {0.6*t600-edge} {t600})
xe c30 fbe e1 refe refge linege fbge earlye vdd preset case
xte linege e1 vdd single
xde1 linege fbe vdd pair
xf c60 fbf f1 reff refgf linegf fbgf earlyf vdd preset case
xtf linegf f1 vdd single
xdf1 linegf fbf vdd pair

.tran 20p 30n

.meas tran ea find v(earlya) at=29n
.meas tran eb find v(earlyb) at=29n
.meas tran ec find v(earlyc) at=29n
.meas tran ed find v(earlyd) at=29n
.meas tran early_short param='ea > vdd/2 ? 1 : 0'
.meas tran early_long param='eb > vdd/2 ? 1 : 0'
.meas tran early_short_300 param='ec > vdd/2 ? 1 : 0'
.meas tran early_long_300 param='ed > vdd/2 ? 1 : 0'

* loop delays, first line_g edge to first fb edge
.meas tran loop_a trig v(linega) val={vdd/2} rise=1 targ v(xa.fb) val={vdd/2} rise=1
.meas tran loop_b trig v(linegb) val={vdd/2} rise=1 targ v(xb.fb) val={vdd/2} rise=1
.meas tran loop_ns_short param='loop_a*1e9'
.meas tran loop_ns_long param='loop_b*1e9'

* gate delays once both gates are open, 600 MHz short case
* the first ref edge after 20.2 ns is at 21 ns, well clear of the edge at 19.33 ns
.meas tran ref_in when v(refa)={vdd/2} rise=1 td=20.2n
.meas tran ref_out when v(refga)={vdd/2} rise=1 td=20.2n
.meas tran fb_in when v(xa.fb)={vdd/2} rise=8
.meas tran fb_out when v(fbga)={vdd/2} rise=8
.meas tran ref_gate_ps param='(ref_out-ref_in)*1e12'
.meas tran fb_gate_ps param='(fb_out-fb_in)*1e12'
.meas tran gate_mismatch_ps param='(ref_out-ref_in-fb_out+fb_in)*1e12'

* line pulse after the start, 30% and 60% reference: its width as a share of the period, and
* the time from tap 4's rise to its fall
.meas tran e_rise when v(linege)={vdd/2} rise=10
.meas tran e_fall when v(linege)={vdd/2} fall=10
.meas tran e_t4 when v(e1)={vdd/2} rise=10
.meas tran f_rise when v(linegf)={vdd/2} rise=10
.meas tran f_fall when v(linegf)={vdd/2} fall=10
.meas tran f_t4 when v(f1)={vdd/2} rise=10
.meas tran line_pulse_pct_30 param='(e_fall-e_rise)/t600*100'
.meas tran line_pulse_pct_60 param='(f_fall-f_rise)/t600*100'
.meas tran clear_ps_30 param='(e_fall-e_t4)*1e12'
.meas tran clear_ps_60 param='(f_fall-f_t4)*1e12'
.end
