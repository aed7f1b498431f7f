htd leaf bench: full rate on the real line at both window ends, park-high and runt cases at lock, force

.include ../../build/xschem/dstage.spice
.include ../../build/xschem/tcell.spice
.include ../../build/xschem/pgen.spice
.include ../../build/xschem/htd.spice
.include ../../spice/vcdl.sp

.param per=1.6667n hi=0.45n amp=0 vc=0.6 vc2=0.6 tstep=1u perb=1.6667n pamp=0 bb0=0 bb1=0 bb2=0

vdd vdd 0 {vdd}
vss vss 0 0
vvc vctrl 0 pwl(0 {vc} {tstep} {vc} {tstep+20p} {vc2})
vvc1 vc1 0 {vdd/2}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* reference: a plain clock, or the park and runt sequence, through a kit buffer
vref refv refw pulse(0 {amp} 0.3n 50p 50p {hi} {per})
vseq refw 0 pwl({0} 0 {2*perb} 0 {2*perb+40p} {pamp*vdd} {2.3*perb} {pamp*vdd}
+ {2.3*perb+40p} 0 {3*perb} 0 {3*perb+40p} {pamp*vdd} {3.3*perb} {pamp*vdd}
+ {3.3*perb+40p} 0 {4*perb} 0 {4*perb+40p} {pamp*vdd} {4.3*perb} {pamp*vdd}
+ {4.3*perb+40p} 0 {5*perb} 0 {5*perb+40p} {pamp*vdd} {5.3*perb} {pamp*vdd}
+ {5.3*perb+40p} 0 {6*perb} 0 {6*perb+40p} {pamp*vdd} {6.3*perb} {pamp*vdd}
+ {6.3*perb+40p} 0 {7*perb} 0 {7*perb+40p} {pamp*vdd} {7.3*perb} {pamp*vdd}
+ {7.3*perb+40p} 0 {8*perb} 0 {8*perb+40p} {pamp*vdd} {8.3*perb} {pamp*vdd}
+ {8.3*perb+40p} 0 {9*perb} 0 {9*perb+40p} {pamp*vdd} {9.3*perb} {pamp*vdd}
+ {9.3*perb+40p} 0 {12*perb} 0 {12*perb+40p} {pamp*vdd} {12.3*perb} {pamp*vdd}
+ {12.3*perb+40p} 0 {13*perb} 0 {13*perb+40p} {pamp*vdd} {13.3*perb} {pamp*vdd}
+ {13.3*perb+40p} 0 {14*perb} 0 {14*perb+40p} {pamp*vdd} {14.3*perb} {pamp*vdd}
+ {14.3*perb+40p} 0 {15*perb} 0 {15*perb+40p} {pamp*vdd} {15.3*perb} {pamp*vdd}
+ {15.3*perb+40p} 0 {16*perb} 0 {16*perb+40p} {pamp*vdd} {16.3*perb} {pamp*vdd}
+ {16.3*perb+40p} 0 {16.55*perb} 0 {16.55*perb+40p} {pamp*vdd} {19.5*perb} {pamp*vdd}
+ {19.5*perb+40p} 0 {22*perb} 0 {22*perb+40p} {pamp*vdd} {22.3*perb} {pamp*vdd}
+ {22.3*perb+40p} 0 {23*perb} 0 {23*perb+40p} {pamp*vdd} {23.3*perb} {pamp*vdd}
+ {23.3*perb+40p} 0 {24*perb} 0 {24*perb+40p} {pamp*vdd} {24.3*perb} {pamp*vdd}
+ {24.3*perb+40p} 0 {25*perb} 0 {25*perb+40p} {pamp*vdd} {25.3*perb} {pamp*vdd}
+ {25.3*perb+40p} 0 {26*perb} 0 {26*perb+40p} {pamp*vdd} {26.3*perb} {pamp*vdd}
+ {26.3*perb+40p} 0 {26.7*perb} 0 {26.7*perb+40p} {pamp*vdd} {29.5*perb} {pamp*vdd}
+ {29.5*perb+40p} 0 {32*perb} 0 {32*perb+40p} {pamp*vdd} {32.3*perb} {pamp*vdd}
+ {32.3*perb+40p} 0 {33*perb} 0 {33*perb+40p} {pamp*vdd} {33.3*perb} {pamp*vdd}
+ {33.3*perb+40p} 0 {34*perb} 0 {34*perb+40p} {pamp*vdd} {34.3*perb} {pamp*vdd}
+ {34.3*perb+40p} 0 {35*perb} 0 {35*perb+40p} {pamp*vdd} {35.3*perb} {pamp*vdd}
+ {35.3*perb+40p} 0 {36*perb} 0 {36*perb+40p} {pamp*vdd} {36.3*perb} {pamp*vdd}
+ {36.3*perb+40p} 0 {36.9*perb} 0 {36.9*perb+40p} {pamp*vdd} {39.5*perb} {pamp*vdd}
+ {39.5*perb+40p} 0 {42*perb} 0 {42*perb+40p} {pamp*vdd} {42.3*perb} {pamp*vdd}
+ {42.3*perb+40p} 0 {43*perb} 0 {43*perb+40p} {pamp*vdd} {43.3*perb} {pamp*vdd}
+ {43.3*perb+40p} 0 {44*perb} 0 {44*perb+40p} {pamp*vdd} {44.3*perb} {pamp*vdd}
+ {44.3*perb+40p} 0 {45*perb} 0 {45*perb+40p} {pamp*vdd} {45.3*perb} {pamp*vdd}
+ {45.3*perb+40p} 0 {46*perb} 0 {46*perb+40p} {pamp*vdd} {46.3*perb} {pamp*vdd}
+ {46.3*perb+40p} 0 {46.6*perb} 0 {46.6*perb+40p} {pamp*vdd} {46.7*perb} {pamp*vdd}
+ {46.7*perb+40p} 0 {47*perb} 0 {47*perb+40p} {pamp*vdd} {47.3*perb} {pamp*vdd}
+ {47.3*perb+40p} 0 {48*perb} 0 {48*perb+40p} {pamp*vdd} {48.3*perb} {pamp*vdd}
+ {48.3*perb+40p} 0 {49*perb} 0 {49*perb+40p} {pamp*vdd} {49.3*perb} {pamp*vdd}
+ {49.3*perb+40p} 0 {52*perb} 0 {52*perb+40p} {pamp*vdd} {52.3*perb} {pamp*vdd}
+ {52.3*perb+40p} 0 {53*perb} 0 {53*perb+40p} {pamp*vdd} {53.3*perb} {pamp*vdd}
+ {53.3*perb+40p} 0 {54*perb} 0 {54*perb+40p} {pamp*vdd} {54.3*perb} {pamp*vdd}
+ {54.3*perb+40p} 0 {55*perb} 0 {55*perb+40p} {pamp*vdd} {55.3*perb} {pamp*vdd}
+ {55.3*perb+40p} 0 {56*perb} 0 {56*perb+40p} {pamp*vdd} {56.3*perb} {pamp*vdd}
+ {56.3*perb+40p} 0 {57*perb} 0 {57*perb+40p} {pamp*vdd} {57.3*perb} {pamp*vdd}
+ {57.3*perb+40p} 0 {58*perb} 0 {58*perb+40p} {pamp*vdd} {58.3*perb} {pamp*vdd}
+ {58.3*perb+40p} 0 {59*perb} 0 {59*perb+40p} {pamp*vdd} {59.3*perb} {pamp*vdd}
+ {59.3*perb+40p} 0)
rref refv refs 200
xdrv in refs vdd vss sg13g2_buf_2
xline in t4 t8 vctrl vc1 b0 b1 b2 vdd vss vcdl

