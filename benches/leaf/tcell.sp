tcell bench: trim range at the 300 and 600 MHz lock points, every band
.include ../../build/xschem/dstage.spice
.include ../../build/xschem/tcell.spice

.param bb0=0 bb1=0 bb2=0 per=2.5n
vdd vdd 0 {vdd}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* six vctrl levels from the top of the window down, each with vc1 at vdd/2, 0.35 V and the top
vct vctrl 0 pwl(0 {vdd-0.35}
+ {6*per-20p} {vdd-0.35} {6*per} {vdd-0.35-0.2*(vdd-0.7)}
+ {12*per-20p} {vdd-0.35-0.2*(vdd-0.7)} {12*per} {vdd-0.35-0.4*(vdd-0.7)}
+ {18*per-20p} {vdd-0.35-0.4*(vdd-0.7)} {18*per} {vdd-0.35-0.6*(vdd-0.7)}
+ {24*per-20p} {vdd-0.35-0.6*(vdd-0.7)} {24*per} {vdd-0.35-0.8*(vdd-0.7)}
+ {30*per-20p} {vdd-0.35-0.8*(vdd-0.7)} {30*per} 0.35 )
vtr vc1 0 pwl(0 {vdd/2}
+ {2*per-20p} {vdd/2} {2*per} 0.35
+ {4*per-20p} 0.35 {4*per} {vdd-0.35}
+ {6*per-20p} {vdd-0.35} {6*per} {vdd/2}
+ {8*per-20p} {vdd/2} {8*per} 0.35
+ {10*per-20p} 0.35 {10*per} {vdd-0.35}
+ {12*per-20p} {vdd-0.35} {12*per} {vdd/2}
+ {14*per-20p} {vdd/2} {14*per} 0.35
+ {16*per-20p} 0.35 {16*per} {vdd-0.35}
+ {18*per-20p} {vdd-0.35} {18*per} {vdd/2}
+ {20*per-20p} {vdd/2} {20*per} 0.35
+ {22*per-20p} 0.35 {22*per} {vdd-0.35}
+ {24*per-20p} {vdd-0.35} {24*per} {vdd/2}
+ {26*per-20p} {vdd/2} {26*per} 0.35
+ {28*per-20p} 0.35 {28*per} {vdd-0.35}
+ {30*per-20p} {vdd-0.35} {30*per} {vdd/2}
+ {32*per-20p} {vdd/2} {32*per} 0.35
+ {34*per-20p} 0.35 {34*per} {vdd-0.35} )

* kit buffer drive, two stages before the cell and one after
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p {per/2-50p} {per})
xdrv a src vdd 0 sg13g2_buf_2
x1 a n1 vctrl b0 b1 b2 vdd 0 dstage
x2 n1 n2 vctrl b0 b1 b2 vdd 0 dstage
x3 n2 n3 vctrl vc1 b0 b1 b2 vdd 0 tcell
x4 n3 n4 vctrl b0 b1 b2 vdd 0 dstage
Cwn1 n1 0 4f
Cwn2 n2 0 4f
Cwn3 n3 0 4f
Cwn4 n4 0 4f

.control
* The lock point uses T = 7 d + d_t(vdd/2) + p with p = 100 ps for pgen and the
* htd set path; the line bench measures the real loop delay.
let p = 100e-12
let shrink = 60e-12
let lo_min = 100
let lo_max = 0
let mid_min = 100
let mid_max = 0
let hi_min = 100
let hi_max = 0
let points = 0
let dvec = vector(18)
let tvec = vector(18)
let tlock = vector(6)
foreach band 0 1 2 3 4 5 6 7
  let bx = $band
  let q0 = bx - 2*floor(bx/2)
  let q1 = floor(bx/2) - 2*floor(bx/4)
  let q2 = floor(bx/4)
  let period = 3e-9 + 0.6e-9*bx
  let tstop = 36*period + 2e-9
  alterparam bb0 = $&q0
  alterparam bb1 = $&q1
  alterparam bb2 = $&q2
  alterparam per = $&period
  reset
  tran 20p $&tstop
  meas tran vddv find v(vdd) at=1n
  let half = vddv/2

  * second input period of each window
  let k = 0
  while k < 18
    let td = (2*k + 1)*period + 0.2e-9
    let r1 = -1
    let f1 = -1
    let r2 = -1
    let f2 = -1
    meas tran r1 trig v(n1) val=$&half fall=1 td=$&td targ v(n2) val=$&half rise=1 td=$&td
    meas tran f1 trig v(n1) val=$&half rise=1 td=$&td targ v(n2) val=$&half fall=1 td=$&td
    meas tran r2 trig v(n2) val=$&half fall=1 td=$&td targ v(n3) val=$&half rise=1 td=$&td
    meas tran f2 trig v(n2) val=$&half rise=1 td=$&td targ v(n3) val=$&half fall=1 td=$&td
    if r1 < 0 or f1 < 0 or r2 < 0 or f2 < 0
      echo "error: delay not measured, band $band, window $&k"
    end
    let dvec[k] = (r1 + f1)/2
    let tvec[k] = (r2 + f2)/2
    let k = k + 1
  end

  * loop delay at vc1 = vdd/2 for each vctrl level, slowest last
  let i = 0
  while i < 6
    let tlock[i] = 7*dvec[3*i] + tvec[3*i] + p
    let i = i + 1
  end

  foreach target 3.3333e-9 1.6667e-9
    if $target > tlock[0] + shrink and $target < tlock[5] - shrink
      let i = 0
      while i < 5
        if $target >= tlock[i] and $target <= tlock[i+1]
          let frac = ($target - tlock[i])/(tlock[i+1] - tlock[i])
          let a = 3*i
          let b = 3*i + 3
          let mid = (1-frac)*tvec[a]/dvec[a] + frac*tvec[b]/dvec[b]
          let lo = (1-frac)*tvec[a+1]/dvec[a+1] + frac*tvec[b+1]/dvec[b+1]
          let hi = (1-frac)*tvec[a+2]/dvec[a+2] + frac*tvec[b+2]/dvec[b+2]
          echo "band $band, T $target: d_t/d at vc1 0.35 V $&lo, vdd/2 $&mid, top $&hi"
          if lo < lo_min
            let lo_min = lo
          end
          if lo > lo_max
            let lo_max = lo
          end
          if mid < mid_min
            let mid_min = mid
          end
          if mid > mid_max
            let mid_max = mid
          end
          if hi < hi_min
            let hi_min = hi
          end
          if hi > hi_max
            let hi_max = hi
          end
          let points = points + 1
        end
        let i = i + 1
      end
    end
  end
end

if points < 1
  echo "error: no band locks 300 or 600 MHz"
end
echo "ratio_min = $&lo_min"
echo "ratio_max = $&hi_max"
echo "ratio_low_max = $&lo_max"
echo "ratio_top_min = $&hi_min"
echo "ratio_mid_min = $&mid_min"
echo "ratio_mid_max = $&mid_max"
echo "lock_points = $&points"
.endc
.end
