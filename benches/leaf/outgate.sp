outgate leaf bench: enable at awkward phases, then force
.include ../../build/xschem/outgate.spice
.include ../../build/xschem/obuf.spice

.param tper=1.6667n
vdd vdd 0 {vdd}
vss vss 0 0

* clk rises near 0.25 ns + k T and falls near 1.08 ns + k T
vclk c0 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
xbc clk c0 vdd vss sg13g2_buf_2

* en: up 20 ps before a rising edge, down 30 ps after one,
* then up and down on falling edges
ven e0 0 pwl(0 0
+ {3*tper+0.18n} 0 {3*tper+0.23n} {vdd}
+ {8*tper+0.28n} {vdd} {8*tper+0.33n} 0
+ {12*tper+1.06n} 0 {12*tper+1.11n} {vdd}
+ {17*tper+1.06n} {vdd} {17*tper+1.11n} 0
+ {19*tper+0.5n} 0 {19*tper+0.55n} {vdd})
xbe en e0 vdd vss sg13g2_buf_2

* force: up in the middle of a high phase, down in the middle of another
vforce f0 0 pwl(0 0 {23*tper+0.6n} 0 {23*tper+0.65n} {vdd} {26*tper+0.6n} {vdd} {26*tper+0.65n} 0)
xbf force f0 vdd vss sg13g2_buf_2

xdut clk en force out vdd vss outgate
xload out clk_out vdd vss obuf
cload clk_out 0 200f

.tran 5p 52n

.control
run
let tper = 1.6667n
let half = v(vdd)[0] / 2

* narrowest high or low pulse, leaving out the one that force cuts
let tstart = 1n
let wmin = 1
let npulse = 0
repeat 60
  if tstart > 49n
    break
  end
  meas tran trise when v(out)=$&half rise=1 td=$&tstart
  meas tran tfall when v(out)=$&half fall=1 td=$&trise
  meas tran tnext when v(out)=$&half rise=1 td=$&tfall
  let cut = (tfall gt 23*tper) * (tfall lt 24*tper)
  if cut = 0
    let wmin = min(wmin, tfall - trise)
    let wmin = min(wmin, tnext - tfall)
  end
  let npulse = npulse + 1
  let tstart = tfall
end
let min_pulse_pct = 100 * wmin / tper
echo pulses = $&npulse
echo min_pulse_pct = $&min_pulse_pct

* force: out low within a gate delay and for as long as it is held
let tstart = 23*tper
meas tran tforce trig v(force) val=$&half rise=1 td=$&tstart targ v(out) val=$&half fall=1 td=$&tstart
let tstart = 23*tper + 0.95n
let tstop = 26*tper + 0.6n
meas tran vforce max v(out) from=$&tstart to=$&tstop
let force_low = vforce lt 0.1 * v(vdd)[0]
let force_ps = tforce * 1e12
echo force_ps = $&force_ps
echo force_low = $&force_low
.endc
.end