* force: released early for a plain clock, between the cases of the sequence
vfst fa fmid pwl(0 {(1-pamp)*vdd} 0.1n {(1-pamp)*vdd} 0.15n 0)
vfseq fmid 0 pwl({0} {pamp*vdd} {2*perb} {pamp*vdd} {2*perb+40p} 0 {9.3*perb} 0
+ {9.3*perb+40p} {pamp*vdd} {10*perb} {pamp*vdd} {12*perb} {pamp*vdd} {12*perb+40p} 0
+ {19.3*perb} 0 {19.3*perb+40p} {pamp*vdd} {20*perb} {pamp*vdd} {22*perb} {pamp*vdd}
+ {22*perb+40p} 0 {29.3*perb} 0 {29.3*perb+40p} {pamp*vdd} {30*perb} {pamp*vdd}
+ {32*perb} {pamp*vdd} {32*perb+40p} 0 {39.3*perb} 0 {39.3*perb+40p} {pamp*vdd}
+ {40*perb} {pamp*vdd} {42*perb} {pamp*vdd} {42*perb+40p} 0 {49.3*perb} 0
+ {49.3*perb+40p} {pamp*vdd} {50*perb} {pamp*vdd} {52*perb} {pamp*vdd} {52*perb+40p} 0
+ {55.2*perb} 0 {55.2*perb+40p} {pamp*vdd} {57.2*perb} {pamp*vdd} {57.2*perb+40p} 0
+ {59.3*perb} 0 {59.3*perb+40p} {pamp*vdd})
xbfa force fa vdd vss sg13g2_buf_1

