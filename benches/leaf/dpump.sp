dpump leaf bench: static mismatch, hold at vmid, step at 60%, duty loop gain from the static currents
.include ../../build/xschem/dpump.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/tcell.spice

.param tp6=1.6667n
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}

* duty loop gain b = 2 K_t I_dp / C1 at the trimmed cell's duty point. K_t and the duty
* point's vc1 are typed in from the tcell bench (signoff sim runs of commit 17245b1,
* schematic), K_t being the slope of a quadratic fit over five points 10 mV apart around
* the duty point, run with that bench's trim_curve at its lock vctrl. The corner is told
* by the supply, so a run at another supply takes the typical figures.
.param kt = {vdd < 1.17 ? 458p : (vdd > 1.23 ? 316p : 357p)}
.param vduty = {vdd < 1.17 ? 0.5063 : (vdd > 1.23 ? 0.5099 : 0.5178)}

* plain kit-buffer clocks for the free-running vc1 checks
vc50 c50 0 pulse(0 {vdd} 0.2n 50p 50p {0.5*tp6-50p} {tp6})
vc60 c60 0 pulse(0 {vdd} 0.2n 50p 50p {0.6*tp6-50p} {tp6})
xb50 clk50 c50 vdd vss sg13g2_buf_2
xb60 clk60 c60 vdd vss sg13g2_buf_2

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

.tran 5p 33n

.control
run
let tp6 = 1.6667n
let half = v(vdd)[0] / 2

* the static figures over twelve cycles
let ta = 12n
let tb = ta + 12 * tp6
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
let tc = ta + 12 * tp6
meas tran va find v(vcrun) at=$&ta
meas tran vb find v(vcrun) at=$&tc
let step60_uv = (va - vb) / 12 * 1e6
echo step60_uv = $&step60_uv
meas tran voff find v(vcoff) at=30n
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

.endc
.end
