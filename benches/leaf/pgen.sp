pgen leaf bench: pulse width and delay at 600 MHz

.include ../../build/xschem/pgen.spice

.param per=1.667n

vdd vdd 0 {vdd}
vss vss 0 0

* tap-like drive, 100 ps edges behind 1k
vclk clk 0 pulse(0 {vdd} 0.2n 100p 100p {per/2-100p} {per})
rsrc clk in 1k

xdut in out vdd vss pgen

* htd rst inputs and the longest route (p4)
xload load_n out vdd vss sg13g2_inv_1
xload2 load_m out vdd vss sg13g2_inv_1
xcw out vss cap_cmim w=3e-6 l=3e-6 m=1

.tran 2p {4*per}

.meas tran width trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran delay trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran in_rise trig v(in) val={0.2*vdd} rise=3 targ v(in) val={0.8*vdd} rise=3
.meas tran peak_v max v(out) from={2*per} to={3*per}

.meas tran width_ps param='width*1e12'
.meas tran delay_ps param='delay*1e12'
.meas tran in_rise_ps param='in_rise*1e12'

.end