* pwcl pulse generators and detector, the feedback replica beside gmux
xpg4 t4 p4 vdd vss pgen
xpg8 t8 p8 vdd vss pgen
xpgr t8 p8r vdd vss pgen
Cwp4 p4 vss 14f
Cwp8 p8 vss 5f
Cwp8r p8r vss 5f
Cwforce force vss 9f
xhtd p8 p4 force vctrl b0 b1 b2 corr vdd vss htd
xrep p8r p4 force vctrl b0 b1 b2 fb vdd vss htd

* gmux, outgate and route on corr, gmux on fb
xc1 c1 corr vdd vss sg13g2_inv_1
xc2 c2 corr vdd vss sg13g2_inv_1
xc3 c3 corr vdd vss sg13g2_inv_1
xcwc corr vss cap_cmim w=1.6e-6 l=1.6e-6 m=1
xf1 fl fb vdd vss sg13g2_inv_1
Cwfb fb vss 8f

.control
* loop state lives in the const plot, so it is made before the first analysis
let vddv = 0
let vh = 0
let vtop = 0
let per = 0
let hiw = 0
let tstop = 0
let band = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let tries = 0
let vlow = 0
let vhigh = 0
let vtry = 0
let step = 0
let delay = 0
let count = 0
let above = 0
let flips = 0
let inside = 0
let tin = 0
let tfb = 0
let band600 = 0
let band300 = 0
let vc600 = 0
let vc300 = 0
let perb = 0
let duty = 0
let setdelay = 0
let rstdelay = 0
let holdoff = 0
let holdofff = 0
let worst = 100
let all_phase = 100
let tcur = 0
let tend = 0
let tprev = 0
let tnew = 0
let narrow = 0
let edges = 0
let width = 0
let forcedelay = 0
let low = 0
let lows = 0
let t0 = 0
let tf0 = 0
let tf1 = 0
let tf2 = 0
let tw0 = 0
let tw1 = 0
let good = 0
let rises = 0
let falls = 0
let phase = 0
let nfast = 0
let nslow = 0
let all_full = 1
let setmargin = 0
let rstmargin = 0
let tarm = 0
let tpulse = 0

op
let vddv = v(vdd)
let vh = vddv/2
let vtop = vddv - 0.35

