* pfd leaf bench: pulse widths in lock and at a phase offset, reset pulse, clear
.include ../../build/xschem/pfd.spice
.include ../../build/xschem/cp.spice

.param t600=1.6667n
.param t900=1.1111n
.param edge=50p
.param vmid=0.6

vdd vdd 0 {vdd}
vmid vmid 0 {vmid}
vpst pst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* every detector is cleared for the first 0.5 ns, because at ss and -40 C its
* dynamic nodes leak too little for an operating point that sets its state
vclr0 clr0_s 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xbc0 clr0 clr0_s vdd 0 sg13g2_buf_2

* one detector and its pump for each phase offset, inputs from kit buffers
.subckt case ref_s fb_s clr up dn rst vctrl vdd pst vmid
xbr ref ref_s vdd 0 sg13g2_buf_2
xbf fb fb_s vdd 0 sg13g2_buf_2
xpfd ref fb clr up upb dn dnb vdd 0 pfd
iicp icp 0 10u
xcp up upb dn dnb icp pst vdd vmid vmid 0 0 0 vctrl vdd 0 cp
.ends

vra ra 0 pulse(0 {vdd} 1n {edge} {edge} {t600/2-edge} {t600})
vfa fa 0 pulse(0 {vdd} 1n {edge} {edge} {t600/2-edge} {t600})
xa ra fa clr0 upa dna rsta vca vdd pst vmid case

vfb fb 0 pulse(0 {vdd} 1.1n {edge} {edge} {t600/2-edge} {t600})
xb ra fb clr0 upb dnb rstb vcb vdd pst vmid case

vrc rc 0 pulse(0 {vdd} 1.1n {edge} {edge} {t600/2-edge} {t600})
xc rc fa clr0 upc dnc rstc vcc vdd pst vmid case

vfd fd 0 pulse(0 {vdd} 1.01n {edge} {edge} {t600/2-edge} {t600})
xd ra fd clr0 upd dnd rstd vcd vdd pst vmid case

vre re 0 pulse(0 {vdd} 1.01n {edge} {edge} {t600/2-edge} {t600})
xe re fa clr0 upe dne rste vce vdd pst vmid case

* 900 MHz, reference 100 ps ahead
vrf rf 0 pulse(0 {vdd} 1n {edge} {edge} {t900/2-edge} {t900})
vff ff 0 pulse(0 {vdd} 1.1n {edge} {edge} {t900/2-edge} {t900})
xf rf ff clr0 upf dnf rstf vcf vdd pst vmid case

* clear held for the first 8 ns
vclr clr_s 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
xbc clr clr_s vdd 0 sg13g2_buf_2
xg ra fb clr upg dng rstg vcg vdd pst vmid case

* the 2 ps print step with a 10 ps ceiling on the time step reads the reset pulse within
* 0.2 ps and the pulse widths within 1 ps of a 2 ps ceiling (fast corner), in under a third
* of the time; a 20 ps ceiling read the reset pulse 1.3 ps short at fast
.tran 2p 20n 0 10p

* lock, cycle 6 onward
.meas tran up_lock trig v(upa) val={vdd/2} rise=6 targ v(upa) val={vdd/2} fall=6
.meas tran dn_lock trig v(dna) val={vdd/2} rise=6 targ v(dna) val={vdd/2} fall=6
* rst falls once more, as the opening clear ends
.meas tran rst_lock trig v(xa.xpfd.rst) val={vdd/2} rise=6 targ v(xa.xpfd.rst) val={vdd/2} fall=7
.meas tran up_ps param='up_lock*1e12'
.meas tran dn_ps param='dn_lock*1e12'
.meas tran reset_ps param='rst_lock*1e12'

* vctrl drift in lock gives the net charge of each cycle
.meas tran vca_6 find v(vca) at=9.5n
.meas tran vca_12 find v(vca) at=19.5n
.meas tran offset_ps param='(vca_12-vca_6)/6*0.5e-12/10e-6*1e12'

* 100 ps offsets
.meas tran up_lead trig v(upb) val={vdd/2} rise=6 targ v(upb) val={vdd/2} fall=6
.meas tran dn_lead trig v(dnb) val={vdd/2} rise=6 targ v(dnb) val={vdd/2} fall=6
.meas tran up_lag trig v(upc) val={vdd/2} rise=6 targ v(upc) val={vdd/2} fall=6
.meas tran dn_lag trig v(dnc) val={vdd/2} rise=6 targ v(dnc) val={vdd/2} fall=6
.meas tran up_ps_ref100 param='up_lead*1e12'
.meas tran dn_ps_ref100 param='dn_lead*1e12'
.meas tran up_ps_fb100 param='up_lag*1e12'
.meas tran dn_ps_fb100 param='dn_lag*1e12'

* 10 ps offsets, for the dead zone
.meas tran up_d trig v(upd) val={vdd/2} rise=6 targ v(upd) val={vdd/2} fall=6
.meas tran dn_d trig v(dnd) val={vdd/2} rise=6 targ v(dnd) val={vdd/2} fall=6
.meas tran up_e trig v(upe) val={vdd/2} rise=6 targ v(upe) val={vdd/2} fall=6
.meas tran dn_e trig v(dne) val={vdd/2} rise=6 targ v(dne) val={vdd/2} fall=6
.meas tran gain_ref10 param='(up_d-dn_d)/10e-12'
.meas tran gain_fb10 param='(dn_e-up_e)/10e-12'

* 900 MHz
.meas tran up_900 trig v(upf) val={vdd/2} rise=8 targ v(upf) val={vdd/2} fall=8
.meas tran dn_900 trig v(dnf) val={vdd/2} rise=8 targ v(dnf) val={vdd/2} fall=8
.meas tran up_ps_900_ref100 param='up_900*1e12'
.meas tran dn_ps_900_ref100 param='dn_900*1e12'
.meas tran gain_900 param='(up_900-dn_900)/100e-12'

* clear
.meas tran clr_up_max max v(upg) from=1.5n to=7.5n
.meas tran clr_dn_max max v(dng) from=1.5n to=7.5n
.meas tran clr_max_mv param='max(clr_up_max, clr_dn_max)*1000'
.meas tran up_after trig v(upg) val={vdd/2} rise=2 targ v(upg) val={vdd/2} fall=2
.meas tran up_ps_after_clr param='up_after*1e12'
.end
