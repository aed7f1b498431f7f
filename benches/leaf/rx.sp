* rx leaf bench: delay and duty distortion at 600 MHz, 30% and 60% duty

.include ../../build/xschem/rx.spice
.include ../../build/xschem/div8.spice
.include ../../build/xschem/gmux.spice

vdd vdd 0 {vdd}

* 1 Tohm from every node to ground, because at ss and -40 C the divider load's
* dynamic nodes leak too little for the operating point to converge
.option rshunt=1e12

* kit buffer drive, and the core's load: the dummy gmux with both inputs on rxo, div8, the
* route, and start_ctl's line gate, which is open when rxo rises and puts the line's input
* behind it; that part stands as 62 fF, its share of rxo's charge on a rising edge in the
* core at typ
.subckt chain in out vdd params: duty=0.3
vsrc src 0 pulse(0 {vdd} 200p 50p 50p {duty*1.6667n-50p} 1.6667n)
xdrv in src vdd 0 sg13g2_buf_2
xdut in out vdd 0 rx
xgmuxd out out 0 refm vdd 0 gmux
cwrefm refm 0 3f
xdiv out div vdd 0 div8
cwrxo out 0 14f
cgate out 0 62f
.ends

x30 in30 out30 vdd chain duty=0.3
x60 in60 out60 vdd chain duty=0.6

.control
tran 5p 10n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let low = 0.2 * v(vdd)[length(v(vdd)) - 1]
let high = 0.8 * v(vdd)[length(v(vdd)) - 1]

* fifth cycle, after the divider and flip-flop settle
let in30_r = -1
let in30_f = -1
let out30_r = -1
let out30_f = -1
meas tran in30_r when v(in30)=half rise=5
meas tran in30_f when v(in30)=half fall=5
meas tran out30_r when v(out30)=half rise=5
meas tran out30_f when v(out30)=half fall=5

let in60_r = -1
let in60_f = -1
let out60_r = -1
let out60_f = -1
meas tran in60_r when v(in60)=half rise=5
meas tran in60_f when v(in60)=half fall=5
meas tran out60_r when v(out60)=half rise=5
meas tran out60_f when v(out60)=half fall=5

* rxo's 20 to 80% rising edge, which gmuxd sees
let edge_r = -1
meas tran edge_r trig v(out30) val=$&low rise=5 targ v(out30) val=$&high rise=5

let found = in30_r gt 0 and in30_f gt 0 and out30_r gt 0 and out30_f gt 0
let found = found and in60_r gt 0 and in60_f gt 0 and out60_r gt 0 and out60_f gt 0 and edge_r gt 0
if found
  let rise_ps = 0.5e12 * (out30_r - in30_r + out60_r - in60_r)
  let fall_ps = 0.5e12 * (out30_f - in30_f + out60_f - in60_f)
  let delay_ps = 0.5 * (rise_ps + fall_ps)
  let dcd30_ps = 1e12 * ((out30_f - out30_r) - (in30_f - in30_r))
  let dcd60_ps = 1e12 * ((out60_f - out60_r) - (in60_f - in60_r))
  echo "delay_rise_ps = $&rise_ps"
  echo "delay_fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "dcd30_ps = $&dcd30_ps"
  echo "dcd60_ps = $&dcd60_ps"
  let edge_ps = 1e12 * edge_r
  echo "rise_edge_ps = $&edge_ps"
else
  echo "rx edges missing"
  quit 1
end
.endc

.end
