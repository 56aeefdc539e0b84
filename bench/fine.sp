diocal fine path at a fixed code: hold release, then vctrl low and high

.include ../netlist/diocal.sp

* schedule
* the fine current scales every dac unit through vbp, so the tuning range does not depend on the code
.param t_release=400n t_down=700n t_up=1000n t_end=1300n t_read=100n
.param vdig=vdd
.csparam t_release={t_release}
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_end={t_end}
.csparam t_read={t_read}

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal through 10 kohm
vcal vcals 0 0.9
rcal vcals vcal 10k

* vctrl through 10 kohm, 1 ns edges, and a meter for the current into the pin
vctrl vctrls 0 pwl(0 0.9 {t_down} 0.9 {t_down+1n} 0.3 {t_up} 0.3 {t_up+1n} 1.5)
rctrl vctrls vctrlm 10k
vmeter vctrlm vctrl 0

* hold high gives the tails to the replica pair until t_release
vhold holds 0 pwl(0 {vdig} {t_release} {vdig} {t_release+1n} 0)
rhold holds hold 1k

* code 32, the reset code, through 1 kohm
vcode5 code5s 0 {vdig}
rcode5 code5s code5 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, the logic's buffer input on clk_logic
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

* ring kick, so that the ring leaves its operating point at once
.ic v(xdut.xcore.n3)=0

.save v(clk) i(vmeter)

.control
echo "schedule t_release $&t_release t_down $&t_down t_up $&t_up t_end $&t_end t_read $&t_read"
tran 10p $&t_end 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let ictrl = i(vmeter)
wrdata fine.txt clk ictrl
.endc

.end
