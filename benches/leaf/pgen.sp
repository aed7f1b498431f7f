pgen leaf bench: pulses from the real line taps, bands 0 and 7 over the vctrl window

.include ../../build/xschem/dstage.spice
.include ../../build/xschem/tcell.spice
.include ../../build/xschem/pgen.spice
.include ../../build/xschem/htd.spice
.include ../../spice/vcdl.sp

.param per=5n vc=0.35 top=0 bb0=0 bb1=0 bb2=0

vdd vdd 0 {vdd}
vss vss 0 0
* top=1 puts vctrl at vdd-0.35, which alterparam can't write directly
vvc vctrl 0 {vc + top*(vdd - 0.35 - vc)}
vvc1 vc1 0 {vdd/2}
vb0 b0 0 {bb0*vdd}
vb1 b1 0 {bb1*vdd}
vb2 b2 0 {bb2*vdd}

* line driven through a kit buffer
vref refv 0 pulse(0 {vdd} 0.3n 50p 50p {per/2-50p} {per})
xdrv in refv vdd vss sg13g2_buf_2
xline in t4 t8 vctrl vc1 b0 b1 b2 vdd vss vcdl

* pulse generators on both taps and the replica one on tap 8
xpg4 t4 p4 vdd vss pgen
xpg8 t8 p8 vdd vss pgen
xpgr t8 p8r vdd vss pgen

* detector and its replica as load, route on each pulse net
Cwp4 p4 vss 14f
Cwp8 p8 vss 5f
Cwp8r p8r vss 5f
vfa fa 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xbfa f1 fa vdd vss sg13g2_buf_1
xhtd p8 p4 f1 vctrl b0 b1 b2 corr vdd vss htd
xrep p8r p4 f1 vctrl b0 b1 b2 fb vdd vss htd
xc1 c1 corr vdd vss sg13g2_inv_1
xf1 fl fb vdd vss sg13g2_inv_1

.control
let min_high = 10
let min_width = 1
let max_width = 0
let max_delay = 0
let max_slew = 0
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
    tran 5p 15n

    meas tran vddv find v(vdd) at=1n
    let half = vddv/2
    let lo = 0.2*vddv
    let hi = 0.8*vddv

    * second input period on, one pulse from each tap
    foreach tap 4 8
      let tlo = -1
      let thi = -1
      let tedge = -1
      * on a slow tap the pulse can start before the tap is at half
      let delay = -1
      let width = -1
      let high = -1
      meas tran tlo when v(t{$tap})=$&lo rise=1 td=6n
      if tlo > 0
        meas tran thi when v(t{$tap})=$&hi rise=1 td=$&tlo
        meas tran tedge when v(t{$tap})=$&half rise=1 td=$&tlo
      end
      * a starved tcell at slow can stay under 80% at this period
      let slew = thi - tlo
      if slew > 2.5n
        echo "note: tap $tap under 80% of vdd in half a period, band $band, vctrl $vname"
        let slew = -1
      end
      if tedge > 0
        meas tran delay trig v(t{$tap}) val=$&half rise=1 td=$&tlo targ v(p{$tap}) val=$&half rise=1 td=$&tlo
        let tend = tedge + 1n
        meas tran high max v(p{$tap}) from=$&tlo to=$&tend
        meas tran width trig v(p{$tap}) val=$&half rise=1 td=$&tlo targ v(p{$tap}) val=$&half fall=1 td=$&tlo
      end
      if tlo < 0 or thi < 0 or tedge < 0 or high < 0
        echo "error: tap $tap edge not found, band $band, vctrl $vname"
        let failed = failed + 1
      else
        let high_v = high
        let slew_ps = slew*1e12
        if slew < 0
          let slew_ps = -1
        end
        if delay < -0.5 or width < 0 or delay > 1n
          echo "error: no pulse at p$tap, band $band, vctrl $vname, height $&high_v V"
          let failed = failed + 1
          let min_width = 0
        else
          let delay_ps = delay*1e12
          let width_ps = width*1e12
          echo "b{$band}_v{$vname}_t{$tap}: slew_ps = $&slew_ps, delay_ps = $&delay_ps, width_ps = $&width_ps, high_v = $&high_v"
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
        if high < min_high
          let min_high = high
        end
        if slew > max_slew
          let max_slew = slew
        end
      end
    end
  end
end

let min_width_ps = min_width*1e12
let max_width_ps = max_width*1e12
let max_delay_ps = max_delay*1e12
let max_slew_ps = max_slew*1e12
let low_limit = 0.9*vddv
echo "pgen.min_high_v = $&min_high"
echo "pgen.full_swing_limit_v = $&low_limit"
echo "pgen.min_width_ps = $&min_width_ps"
echo "pgen.max_width_ps = $&max_width_ps"
echo "pgen.max_delay_ps = $&max_delay_ps"
echo "pgen.max_tap_slew_ps = $&max_slew_ps"
echo "pgen.failures = $&failed"
.endc
.end
