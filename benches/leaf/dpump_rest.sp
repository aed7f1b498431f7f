dpump rest bench: rest point through the core's output path, and the duty loop gain at 600 MHz
.include ../../build/xschem/dpump.spice
.include ../../build/xschem/outgate.spice
.include ../../build/xschem/obuf.spice

.param tp6=1.6667n tp3=3.3333n
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}

* vc1 held at the trimmed cell's duty point, typed in from the tcell bench (signoff sim runs
* of commit 17245b1, schematic); the corner is told by the supply
.param vduty = {vdd < 1.17 ? 0.5063 : (vdd > 1.23 ? 0.5099 : 0.5178)}

* the core's output path: a kit buffer for htd, outgate held open, obuf into 200 fF and
* the pump's own 7 fF of route; three high times a frequency around half a period
vs6a s6a 0 pulse(0 {vdd} 0.2n 50p 50p {0.47*tp6-50p} {tp6})
vs6b s6b 0 pulse(0 {vdd} 0.2n 50p 50p {0.50*tp6-50p} {tp6})
vs6c s6c 0 pulse(0 {vdd} 0.2n 50p 50p {0.53*tp6-50p} {tp6})
vs3a s3a 0 pulse(0 {vdd} 0.2n 50p 50p {0.47*tp3-50p} {tp3})
vs3b s3b 0 pulse(0 {vdd} 0.2n 50p 50p {0.50*tp3-50p} {tp3})
vs3c s3c 0 pulse(0 {vdd} 0.2n 50p 50p {0.53*tp3-50p} {tp3})
.subckt outpath src out vdd vss
rdrv src drv 200
xbuf corr drv vdd vss sg13g2_buf_4
ccorr corr vss 10f
xgate corr vdd vss vss gated vdd vss outgate
xobuf gated out vdd vss obuf
cload out vss 200f
cfb out vss 7f
.ends outpath
xp6a s6a k6a vdd vss outpath
xp6b s6b k6b vdd vss outpath
xp6c s6c k6c vdd vss outpath
xp3a s3a k3a vdd vss outpath
xp3b s3b k3b vdd vss outpath
xp3c s3c k3c vdd vss outpath

* vc1 held at the trimmed cell's duty point, current read in the holding source
xd6a k6a vdd idp6a vmid v6a vdd vss dpump
xd6b k6b vdd idp6b vmid v6b vdd vss dpump
xd6c k6c vdd idp6c vmid v6c vdd vss dpump
xd3a k3a vdd idp3a vmid v3a vdd vss dpump
xd3b k3b vdd idp3b vmid v3b vdd vss dpump
xd3c k3c vdd idp3c vmid v3c vdd vss dpump
ib6a idp6a 0 10u
ib6b idp6b 0 10u
ib6c idp6c 0 10u
ib3a idp3a 0 10u
ib3b idp3b 0 10u
ib3c idp3c 0 10u
vh6a v6a 0 {vduty}
vh6b v6b 0 {vduty}
vh6c v6c 0 {vduty}
vh3a v3a 0 {vduty}
vh3b v3b 0 {vduty}
vh3c v3c 0 {vduty}

* static source and sink in the middle of the window
xupmd vss vdd idpupmd vmid vupmd vdd vss dpump
xdnmd vdd vdd idpdnmd vmid vdnmd vdd vss dpump
ibupmd idpupmd 0 10u
ibdnmd idpdnmd 0 10u
vhupmd vupmd 0 {vdd/2}
vhdnmd vdnmd 0 {vdd/2}

.tran 5p 33n

.control
run
let tp6 = 1.6667n
let tp3 = 3.3333n
let half = v(vdd)[0] / 2

