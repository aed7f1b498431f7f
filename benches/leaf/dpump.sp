dpump leaf bench: average current against duty, static mismatch, hold at vmid, duty loop gain
.include ../../build/xschem/dpump.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/tcell.spice

.param tper=1.6667n
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}

* 600 MHz clocks of 40, 50 and 60% duty through kit buffers
vc40 c40 0 pulse(0 {vdd} 0.2n 50p 50p {0.4*tper-50p} {tper})
vc50 c50 0 pulse(0 {vdd} 0.2n 50p 50p {0.5*tper-50p} {tper})
vc60 c60 0 pulse(0 {vdd} 0.2n 50p 50p {0.6*tper-50p} {tper})
xb40 clk40 c40 vdd vss sg13g2_buf_2
xb50 clk50 c50 vdd vss sg13g2_buf_2
xb60 clk60 c60 vdd vss sg13g2_buf_2

* vc1 held at vdd/2, current read in the holding source
xd40 clk40 vdd idp40 vmid vc40 vdd vss dpump
xd50 clk50 vdd idp50 vmid vc50 vdd vss dpump
xd60 clk60 vdd idp60 vmid vc60 vdd vss dpump
ib40 idp40 0 10u
ib50 idp50 0 10u
ib60 idp60 0 10u
vh40 vc40 0 {vdd/2}
vh50 vc50 0 {vdd/2}
vh60 vc60 0 {vdd/2}

* static source and sink at both ends of the window and the middle
xuplo vss vdd idpuplo vmid vuplo vdd vss dpump
xupmd vss vdd idpupmd vmid vupmd vdd vss dpump
xuphi vss vdd idpuphi vmid vuphi vdd vss dpump
xdnlo vdd vdd idpdnlo vmid vdnlo vdd vss dpump
xdnmd vdd vdd idpdnmd vmid vdnmd vdd vss dpump
xdnhi vdd vdd idpdnhi vmid vdnhi vdd vss dpump
ibuplo idpuplo 0 10u
ibupmd idpupmd 0 10u
ibuphi idpuphi 0 10u
ibdnlo idpdnlo 0 10u
ibdnmd idpdnmd 0 10u
ibdnhi idpdnhi 0 10u
vhuplo vuplo 0 0.35
vhupmd vupmd 0 {vdd/2}
vhuphi vuphi 0 {vdd-0.35}
vhdnlo vdnlo 0 0.35
vhdnmd vdnmd 0 {vdd/2}
vhdnhi vdnhi 0 {vdd-0.35}

* free vc1: disabled from 0.1 V under vmid, and running at 60% from vmid
xdoff clk50 vss idpoff vmid vcoff vdd vss dpump
xdrun clk60 vdd idprun vmid vcrun vdd vss dpump
iboff idpoff 0 10u
ibrun idprun 0 10u
.ic v(vcoff)={vdd/2-0.1} v(vcrun)={vdd/2}

* duty loop gain b = 2 K_t I_dp / C1 at the trimmed cell's duty point. K_t and the duty
* point's vc1 are typed in from the tcell bench (signoff sim runs of commit 17245b1,
* schematic), K_t being the slope of a quadratic fit over five points 10 mV apart around
* the duty point, run with that bench's trim_curve at its lock vctrl. The corner is told
* by the supply, so a run at another supply takes the typical figures.
.param kt = {vdd < 1.17 ? 458p : (vdd > 1.23 ? 316p : 357p)}
.param vduty = {vdd < 1.17 ? 0.5063 : (vdd > 1.23 ? 0.5099 : 0.5178)}
vhigh high 0 {vdd}
* K_t in ps/V as a node, so that the control section can read it
vkt kt_ps 0 {kt * 1e12}
xbup icpup idpup vpup vsup vmup vdd vss bias
xbdn icpdn idpdn vpdn vsdn vmdn vdd vss bias
xbc icpc idpc vpc vsc vmc vdd vss bias
xgup vss high idpup vmup vgup vdd vss dpump
xgdn high high idpdn vmdn vgdn vdd vss dpump
vgup vgup 0 {vduty}
vgdn vgdn 0 {vduty}
* C1: the pump enabled and idle, both trimmed cells with tap 8 low, the route's 17 fF
xgc vss high idpc vmc vc1c vdd vss dpump
xtc vss tcc vc1c vdd vss tcell
xtr vss trc vc1c vdd vss tcell
cwvc1 vc1c vss 17f
vac vc1c 0 dc {vduty} ac 1

.tran 10p 40n

.control
run
let tper = 1.6667n
let half = v(vdd)[0] / 2