* lock point: vctrl where the fourth reference edge comes back from the
* replica one period later, by bisection on a plain 30% clock
alterparam amp = $&vddv
alterparam pamp = 0
alterparam tstep = 1u
foreach mhz 600 300
  let per = 1e-6/$mhz
  let hiw = 0.3*per - 50p
  alterparam per = $&per
  alterparam hi = $&hiw
  let tstop = 0.3n + 4.6*per
  let band = 1
  if $mhz = 300
    let band = 5
  end
  let tries = 0
  while tries lt 3
    let bit2 = floor(band/4)
    let bit1 = floor((band - 4*bit2)/2)
    let bit0 = band - 4*bit2 - 2*bit1
    alterparam bb0 = $&bit0
    alterparam bb1 = $&bit1
    alterparam bb2 = $&bit2
    let vlow = 0.35
    let vhigh = vtop
    let step = 0
    while step lt 5
      let vtry = (vlow + vhigh)/2
      alterparam vc = $&vtry
      alterparam vc2 = $&vtry
      reset
      tran 20p $&tstop 0 100p
      let above = v(in) gt vh
      let count = length(above)
      let flips = (above[1,count-1] gt above[0,count-2]) and (time[1,count-1] gt 0.2n + 3*per)
      let tin = vecmin(time[1,count-1] + 1 - flips)
      let above = v(fb) gt vh
      let count = length(above)
      let flips = (above[1,count-1] gt above[0,count-2]) and (time[1,count-1] gt tin + 0.5*per)
      let tfb = vecmin(time[1,count-1] + 1 - flips)
      let delay = tfb - tin
      if delay gt per
        let vlow = vtry
      else
        let vhigh = vtry
      end
      let step = step + 1
    end
    let vtry = (vlow + vhigh)/2
    let tries = tries + 1
    if vtry lt 0.37
      let band = band + 1
    else
      if vtry gt vtop - 0.02
        let band = band - 1
      else
        let tries = 3
      end
    end
  end
  if $mhz = 600
    let band600 = bit0 + 2*bit1 + 4*bit2
    let vc600 = vtry
    echo "lock_band_600 = $&band600"
    echo "lock_vctrl_600 = $&vc600"
  else
    let band300 = bit0 + 2*bit1 + 4*bit2
    let vc300 = vtry
    echo "lock_band_300 = $&band300"
    echo "lock_vctrl_300 = $&vc300"
  end
end

