htd leaf bench: duty, set delay, hold-off against a parked or runt reference, force

.include ../../build/xschem/pgen.spice
.include ../../build/xschem/htd.spice

* 600 MHz in band 0 first, then 300 MHz in band 3
.param per=1.6667n vc=0.6 bb0=0 bb1=0 bb2=0

vdd vdd 0 {vdd}
vss vss 0 0
vvc vctrl 0 {vc}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* tap clocks, tap 4 half a period after tap 8
vt8 c8 0 pwl(0 0 {3*per} 0 {3*per+40p} {vdd} {3.4*per} {vdd} {3.4*per+40p} 0 {4*per} 0
+ {4*per+40p} {vdd} {4.4*per} {vdd} {4.4*per+40p} 0 {5*per} 0 {5*per+40p} {vdd}
+ {5.4*per} {vdd} {5.4*per+40p} 0 {6*per} 0 {6*per+40p} {vdd} {6.4*per} {vdd}
+ {6.4*per+40p} 0 {7*per} 0 {7*per+40p} {vdd} {7.4*per} {vdd} {7.4*per+40p} 0 {8*per} 0
+ {8*per+40p} {vdd} {8.4*per} {vdd} {8.4*per+40p} 0 {9*per} 0 {9*per+40p} {vdd}
+ {9.4*per} {vdd} {9.4*per+40p} 0 {13*per} 0 {13*per+40p} {vdd} {13.4*per} {vdd}
+ {13.4*per+40p} 0 {14*per} 0 {14*per+40p} {vdd} {14.4*per} {vdd} {14.4*per+40p} 0
+ {15*per} 0 {15*per+40p} {vdd} {15.4*per} {vdd} {15.4*per+40p} 0 {16*per} 0
+ {16*per+40p} {vdd} {16.4*per} {vdd} {16.4*per+40p} 0 {16.55*per} 0 {16.55*per+40p} {vdd}
+ {19.5*per} {vdd} {19.5*per+40p} 0 {23*per} 0 {23*per+40p} {vdd} {23.4*per} {vdd}
+ {23.4*per+40p} 0 {24*per} 0 {24*per+40p} {vdd} {24.4*per} {vdd} {24.4*per+40p} 0
+ {25*per} 0 {25*per+40p} {vdd} {25.4*per} {vdd} {25.4*per+40p} 0 {26*per} 0
+ {26*per+40p} {vdd} {26.4*per} {vdd} {26.4*per+40p} 0 {26.7*per} 0 {26.7*per+40p} {vdd}
+ {29.5*per} {vdd} {29.5*per+40p} 0 {33*per} 0 {33*per+40p} {vdd} {33.4*per} {vdd}
+ {33.4*per+40p} 0 {34*per} 0 {34*per+40p} {vdd} {34.4*per} {vdd} {34.4*per+40p} 0
+ {35*per} 0 {35*per+40p} {vdd} {35.4*per} {vdd} {35.4*per+40p} 0 {36*per} 0
+ {36*per+40p} {vdd} {36.4*per} {vdd} {36.4*per+40p} 0 {36.9*per} 0 {36.9*per+40p} {vdd}
+ {39.5*per} {vdd} {39.5*per+40p} 0 {43*per} 0 {43*per+40p} {vdd} {43.4*per} {vdd}
+ {43.4*per+40p} 0 {44*per} 0 {44*per+40p} {vdd} {44.4*per} {vdd} {44.4*per+40p} 0
+ {45*per} 0 {45*per+40p} {vdd} {45.4*per} {vdd} {45.4*per+40p} 0 {46*per} 0
+ {46*per+40p} {vdd} {46.4*per} {vdd} {46.4*per+40p} 0 {47*per} 0 {47*per+40p} {vdd}
+ {47.4*per} {vdd} {47.4*per+40p} 0 {48*per} 0 {48*per+40p} {vdd} {48.4*per} {vdd}
+ {48.4*per+40p} 0 {49*per} 0 {49*per+40p} {vdd} {49.4*per} {vdd} {49.4*per+40p} 0
+ {53*per} 0 {53*per+40p} {vdd} {53.4*per} {vdd} {53.4*per+40p} 0 {54*per} 0
+ {54*per+40p} {vdd} {54.4*per} {vdd} {54.4*per+40p} 0 {55*per} 0 {55*per+40p} {vdd}
+ {55.4*per} {vdd} {55.4*per+40p} 0 {56*per} 0 {56*per+40p} {vdd} {56.4*per} {vdd}
+ {56.4*per+40p} 0 {57*per} 0 {57*per+40p} {vdd} {57.4*per} {vdd} {57.4*per+40p} 0
+ {58*per} 0 {58*per+40p} {vdd} {58.4*per} {vdd} {58.4*per+40p} 0 {59*per} 0
+ {59*per+40p} {vdd} {59.4*per} {vdd} {59.4*per+40p} 0)
vt4 c4 0 pwl(0 0 {2.5*per} 0 {2.5*per+40p} {vdd} {2.9*per} {vdd} {2.9*per+40p} 0
+ {3.5*per} 0 {3.5*per+40p} {vdd} {3.9*per} {vdd} {3.9*per+40p} 0 {4.5*per} 0
+ {4.5*per+40p} {vdd} {4.9*per} {vdd} {4.9*per+40p} 0 {5.5*per} 0 {5.5*per+40p} {vdd}
+ {5.9*per} {vdd} {5.9*per+40p} 0 {6.5*per} 0 {6.5*per+40p} {vdd} {6.9*per} {vdd}
+ {6.9*per+40p} 0 {7.5*per} 0 {7.5*per+40p} {vdd} {7.9*per} {vdd} {7.9*per+40p} 0
+ {8.5*per} 0 {8.5*per+40p} {vdd} {8.9*per} {vdd} {8.9*per+40p} 0 {12.5*per} 0
+ {12.5*per+40p} {vdd} {12.9*per} {vdd} {12.9*per+40p} 0 {13.5*per} 0 {13.5*per+40p} {vdd}
+ {13.9*per} {vdd} {13.9*per+40p} 0 {14.5*per} 0 {14.5*per+40p} {vdd} {14.9*per} {vdd}
+ {14.9*per+40p} 0 {15.5*per} 0 {15.5*per+40p} {vdd} {15.9*per} {vdd} {15.9*per+40p} 0
+ {16.05*per} 0 {16.05*per+40p} {vdd} {19.5*per} {vdd} {19.5*per+40p} 0 {22.5*per} 0
+ {22.5*per+40p} {vdd} {22.9*per} {vdd} {22.9*per+40p} 0 {23.5*per} 0 {23.5*per+40p} {vdd}
+ {23.9*per} {vdd} {23.9*per+40p} 0 {24.5*per} 0 {24.5*per+40p} {vdd} {24.9*per} {vdd}
+ {24.9*per+40p} 0 {25.5*per} 0 {25.5*per+40p} {vdd} {25.9*per} {vdd} {25.9*per+40p} 0
+ {26.2*per} 0 {26.2*per+40p} {vdd} {29.5*per} {vdd} {29.5*per+40p} 0 {32.5*per} 0
+ {32.5*per+40p} {vdd} {32.9*per} {vdd} {32.9*per+40p} 0 {33.5*per} 0 {33.5*per+40p} {vdd}
+ {33.9*per} {vdd} {33.9*per+40p} 0 {34.5*per} 0 {34.5*per+40p} {vdd} {34.9*per} {vdd}
+ {34.9*per+40p} 0 {35.5*per} 0 {35.5*per+40p} {vdd} {35.9*per} {vdd} {35.9*per+40p} 0
+ {36.4*per} 0 {36.4*per+40p} {vdd} {39.5*per} {vdd} {39.5*per+40p} 0 {42.5*per} 0
+ {42.5*per+40p} {vdd} {42.9*per} {vdd} {42.9*per+40p} 0 {43.5*per} 0 {43.5*per+40p} {vdd}
+ {43.9*per} {vdd} {43.9*per+40p} 0 {44.5*per} 0 {44.5*per+40p} {vdd} {44.9*per} {vdd}
+ {44.9*per+40p} 0 {45.5*per} 0 {45.5*per+40p} {vdd} {45.9*per} {vdd} {45.9*per+40p} 0
+ {46.1*per} 0 {46.1*per+40p} {vdd} {46.13*per} {vdd} {46.13*per+40p} 0 {46.5*per} 0
+ {46.5*per+40p} {vdd} {46.9*per} {vdd} {46.9*per+40p} 0 {47.5*per} 0 {47.5*per+40p} {vdd}
+ {47.9*per} {vdd} {47.9*per+40p} 0 {48.5*per} 0 {48.5*per+40p} {vdd} {48.9*per} {vdd}
+ {48.9*per+40p} 0 {52.5*per} 0 {52.5*per+40p} {vdd} {52.9*per} {vdd} {52.9*per+40p} 0
+ {53.5*per} 0 {53.5*per+40p} {vdd} {53.9*per} {vdd} {53.9*per+40p} 0 {54.5*per} 0
+ {54.5*per+40p} {vdd} {54.9*per} {vdd} {54.9*per+40p} 0 {55.5*per} 0 {55.5*per+40p} {vdd}
+ {55.9*per} {vdd} {55.9*per+40p} 0 {56.5*per} 0 {56.5*per+40p} {vdd} {56.9*per} {vdd}
+ {56.9*per+40p} 0 {57.5*per} 0 {57.5*per+40p} {vdd} {57.9*per} {vdd} {57.9*per+40p} 0
+ {58.5*per} 0 {58.5*per+40p} {vdd} {58.9*per} {vdd} {58.9*per+40p} 0)
vforce fsrc 0 pwl(0 {1*vdd} {2*per} {1*vdd} {2*per+40p} {0*vdd} {9.3*per} {0*vdd}
+ {9.3*per+40p} {1*vdd} {12*per} {1*vdd} {12*per+40p} {0*vdd} {19.3*per} {0*vdd}
+ {19.3*per+40p} {1*vdd} {22*per} {1*vdd} {22*per+40p} {0*vdd} {29.3*per} {0*vdd}
+ {29.3*per+40p} {1*vdd} {32*per} {1*vdd} {32*per+40p} {0*vdd} {39.3*per} {0*vdd}
+ {39.3*per+40p} {1*vdd} {42*per} {1*vdd} {42*per+40p} {0*vdd} {49.3*per} {0*vdd}
+ {49.3*per+40p} {1*vdd} {52*per} {1*vdd} {52*per+40p} {0*vdd} {55.35*per} {0*vdd}
+ {55.35*per+40p} {1*vdd} {57.2*per} {1*vdd} {57.2*per+40p} {0*vdd} {59.3*per} {0*vdd}
+ {59.3*per+40p} {1*vdd})

