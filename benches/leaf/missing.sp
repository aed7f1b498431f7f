missing-edge bench: no false gating at 300 MHz, time-out against T at 300 and 600 MHz, park-high and runt stops
.include ../../build/xschem/medet.spice

.param t3=3.3333n t6=1.6667n t0=2n
vdd vdd 0 {vdd}
* the 600 MHz detector's own supply, for its power
vdd6 vdd6 0 {vdd}

* Band and lock vctrl of each frequency, typed in from the loop bench; the corner is told by
* the supply. 300 MHz: band_300 and vctrl_lock_300_v of make loop-300 on 5ab857e (extracted
* line). 600 MHz: band and vctrl_lock_v of the loop bench in the CI run of 43af768.
.param band3 = {vdd < 1.17 ? 4 : 7}
.param vc3 = {vdd < 1.17 ? 0.6816 : (vdd > 1.23 ? 0.463 : 0.634)}
.param band6 = {vdd < 1.17 ? 0 : (vdd > 1.23 ? 5 : 2)}
.param vc6 = {vdd < 1.17 ? 0.6206 : (vdd > 1.23 ? 0.6733 : 0.6723)}
vc3 vc3 0 {vc3}
vc6 vc6 0 {vc6}
v30 b30 0 {vdd*(band3 - 2*floor(band3/2))}
v31 b31 0 {vdd*(floor(band3/2) - 2*floor(band3/4))}
v32 b32 0 {vdd*floor(band3/4)}
v60 b60 0 {vdd*(band6 - 2*floor(band6/2))}
v61 b61 0 {vdd*(floor(band6/2) - 2*floor(band6/4))}
v62 b62 0 {vdd*floor(band6/4)}

* preset clears the flags, and the logic arms once the reference runs
vpre pre_s 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xbpre pre pre_s vdd 0 sg13g2_buf_2
varm arm_s 0 pwl(0 0 3n 0 3.05n {vdd})
xbarm arm arm_s vdd 0 sg13g2_buf_2
vclr clr 0 0

* References: 60% at 300 MHz, 30% at 600 MHz, the last normal rising edge at cycle 19 and
* 39. Stops: low after the last high phase, parked high by an edge at 0.6 T, a 100 ps runt
* at 0.8 T, and a 600 MHz stop whose reference returns 5 T after its last edge. Each source
* is cut where the pulse is low, and 20 ps of RC rounds the cut.
vp3 p3 0 pulse(0 {vdd} {t0} 30p 30p {0.6*t3-30p} {t3})
vp6 p6 0 pulse(0 {vdd} {t0} 30p 30p {0.3*t6-30p} {t6})
.param stop3 = 't0+19.8*t3' stop6 = 't0+39.8*t6' park6 = 't0+39.6*t6'
bs3 s3 0 v = time < stop3 ? v(p3) : 0
bs6 s6 0 v = time < stop6 ? v(p6) : 0
bsp sp 0 v = time < park6 ? v(p6) : vdd
bsr sr 0 v = time < stop3 ? v(p3) : (time < stop3 + 100p ? vdd : 0)
.param ret6 = 't0+44*t6'
bsq sq 0 v = time < stop6 || time > ret6 ? v(p6) : 0

* after the 600 MHz reference returns, the logic clears the flag three cycles on
vclrq clrq_s 0 pwl(0 0 'ret6+3*t6' 0 'ret6+3*t6+50p' {vdd} 'ret6+4*t6' {vdd} 'ret6+4*t6+50p' 0)
xbclrq clrq clrq_s vdd 0 sg13g2_buf_2

.subckt drive in out vdd
rf in f 1k
cf f 0 20f
xb out f vdd 0 sg13g2_buf_2
cw out 0 20f
.ends drive
xd3 s3 r3 vdd drive
xd6 s6 r6 vdd drive
xdp sp rp vdd drive
xdr sr rr vdd drive
xdq sq rq vdd drive