* twelve whole cycles after the start-up
let ta = 12n
let tb = ta + 12 * tper
meas tran a40 avg i(vh40) from=$&ta to=$&tb
meas tran a50 avg i(vh50) from=$&ta to=$&tb
meas tran a60 avg i(vh60) from=$&ta to=$&tb
let i40_na = a40 * 1e9
let i50_na = a50 * 1e9
let i60_na = a60 * 1e9
echo i40_na = $&i40_na
echo i50_na = $&i50_na
echo i60_na = $&i60_na

* duty at each pump input and the duty where vc1 comes to rest
meas tran r40 when v(clk40)=$&half rise=1 td=$&ta
meas tran r50 when v(clk50)=$&half rise=1 td=$&ta
meas tran r60 when v(clk60)=$&half rise=1 td=$&ta
meas tran f40 when v(clk40)=$&half fall=1 td=$&r40
meas tran f50 when v(clk50)=$&half fall=1 td=$&r50
meas tran f60 when v(clk60)=$&half fall=1 td=$&r60
let h40 = f40 - r40
let h50 = f50 - r50
let h60 = f60 - r60
let d40 = 100 * h40 / tper
let d60 = 100 * h60 / tper
let d50_pct = 100 * h50 / tper
let slope = (a60 - a40) / (d60 - d40)
if slope >= 0
  echo dpump: current does not fall with duty
  quit 1
end
let rest_pct = d50_pct - a50 / slope
let gain_na = -slope
echo d50_pct = $&d50_pct
echo rest_pct = $&rest_pct
echo gain_na_per_pct = $&gain_na

* static source and sink, current out of each holding source
meas tran uplo avg i(vhuplo) from=$&ta to=$&tb
meas tran upmd avg i(vhupmd) from=$&ta to=$&tb
meas tran uphi avg i(vhuphi) from=$&ta to=$&tb
meas tran dnlo avg i(vhdnlo) from=$&ta to=$&tb
meas tran dnmd avg i(vhdnmd) from=$&ta to=$&tb
meas tran dnhi avg i(vhdnhi) from=$&ta to=$&tb
let iup_na = upmd * 1e9
let idn_na = -dnmd * 1e9
echo iup_na = $&iup_na
echo idn_na = $&idn_na
let mlo = 200 * (uplo + dnlo) / (uplo - dnlo)
let mmd = 200 * (upmd + dnmd) / (upmd - dnmd)
let mhi = 200 * (uphi + dnhi) / (uphi - dnhi)
let mismatch_pct = max(abs(mlo), max(abs(mmd), abs(mhi)))
echo mismatch_lo_pct = $&mlo
echo mismatch_mid_pct = $&mmd
echo mismatch_hi_pct = $&mhi
echo mismatch_pct = $&mismatch_pct

* vc1 step a cycle at 60% duty, and the hold at vmid
let tc = ta + 12 * tper
meas tran va find v(vcrun) at=$&ta
meas tran vb find v(vcrun) at=$&tc
let step60_uv = (va - vb) / 12 * 1e6
echo step60_uv = $&step60_uv
meas tran voff find v(vcoff) at=39n
let vmid_err_mv = (voff - half) * 1000
echo vmid_err_mv = $&vmid_err_mv

* b from the bias's own current and the capacitance on vc1; the ac run opens a new plot,
* so the operating point's vectors are read from op1
op
let idp_up = i(vgup)
let idp_dn = -i(vgdn)
let kt_ps_per_v = v(kt_ps)
if idp_up le 0 or idp_dn le 0
  echo dpump: no current at the duty point
  quit 1
end
ac lin 1 10meg 10meg
let c1 = -imag(i(vac)) / (2 * pi * 10e6)
if c1 le 0
  echo dpump: no capacitance on vc1
  quit 1
end
let c1_ff = c1 * 1e15
let idp_ua = (op1.idp_up + op1.idp_dn) / 2 * 1e6
let kt_ps_per_v = op1.kt_ps_per_v
let b_est = kt_ps_per_v * 1e-12 * (op1.idp_up + op1.idp_dn) / c1
echo c1_ff = $&c1_ff
echo idp_ua = $&idp_ua
echo kt_ps_per_v = $&kt_ps_per_v
echo b_est = $&b_est

* at 600 MHz part of each phase goes into recharging the switched branch, so the
* slope against duty falls short of the static currents; b_600 scales b_est by it
let running = 100 * tran1.gain_na / ((tran1.iup_na + tran1.idn_na) * 1e-9)
echo running = $&running
let b_600 = b_est * running
echo b_600 = $&b_600
.endc
.end