* kit buffers with a load that slows the edges to about 90 ps, like a line tap
xb8 t8 c8 vdd vss sg13g2_buf_1
xb4 t4 c4 vdd vss sg13g2_buf_1
xct8 t8 vss cap_cmim w=3.2e-6 l=3.2e-6 m=1
xct4 t4 vss cap_cmim w=3.2e-6 l=3.2e-6 m=1
xbf force fsrc vdd vss sg13g2_buf_1

xp8 t8 setp vdd vss pgen
xp4 t4 rstp vdd vss pgen
xdut setp rstp force vctrl b0 b1 b2 out vdd vss htd

* gmux, outgate and duty pump inputs with their route
xl1 l1 out vdd vss sg13g2_inv_1
xl2 l2 out vdd vss sg13g2_inv_1
xl3 l3 out vdd vss sg13g2_inv_1
xcw out vss cap_cmim w=1.6e-6 l=1.6e-6 m=1

.control
* loop state is created before the first tran so that it lives in the const plot
let per = 0
let vlow = 0
let vhigh = 0
let vtry = 0
let step = 0
let tcal = 0
foreach mhz 600 300
  if $mhz = 300
    alterparam per=3.3333n
    alterparam bb0=1
    alterparam bb1=1
  end
  let per = 1e-6/$mhz

  * vctrl search: the delayed copy of out must be high 0.41 T after the set pulse,
  * which puts the hold-off near 0.37 T as the loop would in lock
  let vlow = 0.35
  let vhigh = 1.2
  let step = 0
  while step lt 6
    let vtry = (vlow + vhigh)/2
    alterparam vc = $&vtry
    reset
    let tcal = 7*per
    tran 20p $&tcal
    let vh = v(vdd)[0]/2
    let tcal = 5.5*per
    meas tran tup when v(setp)=$&vh rise=1 from=$&tcal
    let tcal = tup + 0.41*per
    meas tran vdone find v(xdut.outd) at=$&tcal
    if vdone lt vh
      let vlow = vtry
    else
      let vhigh = vtry
    end
    let step = step + 1
  end
  let vtry = (vlow + vhigh)/2
  alterparam vc = $&vtry
  reset
  echo "vctrl_$mhz = $&vtry"

  let tstop = 60*per
  tran 20p $&tstop
  let vh = v(vdd)[0]/2

  * duty and set delay in steady state (normal case, cycle 7)
  let t0 = 6.8*per
  meas tran tset when v(setp)=$&vh rise=1 from=$&t0
  meas tran trise when v(out)=$&vh rise=1 from=$&tset
  meas tran tfall when v(out)=$&vh fall=1 from=$&trise
  meas tran tnext when v(out)=$&vh rise=1 from=$&tfall
  meas tran thold when v(xdut.outd)=$&vh rise=1 from=$&trise
  meas tran tholdf when v(xdut.outd)=$&vh fall=1 from=$&tfall
  let duty = 100*(tfall - trise)/(tnext - trise)
  let setdelay = 1e12*(trise - tset)
  let holdoff = 100*(thold - trise)/per
  let holdofff = 100*(tholdf - tfall)/per
  echo "duty_pct_$mhz = $&duty"
  echo "set_delay_ps_$mhz = $&setdelay"
  echo "holdoff_rise_pct_$mhz = $&holdoff"
  echo "holdoff_fall_pct_$mhz = $&holdofff"
  if $mhz = 600
    echo "duty_pct = $&duty"
    echo "set_delay_ps = $&setdelay"
  end

  * narrowest phase of out in each case window
  let worst = 100
  let tcur = 2.0*per
  let tend = 9.3*per
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt 40
    let tnew = -1
    meas tran tnew when v(out)=$&vh cross=1 from=$&tcur
    let outside = (tnew le tcur) + (tnew ge tend)
    if outside gt 0
      break
    end
    if tprev gt 0
      let width = 100*(tnew - tprev)/per
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_normal_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst
  let tcur = 12.0*per
  let tend = 19.3*per
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt 40
    let tnew = -1
    meas tran tnew when v(out)=$&vh cross=1 from=$&tcur
    let outside = (tnew le tcur) + (tnew ge tend)
    if outside gt 0
      break
    end
    if tprev gt 0
      let width = 100*(tnew - tprev)/per
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park55_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst
  let tcur = 22.0*per
  let tend = 29.3*per
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt 40
    let tnew = -1
    meas tran tnew when v(out)=$&vh cross=1 from=$&tcur
    let outside = (tnew le tcur) + (tnew ge tend)
    if outside gt 0
      break
    end
    if tprev gt 0
      let width = 100*(tnew - tprev)/per
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park70_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst
  let tcur = 32.0*per
  let tend = 39.3*per
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt 40
    let tnew = -1
    meas tran tnew when v(out)=$&vh cross=1 from=$&tcur
    let outside = (tnew le tcur) + (tnew ge tend)
    if outside gt 0
      break
    end
    if tprev gt 0
      let width = 100*(tnew - tprev)/per
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park90_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst
  let tcur = 42.0*per
  let tend = 49.3*per
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt 40
    let tnew = -1
    meas tran tnew when v(out)=$&vh cross=1 from=$&tcur
    let outside = (tnew le tcur) + (tnew ge tend)
    if outside gt 0
      break
    end
    if tprev gt 0
      let width = 100*(tnew - tprev)/per
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_runt_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst
  echo "min_phase_pct_$mhz = $&worst"
  if $mhz = 600
    set worst600 = "$&worst"
  else
    let worst = worst lt $worst600 ? worst : $worst600
    echo "min_phase_pct = $&worst"
  end

  * force while out is high: out must fall within 0.3 T and stay low
  let tf0 = 55.33*per
  let tf1 = 55.65*per
  let tf2 = 57.2*per
  meas tran vbefore find v(out) at=$&tf0
  meas tran tforce when v(force)=$&vh rise=1 from=$&tf0
  meas tran tlow when v(out)=$&vh fall=1 from=$&tf0
  let forcedelay = 1e12*(tlow - tforce)
  echo "force_delay_ps_$mhz = $&forcedelay"
  meas tran vafter max v(out) from=$&tf1 to=$&tf2
  let low = (vbefore gt 1.6*vh) & (vafter lt 0.2*vh)
  echo "force_low_$mhz = $&low"
  if $mhz = 600
    set low600 = "$&low"
  else
    let low = low & $low600
    echo "force_low = $&low"
  end
end
.endc

.end
