* bias leaf bench: start-up on a slow supply ramp, outputs and current

.include ../../build/xschem/bias.spice

* the supply ramps from zero so the start-up circuit must act
vdd vdd 0 pwl(0 0 10u {vdd})
vsense vdd vddb 0
xdut icp idp vpreset vsearch vmid vddb 0 bias

* pump diodes on the mirror outputs
xicp_load dicp dicp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vicp dicp icp 0
xidp_load didp didp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vidp didp idp 0

* clamp switches into the pump capacitors, closed at 16 us from 0 V
vsw sw_src 0 pwl(0 0 16u 0 16.05u {vdd})
xsw_buf sw sw_src vdd 0 sg13g2_buf_2
xsw_inv swb sw vdd 0 sg13g2_inv_1
xpre_n vpreset sw cpre 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpre_p vpreset swb cpre vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcpre cpre 0 cap_cmim w=14u l=14u
xmid_n vmid sw cmid 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmid_p vmid swb cmid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcmid cmid 0 cap_cmim w=26u l=26u
xsrch_n vsearch sw csrch 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsrch_p vsearch swb csrch vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcsrch csrch 0 cap_cmim w=14u l=14u

.control
tran 1n 16.6u

* settled values before the switches close
meas tran icp_a avg i(vicp) from=15u to=15.9u
meas tran idp_a avg i(vidp) from=15u to=15.9u
meas tran supply_a avg i(vsense) from=15u to=15.9u
meas tran vpreset_v avg v(vpreset) from=15u to=15.9u
meas tran vmid_v avg v(vmid) from=15u to=15.9u
meas tran vsearch_v avg v(vsearch) from=15u to=15.9u
let icp_ua = icp_a * 1e6
let idp_ua = idp_a * 1e6
let itotal_ua = (supply_a + icp_a + idp_a) * 1e6
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let vpreset_top_mv = (vdd_v - 0.35 - vpreset_v) * 1e3
echo "icp_ua = $&icp_ua"
echo "idp_ua = $&idp_ua"
echo "itotal_ua = $&itotal_ua"
let vsearch_below_mv = (vpreset_v - vsearch_v) * 1e3
echo "vpreset_below_top_mv = $&vpreset_top_mv"
echo "vsearch_below_vpreset_mv = $&vsearch_below_mv"

* recovery to 10 mV of the settled value after the 0 V capacitors connect
let pre_level = vpreset_v - 0.01
let mid_level = vmid_v - 0.01
let sw_level = 0.5 * vdd_v
let t_close = -1
let t_pre = -1
let t_mid = -1
let t_srch = -1
let srch_level = vsearch_v - 0.01
meas tran t_close when v(sw)=sw_level rise=1 from=15.9u
meas tran t_pre when v(vpreset)=pre_level rise=1 from=15.9u
meas tran t_mid when v(vmid)=mid_level rise=1 from=15.9u
meas tran t_srch when v(vsearch)=srch_level rise=1 from=15.9u
if t_close gt 0 and t_pre gt 0 and t_mid gt 0 and t_srch gt 0
  let vpreset_settle_ns = (t_pre - t_close) * 1e9
  let vmid_settle_ns = (t_mid - t_close) * 1e9
  let vsearch_settle_ns = (t_srch - t_close) * 1e9
  echo "vpreset_settle_ns = $&vpreset_settle_ns"
  echo "vmid_settle_ns = $&vmid_settle_ns"
  echo "vsearch_settle_ns = $&vsearch_settle_ns"
else
  echo "bias outputs did not recover after the switch"
  quit 1
end
.endc

.end