* park-high and runt cases at the lock point: the reference stops high 0.55,
* 0.7 or 0.9 T after its last edge, or sends a 0.1 T runt 0.6 T after an edge
alterparam amp = 0
alterparam pamp = 1
foreach mhz 600 300
  let perb = 1e-6/$mhz
  if $mhz = 600
    let band = band600
    let vtry = vc600
  else
    let band = band300
    let vtry = vc300
  end
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  alterparam vc = $&vtry
  alterparam vc2 = $&vtry
  alterparam perb = $&perb
  reset
  let tstop = 60*perb
  tran 20p $&tstop 0 100p

  * duty, set and rst paths and hold-offs in steady state
  let t0 = 6*perb
  meas tran tset when v(p8)=$&vh rise=1 from=$&t0
  meas tran trise when v(corr)=$&vh rise=1 from=$&tset
  meas tran trst when v(p4)=$&vh rise=1 from=$&trise
  meas tran tfall when v(corr)=$&vh fall=1 from=$&trise
  meas tran tnext when v(corr)=$&vh rise=1 from=$&tfall
  meas tran thold when v(xhtd.h3)=$&vh fall=1 from=$&trise
  meas tran tholdf when v(xhtd.h3)=$&vh rise=1 from=$&tfall
  let duty = 100*(tfall - trise)/(tnext - trise)
  let setdelay = 1e12*(trise - tset)
  let rstdelay = 1e12*(tfall - trst)
  let holdoff = 100*(thold - trise)/perb
  let holdofff = 100*(tholdf - tfall)/perb
  echo "duty_pct_$mhz = $&duty"
  echo "set_delay_ps_$mhz = $&setdelay"
  echo "rst_delay_ps_$mhz = $&rstdelay"
  echo "holdoff_rise_pct_$mhz = $&holdoff"
  echo "holdoff_fall_pct_$mhz = $&holdofff"
  if $mhz = 600
    echo "set_delay_ps = $&setdelay"
  end

  * narrowest phase of corr in each case window
  let worst = 100

  let tcur = 2.0*perb
  let tend = 9.3*perb
  let above = v(corr) gt vh
  let count = length(above)
  let flips = (above[1,count-1] ne above[0,count-2]) and (time[1,count-1] gt tcur) and (time[1,count-1] lt tend)
  let edges = floor((count - 1)*mean(flips) + 0.5)
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt edges
    meas tran tnew when v(corr)=$&vh cross=1 from=$&tcur
    if tprev gt 0
      let width = 100*(tnew - tprev)/perb
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_normal_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst

  let tcur = 12.0*perb
  let tend = 19.3*perb
  let above = v(corr) gt vh
  let count = length(above)
  let flips = (above[1,count-1] ne above[0,count-2]) and (time[1,count-1] gt tcur) and (time[1,count-1] lt tend)
  let edges = floor((count - 1)*mean(flips) + 0.5)
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt edges
    meas tran tnew when v(corr)=$&vh cross=1 from=$&tcur
    if tprev gt 0
      let width = 100*(tnew - tprev)/perb
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park55_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst

  let tcur = 22.0*perb
  let tend = 29.3*perb
  let above = v(corr) gt vh
  let count = length(above)
  let flips = (above[1,count-1] ne above[0,count-2]) and (time[1,count-1] gt tcur) and (time[1,count-1] lt tend)
  let edges = floor((count - 1)*mean(flips) + 0.5)
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt edges
    meas tran tnew when v(corr)=$&vh cross=1 from=$&tcur
    if tprev gt 0
      let width = 100*(tnew - tprev)/perb
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park70_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst

  let tcur = 32.0*perb
  let tend = 39.3*perb
  let above = v(corr) gt vh
  let count = length(above)
  let flips = (above[1,count-1] ne above[0,count-2]) and (time[1,count-1] gt tcur) and (time[1,count-1] lt tend)
  let edges = floor((count - 1)*mean(flips) + 0.5)
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt edges
    meas tran tnew when v(corr)=$&vh cross=1 from=$&tcur
    if tprev gt 0
      let width = 100*(tnew - tprev)/perb
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_park90_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst

  let tcur = 42.0*perb
  let tend = 49.3*perb
  let above = v(corr) gt vh
  let count = length(above)
  let flips = (above[1,count-1] ne above[0,count-2]) and (time[1,count-1] gt tcur) and (time[1,count-1] lt tend)
  let edges = floor((count - 1)*mean(flips) + 0.5)
  let tprev = -1
  let narrow = 100
  let count = 0
  while count lt edges
    meas tran tnew when v(corr)=$&vh cross=1 from=$&tcur
    if tprev gt 0
      let width = 100*(tnew - tprev)/perb
      let narrow = width lt narrow ? width : narrow
    end
    let tprev = tnew
    let tcur = tnew + 1p
    let count = count + 1
  end
  echo "min_phase_pct_runt_$mhz = $&narrow"
  let worst = narrow lt worst ? narrow : worst

  echo "min_phase_pct_$mhz = $&worst"
  let all_phase = worst lt all_phase ? worst : all_phase

  * force while corr is high: it must fall and stay low under set pulses
  let tf0 = 55.2*perb
  let tf1 = 55.6*perb
  let tf2 = 57.2*perb
  meas tran vbefore find v(corr) at=$&tf0
  meas tran tforce when v(force)=$&vh rise=1 from=$&tf0
  meas tran tlow when v(corr)=$&vh fall=1 from=$&tf0
  let forcedelay = 1e12*(tlow - tforce)
  echo "force_delay_ps_$mhz = $&forcedelay"
  meas tran vafter max v(corr) from=$&tf1 to=$&tf2
  let low = (vbefore gt 1.6*vh) and (vafter lt 0.2*vh)
  echo "force_low_$mhz = $&low"
  let lows = lows + low