* current and high time at the pump's input over whole cycles after start-up
let ta = 10n
let tb6 = ta + 10 * tp6
let tb3 = ta + 6 * tp3
meas tran i6a avg i(vh6a) from=$&ta to=$&tb6
meas tran i6b avg i(vh6b) from=$&ta to=$&tb6
meas tran i6c avg i(vh6c) from=$&ta to=$&tb6
meas tran r6a when v(k6a)=$&half rise=1 td=$&ta
meas tran r6b when v(k6b)=$&half rise=1 td=$&ta
meas tran r6c when v(k6c)=$&half rise=1 td=$&ta
meas tran f6a when v(k6a)=$&half fall=1 td=$&r6a
meas tran f6b when v(k6b)=$&half fall=1 td=$&r6b
meas tran f6c when v(k6c)=$&half fall=1 td=$&r6c
let h6a = (f6a - r6a) * 1e12
let h6b = (f6b - r6b) * 1e12
let h6c = (f6c - r6c) * 1e12
meas tran i3a avg i(vh3a) from=$&ta to=$&tb3
meas tran i3b avg i(vh3b) from=$&ta to=$&tb3
meas tran i3c avg i(vh3c) from=$&ta to=$&tb3
meas tran r3a when v(k3a)=$&half rise=1 td=$&ta
meas tran r3b when v(k3b)=$&half rise=1 td=$&ta
meas tran r3c when v(k3c)=$&half rise=1 td=$&ta
meas tran f3a when v(k3a)=$&half fall=1 td=$&r3a
meas tran f3b when v(k3b)=$&half fall=1 td=$&r3b
meas tran f3c when v(k3c)=$&half fall=1 td=$&r3c
let h3a = (f3a - r3a) * 1e12
let h3b = (f3b - r3b) * 1e12
let h3c = (f3c - r3c) * 1e12

* least-squares line of current against high time; rest where it crosses zero
let hm6 = (h6a + h6b + h6c) / 3
let im6 = (i6a + i6b + i6c) / 3
let slope6 = ((h6a - hm6) * (i6a - im6) + (h6b - hm6) * (i6b - im6) + (h6c - hm6) * (i6c - im6)) / ((h6a - hm6)^2 + (h6b - hm6)^2 + (h6c - hm6)^2)
let hm3 = (h3a + h3b + h3c) / 3
let im3 = (i3a + i3b + i3c) / 3
let slope3 = ((h3a - hm3) * (i3a - im3) + (h3b - hm3) * (i3b - im3) + (h3c - hm3) * (i3c - im3)) / ((h3a - hm3)^2 + (h3b - hm3)^2 + (h3c - hm3)^2)
if slope6 >= 0 or slope3 >= 0
  echo dpump: current does not fall with the high time
  quit 1
end
let rest_err_ps_600 = hm6 - im6 / slope6 - tp6 * 1e12 / 2
let rest_err_ps_300 = hm3 - im3 / slope3 - tp3 * 1e12 / 2
let rest_pct_600 = 100 * rest_err_ps_600 / (tp6 * 1e12)
let rest_pct_300 = 100 * rest_err_ps_300 / (tp3 * 1e12)
echo rest_err_ps_600 = $&rest_err_ps_600
echo rest_err_ps_300 = $&rest_err_ps_300
echo rest_pct_600 = $&rest_pct_600
echo rest_pct_300 = $&rest_pct_300
let gain_a = -slope6 * tp6 * 1e12 / 100
let gain_na_per_pct = gain_a * 1e9
echo gain_na_per_pct = $&gain_na_per_pct

* static source and sink in the middle of the window over twelve cycles
let ta = 12n
let tb = ta + 12 * tp6
meas tran upmd avg i(vhupmd) from=$&ta to=$&tb
meas tran dnmd avg i(vhdnmd) from=$&ta to=$&tb
let iup_na = upmd * 1e9
let idn_na = -dnmd * 1e9
echo iup_na = $&iup_na
echo idn_na = $&idn_na

* At 600 MHz part of each phase goes into recharging the switched branch, so the slope against
* duty falls short of the static currents. The duty loop gain b at 600 MHz is the dpump bench's
* b_est times this ratio.
let running = 100 * gain_a / (upmd - dnmd)
echo running = $&running
.endc
.end
