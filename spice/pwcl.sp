* pwcl: pulse generators on tap 4 and the trimmed tap 8, half-transparent detector, duty pump
* Wire loads are estimates (0.2 fF/um of route plus 1 fF a fanout) until the block is drawn.

.subckt pwcl t4 tc force vctrl b0 b1 b2 clk_fb en idp vmid vc1 clk_corr p4 vdd vss

* pulse generators
xpg4 t4 p4 vdd vss pgen
xpg8 tc p8 vdd vss pgen

* p4 also runs to the replica detector beside the multiplexer, about 60 um away
Cwp4 p4 vss 14f
Cwp8 p8 vss 5f

* detector
xhtd p8 p4 force vctrl b0 b1 b2 clk_corr vdd vss htd
Cwforce force vss 9f
Cwvctrl vctrl vss 7f

* duty pump, sensing the buffered output
xdp clk_fb en idp vmid vc1 vdd vss dpump
Cwfb clk_fb vss 7f
Cwvc1 vc1 vss 11f

.ends pwcl
