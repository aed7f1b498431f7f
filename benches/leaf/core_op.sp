core_op: the whole core's operating point in each state of the enables
.include ../../spice/pwcl.sp
.include ../../spice/dll_core.sp

* Stack nodes between off devices carry only leakage, which at slow and cold lies below what the
* solver pivots on, so every node gets 1 TOhm to ground (at most 1.2 pA).
.option rshunt=1e12

vdd vdd 0 {vdd}

* the reference parked low and missing low; the logic's outputs as sources so that alter can
* step them through the sequence
vsrc src 0 0
xref ref_in src vdd 0 sg13g2_buf_4
vmissing missing 0 0
vpreset preset 0 {vdd}
vcpen cp_en 0 0
vsel sel_corr 0 0
vouten out_en 0 0
vpwclen pwcl_en 0 0
vmissclr miss_clr 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en miss_clr missing b0 b1 b2
+ early lock_miss vctrl vc1 clk_corr vdd 0 dll_core
cload clk_out 0 200f
cdiv clk_div 0 10f

.control
set num_threads=1

* the supply, from a first operating point
op
let supply = v(vdd)
setplot const
let vd = op1.supply

* A failed op leaves the const plot current, where these stand in, so its figures read -1.
let vc1 = -1
let vctrl = -1

* preset, cp_en, sel_corr, out_en and pwcl_en through the logic's sequence: reset, preset with
* the pump enabled, acquisition, hand-off, output open, duty loop on; at the slowest and the
* fastest band
compose preset_on values 1 1 0 0 0 0
compose cp_on values 0 1 1 1 1 1
compose sel_on values 0 0 0 1 1 1
compose out_on values 0 0 0 0 1 1
compose pwcl_on values 0 0 0 0 0 1
let failed = 0
foreach band 0 7
  setplot const
  let bit = vd * ($band ge 4)
  alter vb2 dc = $&bit
  let bit = vd * (($band % 4) ge 2)
  alter vb1 dc = $&bit
  let bit = vd * ($band % 2)
  alter vb0 dc = $&bit
  let k = 0
  foreach state reset acq_preset acquire handoff out_open duty_on
    setplot const
    let level = vd * preset_on[k]
    alter vpreset dc = $&level
    let level = vd * cp_on[k]
    alter vcpen dc = $&level
    let level = vd * sel_on[k]
    alter vsel dc = $&level
    let level = vd * out_on[k]
    alter vouten dc = $&level
    let level = vd * pwcl_on[k]
    alter vpwclen dc = $&level
    op
    let found_vc1 = v(vc1)
    let found_vctrl = v(vctrl)
    let ok = found_vc1 ge 0
    echo op_{$state}_b{$band} = $&ok
    echo vc1_{$state}_b{$band} = $&found_vc1
    echo vctrl_{$state}_b{$band} = $&found_vctrl
    set converged = $&ok
    setplot const
    let failed = failed + 1 - $converged
    let k = k + 1
  end
end
echo op_failed = $&failed
.endc
.end
