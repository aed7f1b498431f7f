* pwcl: pulse generator on the trimmed tap 8, half-transparent detector, duty pump
* Wire loads are estimates (0.2 fF/um of route plus 1 fF a fanout) until the block is drawn.

.subckt pwcl t4 tc force vctrl b0 b1 b2 clk_fb en idp vmid vc1 clk_corr p4 vdd vss

* tap 4 resets both detectors directly. The replica detector sits beside this one, since a
* starved tap can't drive a long route, and its output runs to the multiplexer instead.
Cwt4 t4 vss 8f
Rwp4 t4 p4 10
Cwp4 p4 vss 3f

* set pulse from the trimmed cell, 40 um away at the end of the row
Cwtc tc vss 8f
xpg8 tc p8 vdd vss pgen
Cwp8 p8 vss 5f

* detector
xhtd p8 t4 force vctrl b0 b1 b2 clk_corr vdd vss htd
Cwforce force vss 9f
Cwvctrl vctrl vss 7f

* duty pump, sensing the buffered output
xdp clk_fb en idp vmid vc1 vdd vss dpump
Cwfb clk_fb vss 7f
Cwvc1 vc1 vss 11f

.ends pwcl