end
echo "min_phase_pct = $&all_phase"
let low = lows eq 2
echo "force_low = $&low"

* full rate on the real line at both window ends of bands 0, 2 and 4: vctrl
* starts at the fast end and steps to the slow end, each held until the line settles
alterparam amp = $&vddv
alterparam pamp = 0
foreach mhz 600 300
  let per = 1e-6/$mhz
  let hiw = 0.3*per - 50p
  let nfast = 5
  let nslow = 7
  if $mhz = 300
    let nfast = 4
    let nslow = 5
  end
  let tstep = nfast*per
  let tstop = (nfast + nslow)*per + 0.3n
  alterparam per = $&per
  alterparam hi = $&hiw
  alterparam tstep = $&tstep
  alterparam vc = $&vtop
  alterparam vc2 = 0.35
  foreach band 0 2 4
    let band = $band
    let bit2 = floor(band/4)
    let bit1 = floor((band - 4*bit2)/2)
    let bit0 = band - 4*bit2 - 2*bit1
    alterparam bb0 = $&bit0
    alterparam bb1 = $&bit1
    alterparam bb2 = $&bit2
    reset
    tran 20p $&tstop 0 100p
    foreach side 1 2
      if $side = 1
        let tw1 = nfast*per + 0.3n
      else
        let tw1 = (nfast + nslow)*per + 0.3n
      end
      let tw0 = tw1 - 2*per
      let good = 1
      foreach node corr fb
        let above = v($node) gt vh
        let count = length(above)
        let inside = (time[1,count-1] gt tw0) and (time[1,count-1] lt tw1)
        let rises = floor(0.5 + (count - 1)*mean((above[1,count-1] gt above[0,count-2]) and inside))
        let falls = floor(0.5 + (count - 1)*mean((above[1,count-1] lt above[0,count-2]) and inside))
        let good = good and (rises eq 2) and (falls eq 2)
      end
      let phase = 0
      let setmargin = 0
      let rstmargin = 0
      if good
        meas tran trise when v(corr)=$&vh rise=1 from=$&tw0
        meas tran tfall when v(corr)=$&vh fall=1 from=$&trise
        meas tran tnext when v(corr)=$&vh rise=1 from=$&tfall
        let phase = 100*(tfall - trise)/per
        let width = 100*(tnext - tfall)/per
        let phase = width lt phase ? width : phase

        * time from arming to the pulse that the arm lets through
        meas tran tarm when v(xhtd.h3)=$&vh rise=1 from=$&tfall
        meas tran tpulse when v(p8)=$&vh rise=1 from=$&tfall
        let setmargin = 1e12*(tpulse - tarm)
        meas tran tarm when v(xhtd.h3)=$&vh fall=1 from=$&trise
        meas tran tpulse when v(p4)=$&vh rise=1 from=$&trise
        let rstmargin = 1e12*(tpulse - tarm)
      end
      if $side = 1
        echo "full_rate_{$mhz}_b{$band}_fast = $&good"
        echo "phase_pct_{$mhz}_b{$band}_fast = $&phase"
        echo "set_margin_ps_{$mhz}_b{$band}_fast = $&setmargin"
        echo "rst_margin_ps_{$mhz}_b{$band}_fast = $&rstmargin"
      else
        echo "full_rate_{$mhz}_b{$band}_slow = $&good"
        echo "phase_pct_{$mhz}_b{$band}_slow = $&phase"
        echo "set_margin_ps_{$mhz}_b{$band}_slow = $&setmargin"
        echo "rst_margin_ps_{$mhz}_b{$band}_slow = $&rstmargin"
      end
      let all_full = all_full and good
    end
  end
end
echo "full_rate = $&all_full"
.endc

.end
