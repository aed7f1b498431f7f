outgate leaf bench: enable at awkward phases, force, then preset with the clock and enable running
.include ../../build/xschem/outgate.spice
.include ../../build/xschem/obuf.spice

.param tper=1.6667n
vdd vdd 0 {vdd}
vss vss 0 0

* clk rises near 0.25 ns + k T and falls near 1.08 ns + k T
vclk c0 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
xbc clk c0 vdd vss sg13g2_buf_2

* en: up 20 ps before a rising edge, down 30 ps after one,
* then up and down on falling edges, and down and up around the last preset
ven e0 0 pwl(0 0
+ {3*tper+0.18n} 0 {3*tper+0.23n} {vdd}
+ {8*tper+0.28n} {vdd} {8*tper+0.33n} 0
+ {12*tper+1.06n} 0 {12*tper+1.11n} {vdd}
+ {17*tper+1.06n} {vdd} {17*tper+1.11n} 0
+ {19*tper+0.5n} 0 {19*tper+0.55n} {vdd}
+ {44*tper+0.6n} {vdd} {44*tper+0.65n} 0
+ {50*tper+0.6n} 0 {50*tper+0.65n} {vdd})
xbe en e0 vdd vss sg13g2_buf_2

* force: up in the middle of a high phase, down in the middle of another
vforce f0 0 pwl(0 0 {23*tper+0.6n} 0 {23*tper+0.65n} {vdd} {26*tper+0.6n} {vdd} {26*tper+0.65n} 0)
xbf force f0 vdd vss sg13g2_buf_2

* preset with en high: up in a low phase and down in a high one (a), up in a high
* phase and down in a low one (b), down 20 ps before a falling edge (c); then with
* en low, as the logic drives it (d). The logic raises preset a cycle after out_en
* falls, so only rst_n in operation can cut a pulse as (b) does, and htd then cuts
* clk_corr at the same moment.
vpreset p0 0 pwl(0 0
+ {28*tper+1.45n} 0 {28*tper+1.5n} {vdd} {32*tper+0.6n} {vdd} {32*tper+0.65n} 0
+ {35*tper+0.6n} 0 {35*tper+0.65n} {vdd} {37*tper+1.45n} {vdd} {37*tper+1.5n} 0
+ {40*tper+1.45n} 0 {40*tper+1.5n} {vdd} {42*tper+1.01n} {vdd} {42*tper+1.06n} 0
+ {46*tper+0.6n} 0 {46*tper+0.65n} {vdd} {48*tper+0.6n} {vdd} {48*tper+0.65n} 0)
xbp preset p0 vdd vss sg13g2_buf_2

xdut clk en force preset out vdd vss outgate
xload out clk_out vdd vss obuf
cload clk_out 0 200f

.tran 5p 88n

.control
run
let tper = 1.6667n
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]

* narrowest high or low pulse, leaving out the two that force and preset (b) cut
let tstart = 1n
let wmin = 1
let npulse = 0
repeat 80
  if tstart > 85n
    break
  end
  meas tran trise when v(out)=$&half rise=1 td=$&tstart
  meas tran tfall when v(out)=$&half fall=1 td=$&trise
  meas tran tnext when v(out)=$&half rise=1 td=$&tfall
  let cut = (tfall gt 23*tper) * (tfall lt 24*tper) + (tfall gt 35*tper) * (tfall lt 36*tper)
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
let force_low = vforce lt low
let force_ps = tforce * 1e12
echo force_ps = $&force_ps
echo force_low = $&force_low

* preset (b) cuts the pulse in flight within a gate delay
let tstart = 35*tper
meas tran tcut trig v(preset) val=$&half rise=1 td=$&tstart targ v(out) val=$&half fall=1 td=$&tstart
let preset_ps = tcut * 1e12
echo preset_ps = $&preset_ps

* out low from each preset until the first whole pulse after it, and the
* flip-flop cleared while preset is high, though clk keeps falling with en high
let tstart = 28*tper + 1.55n
let tstop = 33*tper + 0.15n
meas tran vouta max v(out) from=$&tstart to=$&tstop
let tstart = 28*tper + 2.2n
let tstop = 32*tper + 0.6n
meas tran vgatea max v(xdut.gate) from=$&tstart to=$&tstop
let tstart = 35*tper + 1.1n
let tstop = 39*tper + 0.15n
meas tran voutb max v(out) from=$&tstart to=$&tstop
let tstart = 35*tper + 1.3n
let tstop = 37*tper + 1.45n
meas tran vgateb max v(xdut.gate) from=$&tstart to=$&tstop
let tstart = 40*tper + 1.55n
let tstop = 43*tper + 0.15n
meas tran voutc max v(out) from=$&tstart to=$&tstop
let tstart = 40*tper + 2.2n
let tstop = 42*tper + 1.0n
meas tran vgatec max v(xdut.gate) from=$&tstart to=$&tstop
let tstart = 45*tper + 0.15n
let tstop = 51*tper + 0.15n
meas tran voutd max v(out) from=$&tstart to=$&tstop
let vout = max(max(vouta, voutb), max(voutc, voutd))
let vgate = max(max(vgatea, vgateb), vgatec)
let preset_low = vout lt low
let preset_cleared = vgate lt low
echo preset_out_max = $&vout
echo preset_low = $&preset_low
echo preset_cleared = $&preset_cleared

* the output opens again within three cycles of each release (of en for d), on a whole pulse
let ta = 32*tper + 0.625n
meas tran topena when v(out)=$&half rise=1 td=$&ta
meas tran tshuta when v(out)=$&half fall=1 td=$&topena
let tb = 37*tper + 1.475n
meas tran topenb when v(out)=$&half rise=1 td=$&tb
meas tran tshutb when v(out)=$&half fall=1 td=$&topenb
let tc = 42*tper + 1.035n
meas tran topenc when v(out)=$&half rise=1 td=$&tc
meas tran tshutc when v(out)=$&half fall=1 td=$&topenc
let td = 50*tper + 0.625n
meas tran topend when v(out)=$&half rise=1 td=$&td
meas tran tshutd when v(out)=$&half fall=1 td=$&topend
let reopen = max(max(topena - ta, topenb - tb), max(topenc - tc, topend - td))
let reopen_cycles = reopen / tper
let wopen = min(min(tshuta - topena, tshutb - topenb), min(tshutc - topenc, tshutd - topend))
let release_pulse_pct = 100 * wopen / tper
echo reopen_cycles = $&reopen_cycles
echo release_pulse_pct = $&release_pulse_pct
.endc
.end
