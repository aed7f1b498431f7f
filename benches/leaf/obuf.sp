obuf leaf bench: edges and delay into 200 fF at 600 MHz
.include ../../build/xschem/obuf.spice
.include ../../build/xschem/outgate.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer and the output gate, held open
vclk c0 0 pulse(0 {vdd} 0.2n 50p 50p 783.35p 1.6667n)
xbc clk c0 vdd vss sg13g2_buf_2
xgate clk vdd vss vss in vdd vss outgate

xdut in out vdd vss obuf
cload out 0 200f

.tran 5p 12n

.control
run
let vhi = v(vdd)[0]
let half = vhi / 2
let v10 = 0.1 * vhi
let v90 = 0.9 * vhi

* edges and delays of the fifth cycle on
let tstart = 6.6668n
meas tran trise trig v(out) val=$&v10 rise=1 td=$&tstart targ v(out) val=$&v90 rise=1 td=$&tstart
meas tran tfall trig v(out) val=$&v90 fall=1 td=$&tstart targ v(out) val=$&v10 fall=1 td=$&tstart
meas tran drise trig v(in) val=$&half rise=1 td=$&tstart targ v(out) val=$&half rise=1 td=$&tstart
meas tran dfall trig v(in) val=$&half fall=1 td=$&tstart targ v(out) val=$&half fall=1 td=$&tstart
if trise <= 0 | tfall <= 0 | drise <= 0 | dfall <= 0
  echo obuf: edge measure failed
  quit 1
end
let tr_ps = trise * 1e12
let tf_ps = tfall * 1e12
let delay_ps = (drise + dfall) / 2 * 1e12
let dcd_ps = (drise - dfall) * 1e12
echo tr_ps = $&tr_ps
echo tf_ps = $&tf_ps
echo delay_ps = $&delay_ps
echo dcd_ps = $&dcd_ps
.endc
.end
