* paths bench: reference path rxo to ref_g against feedback path clk_corr to fb_g in the core
.include $ROOT/spice/pwcl.sp
.include $ROOT/spice/dll_core.sp

.param tper=1.6667n
.param edge=50p
.param first=0.5n

vdd vdd 0 {vdd}

* reference at 30% duty through a kit buffer, as the loop bench drives it
vsrc src 0 pulse(0 {vdd} {first} {edge} {edge} {0.3*tper-edge} {tper})
xref ref_in src vdd 0 sg13g2_buf_4

* logic held: preset lets go before the first edge, the feedback is clk_corr, the output is shut
vpre pre_s 0 pwl(0 {vdd} 0.15n {vdd} 0.17n 0)
xpre preset pre_s vdd 0 sg13g2_buf_1
vhigh high 0 {vdd}
vlow low 0 0
xsel sel_corr high vdd 0 sg13g2_buf_1
xcpen cp_en high vdd 0 sg13g2_buf_1
xoe out_en low vdd 0 sg13g2_buf_1
xpe pwcl_en low vdd 0 sg13g2_buf_1
xclr miss_clr low vdd 0 sg13g2_buf_1
xmis missing low vdd 0 sg13g2_buf_1
xb0 b0 low vdd 0 sg13g2_buf_1
xb1 b1 high vdd 0 sg13g2_buf_1
xb2 b2 low vdd 0 sg13g2_buf_1

* band 2 with vctrl held near its typical lock point, so the pump's pulses do not move the line
vctrl vctrl 0 {0.575*vdd}

xdll ref_in clk_out clk_div preset cp_en sel_corr out_en pwcl_en miss_clr missing b0 b1 b2
+ early lock_miss vctrl vc1 clk_corr vdd 0 dll_core
cload clk_out 0 200f
cdiv clk_div 0 10f

.option klu

* The paths are timed in lock, where rxo rises while the line's input is low and start_ctl's
* line gate open, so rxo carries the line's input as well. A first run at 600 MHz times the
* first pulse through the line (the second rxo edge launches it, since the line gate opens on
* the first falling edge after preset), and the second runs at the period that this loop
* delay locks, whatever the corner's speed at the held vctrl. Each tran makes a new plot, so
* the period is carried across as a variable.
.control
set num_threads=1

tran 2p 8n 0 8p
let half = 0.5 * v(vdd)[0]
let launch = -1
let line_in = -1
let tap8 = -1
let corr = -1
let fb_in = -1
let ref_start = -1
let ref_in = -1
meas tran launch when v(xdll.rxo)=$&half rise=2
meas tran line_in when v(xdll.line_g)=$&half rise=1
meas tran tap8 when v(xdll.t8)=$&half rise=1 td=$&line_in
meas tran corr when v(clk_corr)=$&half rise=1 td=$&tap8
meas tran fb_in when v(xdll.fb_g)=$&half rise=1 td=$&corr
meas tran ref_start when v(xdll.rxo)=$&half rise=3
meas tran ref_in when v(xdll.ref_g)=$&half rise=1 td=$&ref_start
let gate = line_in - launch
let ref_path = ref_in - ref_start
if launch < 0 or fb_in < 0 or ref_in < 0 or gate < 0 or gate > 0.2n or ref_path < 0 or ref_path > 0.5n
  echo "paths: the first run found no line pulse after the second rxo edge"
  quit 1
end
let lock_period = fb_in - launch - ref_path
let lock_ps = lock_period * 1e12
echo lock_period_ps = $&lock_ps
alterparam tper = $&lock_period
set lock = $&lock_period
reset

