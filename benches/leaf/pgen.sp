pgen leaf bench: set pulses from a slow line edge, bands 0 and 7 over the vctrl window

.param per=8n vc=0.35 top=0 bb0=0 bb1=0 bb2=0

vdd vdd 0 {vdd}
vss vss 0 0
* top=1 puts vctrl at vdd-0.35, which alterparam can't write directly
vvc vctrl 0 {vc + top*(vdd - 0.35 - vc)}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* four line stages through a kit buffer give the edge that the trimmed cell passes on
vref refv 0 pulse(0 {vdd} 0.3n 50p 50p {per/2-50p} {per})
xdrv in refv vdd vss sg13g2_buf_2
x1 in n1 vctrl b0 b1 b2 vdd vss dstage
x2 n1 n2 vctrl b0 b1 b2 vdd vss dstage
x3 n2 n3 vctrl b0 b1 b2 vdd vss dstage
x4 n3 tap vctrl b0 b1 b2 vdd vss dstage
x5 tap n5 vctrl b0 b1 b2 vdd vss dstage
Cw1 n1 vss 4f
Cw2 n2 vss 4f
Cw3 n3 vss 4f
Cwtap tap vss 9f

* pulse generator into the detector's set input and its route
xpg tap p vdd vss pgen
Cwp p vss 5f
vfrc force 0 {vdd}
xhtd p vss force vctrl b0 b1 b2 corr vdd vss htd

* re-arm: a 250 ps low gap at 600 MHz with the trimmed cell's slow fall, as a stretched
* line pulse leaves it at slow
vgap gap 0 pulse({vdd} 0 8.5n 150p 40p 155p {1/600e6})
xpgg gap pg vdd vss pgen
Cwpg pg vss 5f
xhtdg pg vss force vctrl b0 b1 b2 corrg vdd vss htd

.control
let min_width = 1
let max_width = 0
let max_delay = 0
let failed = 0

foreach band 0 7
  if $band = 7
    alterparam bb0 = 1
    alterparam bb1 = 1
    alterparam bb2 = 1
  end
  * -1 stands for vdd-0.35
  foreach vsel 0.35 0.6 -1
    if $vsel < 0
      alterparam top = 1
      set vname = top
    else
      alterparam top = 0
      alterparam vc = $vsel
      set vname = $vsel
    end
    reset
    tran 5p 16n

    meas tran vddv find v(vdd) at=1n
    let half = vddv/2
    * second input period, whose tap edge is settled
    let tedge = -1
    let width = -1
    let delay = -1
    meas tran tedge when v(tap)=$&half rise=1 td=8.3n
    if tedge > 0
      meas tran delay trig v(tap) val=$&half rise=1 td=8.3n targ v(p) val=$&half rise=1 td=8.3n
      meas tran width trig v(p) val=$&half rise=1 td=8.3n targ v(p) val=$&half fall=1 td=8.3n
    end
    let gap_peak = -1
    let gap_width = -1
    meas tran gap_peak max v(pg) from=10.2n to=12.5n
    meas tran gap_width trig v(pg) val=$&half rise=1 td=10.2n targ v(pg) val=$&half fall=1 td=10.2n
    if gap_peak < 0.8*vddv or gap_width < 60p
      echo "error: short gap left a runt, band $band, vctrl $vname: peak $&gap_peak V"
      let failed = failed + 1
    end
    if tedge < 0 or delay < 0 or width < 0
      echo "error: no pulse, band $band, vctrl $vname"
      let failed = failed + 1
    else
      let delay_ps = delay*1e12
      let width_ps = width*1e12
      echo "band $band, vctrl $vname: delay $&delay_ps ps, width $&width_ps ps"
      if width < min_width
        let min_width = width
      end
      if width > max_width
        let max_width = width
      end
      if delay > max_delay
        let max_delay = delay
      end
    end
  end
end

let min_width_ps = min_width*1e12
let max_width_ps = max_width*1e12
let max_delay_ps = max_delay*1e12
echo "min_width_ps = $&min_width_ps"
echo "max_width_ps = $&max_width_ps"
echo "max_delay_ps = $&max_delay_ps"
echo "failures = $&failed"
.endc
.end
