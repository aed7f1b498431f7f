gmux leaf bench: delays and hand-off pulses at 600 MHz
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

* hand-off as in the loop: inputs 40 ps apart, sel moved across their common falling edge
.param tsel=9.3n
vclk2 c2 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
vclk3 c3 0 pulse(0 {vdd} 0.24n 50p 50p {tper/2-50p} {tper})
xb2 in2 c2 vdd vss sg13g2_buf_2
xb3 in3 c3 vdd vss sg13g2_buf_2
vsel2 s2 0 pwl(0 0 {tsel} 0 {tsel+50p} {vdd})
xbs2 sel2 s2 vdd vss sg13g2_buf_2
xhand in2 in3 sel2 hand vdd vss gmux
xloadh yh hand vdd vdd vss sg13g2_nand2_1
cwh hand 0 3f

.tran 5p 30n

.control
* defined before the first run, so they outlive each run's plot
let worst = 0
let tsel = 9.25n
let period = 1.6667n
run
let half = v(vdd)[0] / 2
let tper = 1.6667n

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

* longest rise-to-rise interval of the hand-off output over sel's phase, in 10 ps steps
* across 300 ps around the inputs' common falling edge; a lost edge reads 200%
repeat 31
  alterparam tsel = $&tsel
  reset
  tran 5p 14n
  let half = v(vdd)[0] / 2
  let tprev = -1
  meas tran tprev when v(hand)=$&half rise=1 td=7n
  if tprev < 0
    echo gmux: no hand-off output edge
    quit 1
  end
  let nrise = 0
  repeat 3
    let tr = -1
    meas tran tr when v(hand)=$&half rise=1 td=$&tprev+10p
    if tr < 0
      break
    end
    let worst = max(worst, tr - tprev)
    let tprev = tr
    let nrise = nrise + 1
  end
  if nrise < 3
    echo gmux: hand-off output stopped at sel $&tsel
    quit 1
  end
  let tsel = tsel + 10p
end
let handoff_period_pct = 100 * worst / period
echo handoff_period_pct = $&handoff_period_pct
.endc
.end