let stop = 0.5n + 8 * $lock
tran 2p $&stop 0 8p
let half = 0.5 * v(vdd)[0]
let lock_period = $lock
let lock_ps = lock_period * 1e12
let lo = 0.2 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]
let ref_sum = 0
let fb_sum = 0
let align_sum = 0
let refm_sum = 0
let fbm_sum = 0
let rxo_edge_sum = 0
let corr_edge_sum = 0
let cycle = 4
while cycle < 7
  let start = 0.5n + (cycle - 0.3) * lock_period
  let t_rxo = -1
  let t_refg = -1
  let t_corr = -1
  let t_fbg = -1
  meas tran t_rxo when v(xdll.rxo)=$&half rise=1 td=$&start
  meas tran t_refg when v(xdll.ref_g)=$&half rise=1 td=$&t_rxo
  meas tran t_corr when v(clk_corr)=$&half rise=1 td=$&start
  meas tran t_fbg when v(xdll.fb_g)=$&half rise=1 td=$&t_corr
  if t_rxo < 0 or t_refg < 0 or t_corr < 0 or t_fbg < 0
    echo "paths: an edge is missing in cycle $&cycle"
    quit 1
  end

  * the multiplexers' share and the driving edges, printed only
  let t_refm = -1
  let t_fbm = -1
  let rxo_lo = -1
  let rxo_hi = -1
  let corr_lo = -1
  let corr_hi = -1
  let before_rxo = t_rxo - 0.25 * lock_period
  let before_corr = t_corr - 0.25 * lock_period
  meas tran t_refm when v(xdll.refm)=$&half rise=1 td=$&t_rxo
  meas tran t_fbm when v(xdll.fbm)=$&half rise=1 td=$&t_corr
  meas tran rxo_lo when v(xdll.rxo)=$&lo rise=1 td=$&before_rxo
  meas tran rxo_hi when v(xdll.rxo)=$&hi rise=1 td=$&before_rxo
  meas tran corr_lo when v(clk_corr)=$&lo rise=1 td=$&before_corr
  meas tran corr_hi when v(clk_corr)=$&hi rise=1 td=$&before_corr
  if t_refm < 0 or t_refm > t_refg or t_fbm < 0 or t_fbm > t_fbg
    echo "paths: a multiplexer output is missing in cycle $&cycle"
    quit 1
  end
  if rxo_lo < 0 or rxo_lo > t_rxo or rxo_hi < t_rxo or corr_lo < 0 or corr_lo > t_corr or corr_hi < t_corr
    echo "paths: a driving edge is out of place in cycle $&cycle"
    quit 1
  end
  let refm_sum = refm_sum + t_refm - t_rxo
  let fbm_sum = fbm_sum + t_fbm - t_corr
  let rxo_edge_sum = rxo_edge_sum + rxo_hi - rxo_lo
  let corr_edge_sum = corr_edge_sum + corr_hi - corr_lo

  let ref_sum = ref_sum + t_refg - t_rxo
  let fb_sum = fb_sum + t_fbg - t_corr
  let align_sum = align_sum + t_fbg - t_refg
  let cycle = cycle + 1
end
let ref_ps = ref_sum / 3 * 1e12
let fb_ps = fb_sum / 3 * 1e12
let align_ps = align_sum / 3 * 1e12
let mismatch_ps = ref_ps - fb_ps
if ref_ps < 50 or ref_ps > 500 or fb_ps < 50 or fb_ps > 500 or abs(align_ps) > 0.25 * lock_ps
  echo "paths: the second run's edges are out of place"
  quit 1
end
echo ref_path_ps = $&ref_ps
echo fb_path_ps = $&fb_ps
echo fb_minus_ref_ps = $&align_ps
echo mismatch_ps = $&mismatch_ps

* pieces: rxo to refm and clk_corr to fbm, the start gates' share, and 20 to 80% rises
let ref_mux_ps = refm_sum / 3 * 1e12
let fb_mux_ps = fbm_sum / 3 * 1e12
let ref_gate_ps = ref_ps - ref_mux_ps
let fb_gate_ps = fb_ps - fb_mux_ps
let rxo_rise_ps = rxo_edge_sum / 3 * 1e12
let corr_rise_ps = corr_edge_sum / 3 * 1e12
echo ref_mux_ps = $&ref_mux_ps
echo fb_mux_ps = $&fb_mux_ps
echo ref_gate_ps = $&ref_gate_ps
echo fb_gate_ps = $&fb_gate_ps
echo rxo_rise_ps = $&rxo_rise_ps
echo corr_rise_ps = $&corr_rise_ps
.endc
.end
