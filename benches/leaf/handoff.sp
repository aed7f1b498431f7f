gmux hand-off bench: sel moved across the inputs' common falling edge, inputs 40 ps apart, 600 MHz
.include ../../build/xschem/gmux.spice

* a bench of its own, so that the 31 runs of the sweep carry only the one multiplexer
.param tper=1.6667n
.param tsel=4.25n
vdd vdd 0 {vdd}
vss vss 0 0

* as at the hand-off in the loop: the two inputs 40 ps apart, through kit buffers
vclk2 c2 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
vclk3 c3 0 pulse(0 {vdd} 0.24n 50p 50p {tper/2-50p} {tper})
xb2 in2 c2 vdd vss sg13g2_buf_2
xb3 in3 c3 vdd vss sg13g2_buf_2
* sel rises at tsel; the common falling edge is at 4.367 ns, two cycles after the start
vsel2 s2 0 pwl(0 0 {tsel} 0 {tsel+50p} {vdd})
xbs2 sel2 s2 vdd vss sg13g2_buf_2
xhand in2 in3 sel2 hand vdd vss gmux

* next stage: the start-control feedback gate
xloadh yh hand vdd vdd vss sg13g2_nand2_1
cwh hand 0 3f

.control
* defined before the first run, so that they outlive each run's plot
let tper = 1.6667n
let worst = 0
let tsel = 4.25n
* longest rise-to-rise interval of the output over sel's phase, in 10 ps steps across 300 ps
* around the inputs' common falling edge: three intervals from the rise before sel moves (3.53 ns)
* to 8.53 ns; a lost edge reads 200%
repeat 31
  alterparam tsel = $&tsel
  reset
  tran 5p 9n
  let half = v(vdd)[0] / 2
  let tprev = -1
  meas tran tprev when v(hand)=$&half rise=1 td=2n
  if tprev < 0
    echo handoff: no output edge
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
    echo handoff: output stopped with sel at $&tsel
    quit 1
  end
  let tsel = tsel + 10p
end
let handoff_period_pct = 100 * worst / tper
echo handoff_period_pct = $&handoff_period_pct
.endc
.end
