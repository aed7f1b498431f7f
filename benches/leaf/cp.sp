* cp leaf bench: pump currents over the compliance window, preset clamp
.include ../../build/xschem/cp.spice

.param vhi={vdd-0.35}
.param vpre={vdd-0.35}

vdd vdd 0 {vdd}

* bias stand-ins
iicp1 icp1 0 10u
iicp2 icp2 0 10u
iicp3 icp3 0 10u
vpreset vpreset 0 {vpre}

* pump under test, vctrl held by a source that reads the current
* 20 ns windows: up at 0.35 V, down at 0.35 V, up at 0.6 V, down at 0.6 V, up and down at vdd - 0.35 V
vup_s up_s 0 pwl(0 {vdd} 19.9n {vdd} 20n 0 39.9n 0 40n {vdd} 59.9n {vdd} 60n 0 79.9n 0 80n {vdd} 99.9n {vdd} 100n 0)
vdn_s dn_s 0 pwl(0 0 19.9n 0 20n {vdd} 39.9n {vdd} 40n 0 59.9n 0 60n {vdd} 79.9n {vdd} 80n 0 99.9n 0 100n {vdd})
xbu up up_s vdd 0 sg13g2_buf_2
xiu upb up vdd 0 sg13g2_inv_2
xbd dn dn_s vdd 0 sg13g2_buf_2
xid dnb dn vdd 0 sg13g2_inv_2
vctrl vctrl 0 pwl(0 0.35 39.9n 0.35 40n 0.6 79.9n 0.6 80n {vhi} 120n {vhi})
vpst pst 0 0
vcpen cpen 0 {vdd}
x1 up upb dn dnb icp1 pst cpen vpreset vctrl vdd 0 cp

* preset high after the pump has pulled vctrl low
vdn2_s dn2_s 0 {vdd}
xbd2 dn2 dn2_s vdd 0 sg13g2_buf_2
xid2 dn2b dn2 vdd 0 sg13g2_inv_2
vpst2_s pst2_s 0 pwl(0 0 20n 0 20.05n {vdd})
xbp2 pst2 pst2_s vdd 0 sg13g2_buf_2
x2 0 vdd dn2 dn2b icp2 pst2 cpen vpreset vc2 vdd 0 cp

* cp_en low, same sequence
ven3_s en3_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xbe3 en3 en3_s vdd 0 sg13g2_buf_2
x3 0 vdd dn2 dn2b icp3 pst en3 vpreset vc3 vdd 0 cp

.tran 20p 120n

.meas tran iup_a avg i(vctrl) from=10n to=19.5n
.meas tran idn_a avg i(vctrl) from=30n to=39.5n
.meas tran iup_b avg i(vctrl) from=50n to=59.5n
.meas tran idn_b avg i(vctrl) from=70n to=79.5n
.meas tran iup_c avg i(vctrl) from=90n to=99.5n
.meas tran idn_c avg i(vctrl) from=110n to=119.5n
.meas tran iup_ua_0v35 param='iup_a*1e6'
.meas tran idn_ua_0v35 param='-idn_a*1e6'
.meas tran iup_ua_0v6 param='iup_b*1e6'
.meas tran idn_ua_0v6 param='-idn_b*1e6'
.meas tran iup_ua_vhi param='iup_c*1e6'
.meas tran idn_ua_vhi param='-idn_c*1e6'
.meas tran mismatch_pct param='200*max(max(abs(iup_a+idn_a)/abs(idn_a-iup_a), abs(iup_b+idn_b)/abs(idn_b-iup_b)), abs(iup_c+idn_c)/abs(idn_c-iup_c))'

.meas tran vc2_low find v(vc2) at=19n
.meas tran vc2_end find v(vc2) at=119n
.meas tran vpreset_err_mv param='(vc2_end-vpre)*1000'
.meas tran vc3_end find v(vc3) at=119n
.meas tran cpen_err_mv param='(vc3_end-vpre)*1000'
.meas tran preset_settle trig v(pst2) val={vdd/2} rise=1 targ v(vc2) val={vpre-0.01} rise=1
.meas tran preset_settle_ns param='preset_settle*1e9'
.end
