* Behavioural stand-ins for every leaf, with the leaves' ports.
* Development only: no signed-off figure comes from these.

.param vdd=1.2
.model bin adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model bout dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model latch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=20p fall_delay=20p)
.model or d_or(rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model dly100 d_buffer(rise_delay=100p fall_delay=100p)
.model dly40 d_buffer(rise_delay=40p fall_delay=40p)
.model dly300 d_buffer(rise_delay=150p fall_delay=150p)
.model one d_pullup(load=1f)
.model zero d_pulldown(load=1f)

.subckt rx in out vdd vss
Bx x vss V=0.6*(1+tanh(25*(v(in)-0.6)))
Rx x out 1k
Cx out vss 20f
.ends rx

.subckt pgen in out vdd vss
ai [in] [d] bin
adl d dd dly100
ain dd ddb inv
aand [d ddb] p and
ao [p] [out] bout
.ends pgen

.subckt htd set rst force vctrl b0 b1 b2 out vdd vss
ai [set rst force] [s r f] bin
aor [r f] rr or
afb f fb inv
aand [s fb] ss and
alo lo zero
aff lo lo ss rr q qb dff
ao [q] [out] bout
.ends htd

.subckt gmux in0 in1 sel out vdd vss
ai [in0 in1 sel] [a b s] bin
ainv s sb inv
aa0 [a sb] a0 and
aa1 [b s] a1 and
aor [a0 a1] y or
ao [y] [out] bout
.ends gmux

.subckt start_ctl ref line fb t4 preset ref_g line_g fb_g early vdd vss
ai [ref line fb preset] [r l f p] bin
ahi hi one
alb l lb inv
aq1 hi lb NULL p q1 q1b dff
aq2 q1 lb NULL p q2 q2b dff
ag1 [l q1] lg and
ag2 [r q2] rg and
ag3 [f hi] fg and
aseen hi rg NULL p seen seenb dff
aor [seenb e] ed or
aearly ed fg NULL p e eb dff
ao [rg lg fg e] [ref_g line_g fb_g early] bout
.ends start_ctl

.subckt pfd ref fb clr up upb dn dnb vdd vss
ai [ref fb clr] [r f c] bin
ahi hi one
aup hi r NULL rst u ub dff
adn hi f NULL rst d db dff
aboth [u d] both and
adl both bothd dly100
aor [bothd c] rst or
ao [u ub d db] [up upb dn dnb] bout
.ends pfd

.subckt cp up upb dn dnb icp preset cp_en vpreset vctrl vdd vss
Rdiode vdd icp 60k
Bpump vss vctrl I=((v(preset) > 0.6) || (v(cp_en) < 0.6)) ? (v(vpreset)-v(vctrl))/2e3 : 10u*((v(up) > 0.6) - (v(dn) > 0.6))
Cloop vctrl vss 0.5p
.ends cp

* starved stage: a constant-current ramp, clamped near the rails
.subckt dstage in out vctrl b0 b1 b2 vdd vss
Bs vss out I=60u*(v(vctrl)+0.275)/1.125/(1+0.25*((v(b0)>0.6)+2*(v(b1)>0.6)+4*(v(b2)>0.6)))*tanh(20*((v(in) < 0.6 ? v(vdd) : 0)-v(out)))
Cs out vss 5f
.ends dstage

.subckt tcell in out vctrl vc1 b0 b1 b2 vdd vss
Bs vss out I=60u*(v(vctrl)+0.275)/1.125*(0.45+1.1*max(min(v(vc1)-0.35,0.5),0))/(1+0.25*((v(b0)>0.6)+2*(v(b1)>0.6)+4*(v(b2)>0.6)))*tanh(20*((v(in) < 0.6 ? v(vdd) : 0)-v(out)))
Cs out vss 5f
.ends tcell

.subckt dpump clk en idp vmid vc1 vdd vss
Rdiode vdd idp 60k
Bpump vss vc1 I=(v(en) < 0.6) ? (v(vmid)-v(vc1))/2e3 : ((v(clk) > 0.6) ? -1.5u : 1.5u)
Cduty vc1 vss 1p
.ends dpump

.subckt lockdet ref fb vctrl b0 b1 b2 rst clr miss vdd vss
ai [ref fb rst clr] [r f x c] bin
ard r rd dly100
afd f fd dly100
arn r rn inv
afn f fn inv
alow [rn fn] low and
aa fn rd NULL low late lateb dff
ab rn fd NULL low early earlyb dff
aany [late early x] any or
ahi hi one
aflag hi c NULL any okf flag dff
ao [flag] [miss] bout
.ends lockdet

.subckt bias icp idp vpreset vmid vdd vss
Bpre vpreset vss V=v(vdd)-0.35
Bmid vmid vss V=v(vdd)/2
Iicp icp vss 10u
Iidp idp vss 10u
.ends bias

.subckt outgate clk en force out vdd vss
ai [clk en force] [c e f] bin
acb c cb inv
al e cb NULL f q qb latch
aa [c q] y and
ao [y] [out] bout
.ends outgate

.subckt obuf in out vdd vss
Bx x vss V=0.6*(1+tanh(25*(v(in)-0.6)))
Rx x out 100
.ends obuf

.subckt div8 clk out vdd vss
ai [clk] [c] bin
a1 q1b c NULL NULL q1 q1b dff
a2 q2b q1b NULL NULL q2 q2b dff
a3 q3b q2b NULL NULL q3 q3b dff
ao [q3] [out] bout
.ends div8
