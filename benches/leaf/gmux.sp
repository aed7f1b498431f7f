gmux leaf bench: delays and narrowest output pulse at 600 MHz, sel switched at no particular phase
.include ../../build/xschem/gmux.spice

.param tper=1.6667n
vdd vdd 0 {vdd}
vss vss 0 0

* two clocks 0.3 T apart, through kit buffers
vclk0 c0 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
vclk1 c1 0 pulse(0 {vdd} {0.2n+0.3*tper} 50p 50p {tper/2-50p} {tper})
xb0 in0 c0 vdd vss sg13g2_buf_2
xb1 in1 c1 vdd vss sg13g2_buf_2

* sel to in1 at 10 ns, back to in0 at 20 ns, at no particular phase
vsel s0 0 pwl(0 0 10.03n 0 10.08n {vdd} 20.41n {vdd} 20.46n 0)
xbs sel s0 vdd vss sg13g2_buf_2

xdut in0 in1 sel out vdd vss gmux

* next stage: the start-control feedback gate
xload y out vdd vdd vss sg13g2_nand2_1
cw out 0 3f

.tran 5p 30n

.control
let tper = 1.6667n
run
let half = v(vdd)[0] / 2

* input to output, rising edges, well away from the switches
let t0 = -1
let t1 = -1
meas tran t0 trig v(in0) val=$&half rise=1 td=6.6668n targ v(out) val=$&half rise=1 td=6.6668n
meas tran t1 trig v(in1) val=$&half rise=1 td=15n targ v(out) val=$&half rise=1 td=15n
let t0_ps = t0 * 1e12
let t1_ps = t1 * 1e12
if t0 <= 0 | t1 <= 0 | t0 > 1n | t1 > 1n
  echo gmux: delay measure failed
  quit 1
end
let skew_ps = t1_ps - t0_ps
echo t0_ps = $&t0_ps
echo t1_ps = $&t1_ps
echo skew_ps = $&skew_ps

* narrowest high or low pulse of out from 3 ns to the end
let tstart = 3n
let wmin = 1
let npulse = 0
repeat 40
  if tstart > 27.5n
    break
  end
  let trise = -1
  let tfall = -1
  let tnext = -1
  meas tran trise when v(out)=$&half rise=1 td=$&tstart
  if trise < 0
    break
  end
  meas tran tfall when v(out)=$&half fall=1 td=$&trise
  if tfall < 0
    break
  end
  let wmin = min(wmin, tfall - trise)
  let npulse = npulse + 1
  meas tran tnext when v(out)=$&half rise=1 td=$&tfall
  if tnext < 0
    break
  end
  let wmin = min(wmin, tnext - tfall)
  let tstart = tfall
end
if npulse < 10
  echo gmux: only $&npulse output pulses
  quit 1
end
let min_pulse_pct = 100 * wmin / tper
echo pulses = $&npulse
echo min_pulse_pct = $&min_pulse_pct

.endc
.end
