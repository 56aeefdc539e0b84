* diocal top level: the five blocks wired, with the kit buffers at the logic boundary
.include bias.sp
.include dac.sp
.include core.sp
.include restorer.sp
.include decap.sp

.subckt diocal vdd vdig vss iref vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic

* logic boundary, kit buffers on vdig
xbc0 code0 vss vss vdig vdig c0 sky130_fd_sc_hd__buf_2
xbc1 code1 vss vss vdig vdig c1 sky130_fd_sc_hd__buf_2
xbc2 code2 vss vss vdig vdig c2 sky130_fd_sc_hd__buf_2
xbc3 code3 vss vss vdig vdig c3 sky130_fd_sc_hd__buf_2
xbc4 code4 vss vss vdig vdig c4 sky130_fd_sc_hd__buf_2
xbc5 code5 vss vss vdig vdig c5 sky130_fd_sc_hd__buf_2
xbh hold vss vss vdig vdig holdd sky130_fd_sc_hd__buf_2
xbk clk vss vss vdig vdig clk_logic sky130_fd_sc_hd__buf_2

xbias vdd vss iref vcal vctrl holdd vbp vbc vbd bias
xdac vdd vss vbp vbc vbd c0 c1 c2 c3 c4 c5 x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 dac
xcore vdd vss vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb core
xrest vdd vss pha phb clk restorer
xdecap vdd vbp vbc vbd decap

* wire estimates, block to block
cw1 clk vss 5f
cw2 vbp vss 5f

.ends