xm3 r3 arm vc3 b30 b31 b32 clr pre vdd 0 live3 flag3 medet
xm6 r6 arm vc6 b60 b61 b62 clr pre vdd6 0 live6 flag6 medet
xmp rp arm vc6 b60 b61 b62 clr pre vdd 0 livep flagp medet
xmr rr arm vc3 b30 b31 b32 clr pre vdd 0 liver flagr medet
xmq rq arm vc6 b60 b61 b62 clrq pre vdd 0 liveq flagq medet

* live fans out to htd, pfd, the pumps and the clock gate
cl3 live3 0 20f
cl6 live6 0 20f
clp livep 0 20f
clivr liver 0 20f
clivq liveq 0 20f

.tran 10p 'stop3+14n' 0 10p

* false gates: live or flag raised while the 300 MHz reference runs, up to a period after its last edge
.meas tran last3 when v(r3)={vdd/2} rise=20
.meas tran live3_run max v(live3) from=2.5n to='t0+20*t3'
.meas tran flag3_run max v(flag3) from=2.5n to='t0+20*t3'
.meas tran liver_run max v(liver) from=2.5n to='t0+20*t3'
.meas tran flagr_run max v(flagr) from=2.5n to='t0+20*t3'
.meas tran false_gates param='(live3_run > vdd/2) + (flag3_run > vdd/2) + (liver_run > vdd/2) + (flagr_run > vdd/2)'
.meas tran last6 when v(r6)={vdd/2} rise=40
.meas tran live6_run max v(live6) from=2.5n to='t0+40*t6'
.meas tran flag6_run max v(flag6) from=2.5n to='t0+40*t6'
.meas tran false_gates_600 param='(live6_run > vdd/2) + (flag6_run > vdd/2)'

* time-out: last rising edge to live
.meas tran tlive3 when v(live3)={vdd/2} rise=1 from='t0+19*t3'
.meas tran timeout_300_ns param='(tlive3-last3)*1e9'
.meas tran timeout_300_periods param='(tlive3-last3)/t3'
.meas tran tlive6 when v(live6)={vdd/2} rise=1 from='t0+39*t6'
.meas tran timeout_600_ns param='(tlive6-last6)*1e9'
.meas tran timeout_600_periods param='(tlive6-last6)/t6'

* power at 600 MHz, reference running
.meas tran idd6 avg i(vdd6) from=20n to='t0+39*t6'
.meas tran power_600_uw param='-idd6*vdd*1e6'

* park high: the odd edge is the last one
.meas tran lastp when v(rp)={vdd/2} rise=41
.meas tran tlivep when v(livep)={vdd/2} rise=1 from=park6
.meas tran park_600_ns param='(tlivep-lastp)*1e9'
.meas tran park_600_periods param='(tlivep-lastp)/t6'

* runt: from the last full edge, whether or not the runt passed the buffer
.meas tran tliver when v(liver)={vdd/2} rise=1 from='t0+19*t3'
.meas tran runt_300_ns param='(tliver-last3)*1e9'
.meas tran runt_high max v(rr) from=stop3 to='stop3+0.5n'

* return: live drops within a few edges, and the clear drops the flag for good
.meas tran tdrop when v(liveq)={vdd/2} fall=1 from=ret6
.meas tran return_live_ns param='(tdrop-ret6)*1e9'
.meas tran flagq_ret find v(flagq) at='ret6+3*t6'
.meas tran flagq_end find v(flagq) at='stop3+14n'
.meas tran liveq_end max v(liveq) from='ret6+3*t6' to='stop3+14n'
.meas tran returned param='flagq_ret > vdd/2 && flagq_end < vdd/2 && liveq_end < vdd/2 ? 1 : 0'

* every flag held at the end
.meas tran flag3_end find v(flag3) at='stop3+14n'
.meas tran flag6_end find v(flag6) at='stop3+14n'
.meas tran flagp_end find v(flagp) at='stop3+14n'
.meas tran flagr_end find v(flagr) at='stop3+14n'
.meas tran flags_set param='(flag3_end > vdd/2) + (flag6_end > vdd/2) + (flagp_end > vdd/2) + (flagr_end > vdd/2)'
.end
