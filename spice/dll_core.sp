* dll_core: the whole loop, leaves connected
* Wire loads are estimates (0.2 fF/um of route plus 1 fF a fanout); the drawn line carries
* its own.

.subckt dll_core ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en miss_clr missing b0 b1 b2
+ early lock_miss vctrl vc1 clk_corr vdd vss

* bias
xbias icp idp vpreset vsearch vmid vdd vss bias

* receiver
xrx ref_in rxo vdd vss rx
Cwrxo rxo vss 14f

* reference path: matched mux, start gate. Each multiplexer sits beside its driver, so refm
* and fbm carry equal routes to start_ctl.
xgmuxd rxo rxo vss refm vdd vss gmux
Cwrefm refm vss 8f
xstart refm rxo fbm t4 preset ref_g line_g fb_g early vdd vss start_ctl
Cwrefg ref_g vss 8f
Cwfbg fb_g vss 8f
* tap 4 back to start_ctl beside the line's input, about 50 um
Cwt4s t4 vss 5f

* detector and pump
xpfd ref_g fb_g preset up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp preset cp_en vpreset vsearch b0 b1 b2 vctrl vdd vss cp
Cwvctrl vctrl vss 40f

* line and pulse-width loop
xline line_g t4 t8 tc tr vctrl vc1 b0 b1 b2 vdd vss vcdl
* line gate to the line, 20 um; tr to the replica's pulse generator, 40 um
Cwlin line_g vss 4f
Cwtr tr vss 8f
xpwcl t4 tc preset vctrl b0 b1 b2 clk_out pwcl_en idp vmid vc1 clk_corr p4 vdd vss pwcl
* clk_corr to gmux beside the replica and to outgate
Cwcorr clk_corr vss 10f

* feedback replica of pgen and the htd set path, after the trimmed cell's copy; it sits
* beside the main detector on tap 4, so fb_rep carries the route to the multiplexer
xpgenr tr p8r vdd vss pgen
* the same set-pulse route as p8 in pwcl, so the hand-off step stays replica mismatch
Cwp8r p8r vss 5f
xhtdr p8r p4 preset vctrl b0 b1 b2 fb_rep vdd vss htd
Cwfbrep fb_rep vss 12f
xgmux fb_rep clk_corr sel_corr fbm vdd vss gmux
Cwfbm fbm vss 8f

* lock detector, with miss_clr and lock_miss routed about 100 um to the logic
xlock ref_g fb_g vctrl b0 b1 b2 preset miss_clr lock_miss vdd vss lockdet
Cwmclr miss_clr vss 21f
Cwlmiss lock_miss vss 21f

* output
xgate clk_corr out_en missing preset gated vdd vss outgate
xobuf gated clk_out vdd vss obuf

* divider for the logic
xdiv rxo clk_div vdd vss div8
.ends dll_core
