* cp leaf bench: pump currents by band over the compliance window, clamps to vpreset and vsearch
.include ../../build/xschem/cp.spice

.param vhi={vdd-0.35}
.param vpre={vdd-0.35}
.param vsrch={vdd-0.45}

vdd vdd 0 {vdd}

* bias stand-ins
iicp0 icp0 0 10u
iicp7 icp7 0 10u
iicp2 icp2 0 10u
iicp3 icp3 0 10u
vpreset vpreset 0 {vpre}
vsearch vsearch 0 {vsrch}
vlow low 0 0
vhigh high 0 {vdd}

* band 0 and band 7 pumps, each vctrl held by a source that reads the current
* 20 ns windows: up at 0.35 V, down at 0.35 V, up at 0.6 V, down at 0.6 V, up and down at vdd - 0.35 V
vup_s up_s 0 pwl(0 {vdd} 19.9n {vdd} 20n 0 39.9n 0 40n {vdd} 59.9n {vdd} 60n 0 79.9n 0 80n {vdd} 99.9n {vdd} 100n 0)
vdn_s dn_s 0 pwl(0 0 19.9n 0 20n {vdd} 39.9n {vdd} 40n 0 59.9n 0 60n {vdd} 79.9n {vdd} 80n 0 99.9n 0 100n {vdd})
xbu up up_s vdd 0 sg13g2_buf_2
xiu upb up vdd 0 sg13g2_inv_2
xbd dn dn_s vdd 0 sg13g2_buf_2
xid dnb dn vdd 0 sg13g2_inv_2
vlevel level 0 pwl(0 0.35 39.9n 0.35 40n 0.6 79.9n 0.6 80n {vhi} 120n {vhi})
vc0 vc0 level 0
vc7 vc7 level 0
x0 up upb dn dnb icp0 low high vpreset vsearch low low low vc0 vdd 0 cp
x7 up upb dn dnb icp7 low high vpreset vsearch high high high vc7 vdd 0 cp

* preset high after the pump has pulled vctrl low
vdn2_s dn2_s 0 {vdd}
xbd2 dn2 dn2_s vdd 0 sg13g2_buf_2
xid2 dn2b dn2 vdd 0 sg13g2_inv_2
vpst2_s pst2_s 0 pwl(0 0 20n 0 20.05n {vdd})
xbp2 pst2 pst2_s vdd 0 sg13g2_buf_2
x2 low high dn2 dn2b icp2 pst2 high vpreset vsearch low low low vc2 vdd 0 cp

* cp_en low with preset low: the search clamp
ven3_s en3_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xbe3 en3 en3_s vdd 0 sg13g2_buf_2
x3 low high dn2 dn2b icp3 low en3 vpreset vsearch low low low vc3 vdd 0 cp

.tran 20p 120n

.meas tran iup0_a avg i(vc0) from=10n to=19.5n
.meas tran idn0_a avg i(vc0) from=30n to=39.5n
.meas tran iup0_b avg i(vc0) from=50n to=59.5n
.meas tran idn0_b avg i(vc0) from=70n to=79.5n
.meas tran iup0_c avg i(vc0) from=90n to=99.5n
.meas tran idn0_c avg i(vc0) from=110n to=119.5n
.meas tran iup7_b avg i(vc7) from=50n to=59.5n
.meas tran idn7_b avg i(vc7) from=70n to=79.5n
.meas tran iup7_a avg i(vc7) from=10n to=19.5n
.meas tran idn7_a avg i(vc7) from=30n to=39.5n
.meas tran iup7_c avg i(vc7) from=90n to=99.5n
.meas tran idn7_c avg i(vc7) from=110n to=119.5n
.meas tran iup_ua_0v35 param='iup0_a*1e6'
.meas tran idn_ua_0v35 param='-idn0_a*1e6'
.meas tran iup_ua_0v6 param='iup0_b*1e6'
.meas tran idn_ua_0v6 param='-idn0_b*1e6'
.meas tran iup_ua_vhi param='iup0_c*1e6'
.meas tran idn_ua_vhi param='-idn0_c*1e6'
.meas tran iup_b7_ua_0v6 param='iup7_b*1e6'
.meas tran idn_b7_ua_0v6 param='-idn7_b*1e6'
.meas tran band_ratio param='iup0_b/iup7_b'
.meas tran mismatch_pct param='200*max(max(abs(iup0_a+idn0_a)/abs(idn0_a-iup0_a), abs(iup0_b+idn0_b)/abs(idn0_b-iup0_b)), abs(iup0_c+idn0_c)/abs(idn0_c-iup0_c))'
.meas tran mismatch_b7_pct param='200*max(max(abs(iup7_a+idn7_a)/abs(idn7_a-iup7_a), abs(iup7_b+idn7_b)/abs(idn7_b-iup7_b)), abs(iup7_c+idn7_c)/abs(idn7_c-iup7_c))'

.meas tran vc2_low find v(vc2) at=19n
.meas tran vc2_end find v(vc2) at=119n
.meas tran vpreset_err_mv param='(vc2_end-vpre)*1000'
.meas tran vc3_end find v(vc3) at=119n
.meas tran vsearch_err_mv param='(vc3_end-vsrch)*1000'
.meas tran preset_settle trig v(pst2) val={vdd/2} rise=1 targ v(vc2) val={vpre-0.01} rise=1
.meas tran preset_settle_ns param='preset_settle*1e9'
.end
