* div8 leaf bench: divide ratio at 300, 600 and 900 MHz

.include ../../build/xschem/div8.spice
.include ../../build/xschem/rx.spice

vdd vdd 0 {vdd}

* 1 Tohm from every node to ground, because at ss and -40 C the divider's
* dynamic nodes leak too little for the operating point to converge
.option rshunt=1e12

* receiver-driven divider with its clock gate and logic load
.subckt chain out vdd params: period=3.333n
vclk src 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
xdrv clk_in src vdd 0 sg13g2_buf_2
xrx clk_in clk vdd 0 rx
xdut clk out vdd 0 div8
xgate gclk out vdd vdd 0 sg13g2_lgcp_1
xlogic logic out vdd 0 sg13g2_buf_1
xcw out 0 cap_cmim w=2u l=2u
.ends

x300 out300 vdd chain period=3.333n
x600 out600 vdd chain period=1.667n
x900 out900 vdd chain period=1.111n

.control
tran 10p 130n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* skip the first output cycles, the dynamic nodes start at random
let t_a = -1
let t_b = -1
meas tran t_a when v(out300)=half rise=2
meas tran t_b when v(out300)=half rise=5
let ratio_300 = (t_b - t_a) / 3 / 3.333e-9
if t_a < 0 or t_b < 0
  let ratio_300 = 0
end

let t_c = -1
let t_d = -1
meas tran t_c when v(out600)=half rise=3
meas tran t_d when v(out600)=half rise=9
let ratio_600 = (t_d - t_c) / 6 / 1.6667e-9
if t_c < 0 or t_d < 0
  let ratio_600 = 0
end

let t_e = -1
let t_f = -1
meas tran t_e when v(out900)=half rise=3
meas tran t_f when v(out900)=half rise=13
let ratio_900 = (t_f - t_e) / 10 / 1.1111e-9
if t_e < 0 or t_f < 0
  let ratio_900 = 0
end

let fmax_ok = 0
if abs(ratio_900 - 8) < 0.01
  let fmax_ok = 1
end

echo "ratio_300 = $&ratio_300"
echo "ratio_600 = $&ratio_600"
echo "ratio_900 = $&ratio_900"
echo "fmax_ok = $&fmax_ok"
.endc

.end
