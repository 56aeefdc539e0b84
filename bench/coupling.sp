diocal clock at a fixed code with a logic net coupled onto clk

.include ../netlist/diocal.sp

* schedule
* code 45 puts the ring at 512 MHz at ss_cold, where the restorer is slowest, and above it at tt and ff_hot
.param t_quiet=100n t_aggressor=200n t_end=500n
.param vdig=vdd c_couple=5f f_aggressor=97.3meg
.csparam t_quiet={t_quiet}
.csparam t_aggressor={t_aggressor}
.csparam t_end={t_end}

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm
vcal vcals 0 0.9
rcal vcals vcal 10k
vctrl vctrls 0 0.9
rctrl vctrls vctrl 10k

* hold low, code 45 through 1 kohm
rhold hold 0 1k
vcodeh codeh 0 {vdig}
rcode0 codeh code0 1k
rcode1 code1 0 1k
rcode2 codeh code2 1k
rcode3 codeh code3 1k
rcode4 code4 0 1k
rcode5 codeh code5 1k

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, the logic's buffer input on clk_logic
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

* aggressor: a kit buffer on vdig, switching from t_aggressor, coupled onto clk
vsquare squares 0 pulse(0 {vdig} {t_aggressor} 100p 100p {0.5/f_aggressor-100p} {1/f_aggressor})
rsquare squares square 1k
xaggressor square 0 0 vdig vdig aggressor sky130_fd_sc_hd__buf_2
caggressor aggressor 0 5f
ccouple aggressor clk {c_couple}

* ring kick, so that the ring leaves its operating point at once
.ic v(xdut.xcore.n3)=0

.save v(clk) v(vdd)

.control
echo "schedule t_quiet $&t_quiet t_aggressor $&t_aggressor t_end $&t_end"
tran 10p $&t_end 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let vdd = v(vdd)
wrdata coupling.txt clk vdd
.endc

.end
