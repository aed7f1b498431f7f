dstagek bench: first edge after a long rest high, against the settled edges, band 0
.include ../../build/xschem/dstage.spice
.include ../../build/xschem/dstagek.spice

* every band off, so every bottom plate floats on its switch
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vct vctrl 0 {vdd/2}

* 200 ns at rest with the keeper stage's output high, then 4 ns pulses
vsrc src 0 pulse(0 {vdd} 200n 50p 50p 3.95n 8n)
xdrv a src vdd 0 sg13g2_buf_2
x1 a n1 vctrl b0 b1 b2 vdd 0 dstagek
x2 n1 n2 vctrl b0 b1 b2 vdd 0 dstage
x3 n2 n3 vctrl b0 b1 b2 vdd 0 dstagek
Cwn1 n1 0 4f
Cwn2 n2 0 4f
Cwn3 n3 0 4f

.control
tran 5p 232n 0 20p
meas tran vddv find v(vdd) at=1n
let half = vddv/2
meas tran plate_rest find v(x1.cb2) at=199n

* the input rises, the keeper stage's output falls
meas tran first trig v(a) val=$&half rise=1 targ v(n1) val=$&half fall=1
meas tran third trig v(a) val=$&half rise=3 targ v(n1) val=$&half fall=3
meas tran plate_min min v(x1.cb2) from=199n to=232n
if first < 0 or third < 0
  echo "error: keeper stage delay not measured"
end
let first_ps = first*1e12
let third_ps = third*1e12
let step_ps = (first - third)*1e12
echo "fall_first_ps = $&first_ps"
echo "fall_settled_ps = $&third_ps"
echo "first_step_ps = $&step_ps"
echo "plate_rest_v = $&plate_rest"
echo "plate_min_v = $&plate_min"
.endc
.end
