* DLL loop with behavioural blocks, 600 MHz, 30% input duty
* Development bench: it checks the wiring of dll_core and the control sequence.

.include blocks.sp
.include ../../spice/vcdl.sp
.include ../../spice/pwcl.sp
.include ../../spice/dll_core.sp

.param period=1.6667n duty=0.3 edge=40p
vdd vdd 0 1.2
vsrc src 0 pulse(0 1.2 0.5n {edge} {edge} {duty*period-edge} {period})
Rsrc src ref_in 200
Cin ref_in 0 10f

* control steps at fixed times
vpre preset 0 pwl(0 1.2 5n 1.2 5.05n 0)
vcpen cp_en 0 1.2
vsel sel_corr 0 pwl(0 0 300n 0 300.05n 1.2)
voe out_en 0 pwl(0 0 320n 0 320.05n 1.2)
vpw pwcl_en 0 pwl(0 0 320n 0 320.05n 1.2)
vmis missing 0 0
* miss_clr once a clk_div cycle, as the logic raises it after each sample
vmclr miss_clr 0 pulse(0 1.2 14n 40p 40p {4*period} {8*period})
vb0 b0 0 0
vb1 b1 0 1.2
vb2 b2 0 0

xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en miss_clr missing b0 b1 b2
+ early lock_miss vctrl vc1 clk_corr vdd 0 dll_core
Cload clk_out 0 200f

.tran 2p 1000n
.control
run
meas tran vctrl_end find v(vctrl) at=995n
meas tran vc1_end find v(vc1) at=995n
meas tran miss_end find v(lock_miss) at=995n
meas tran early_end find v(early) at=995n
meas tran ref_edge when v(xdll.ref_g)=0.6 rise=last
meas tran fb_edge when v(xdll.fb_g)=0.6 rise=last
let phase_err_ps = (fb_edge - ref_edge)*1e12
print phase_err_ps
meas tran high when v(clk_out)=0.6 rise=last
meas tran low when v(clk_out)=0.6 fall=last
meas tran duty_out avg v(clk_out) from=950n to=995n
wrdata behav_loop.txt v(vctrl) v(vc1) v(lock_miss)
.endc
.end
