dstage bench: stage delay over vctrl, bands 0 and 7
.include ../../build/xschem/dstage.spice

.param bb0=0 bb1=0 bb2=0
vdd vdd 0 {vdd}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* vctrl at the top of the window, vdd/2, then 0.35 V, 16 ns each
vct vctrl 0 pwl(0 {vdd-0.35} 16n {vdd-0.35} 16.02n {vdd/2} 32n {vdd/2} 32.02n 0.35)

* kit buffer drive, a stage before and after the one measured
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 3.95n 8n)
xdrv a src vdd 0 sg13g2_buf_2
x1 a n1 vctrl b0 b1 b2 vdd 0 dstage
x2 n1 n2 vctrl b0 b1 b2 vdd 0 dstage
x3 n2 n3 vctrl b0 b1 b2 vdd 0 dstage
Cwn1 n1 0 4f
Cwn2 n2 0 4f
Cwn3 n3 0 4f

.control
let half = 0
foreach band 0 7
  if $band = 7
    alterparam bb0 = 1
    alterparam bb1 = 1
    alterparam bb2 = 1
    reset
  end
  tran 2p 48n
  meas tran vddv find v(vdd) at=1n
  let half = vddv/2

  * second input period of each 16 ns window
  foreach start 8n 24n 40n
    let rise = -1
    let fall = -1
    meas tran rise trig v(n1) val=$&half fall=1 td=$start targ v(n2) val=$&half rise=1 td=$start
    meas tran fall trig v(n1) val=$&half rise=1 td=$start targ v(n2) val=$&half fall=1 td=$start
    if rise < 0 or fall < 0
      echo "error: stage delay not measured, band $band, window $start"
    end
    let delay = (rise + fall)/2*1e12
    let rise_ps = rise*1e12
    let fall_ps = fall*1e12
    if $start = 8n
      echo "d_b{$band}_vtop_ps = $&delay"
      echo "rise_b{$band}_vtop_ps = $&rise_ps"
      echo "fall_b{$band}_vtop_ps = $&fall_ps"
    end
    if $start = 24n
      echo "d_b{$band}_vmid_ps = $&delay"
    end
    if $start = 40n
      echo "d_b{$band}_v35_ps = $&delay"
      echo "rise_b{$band}_v35_ps = $&rise_ps"
      echo "fall_b{$band}_v35_ps = $&fall_ps"
    end
  end
end
.endc
.end
