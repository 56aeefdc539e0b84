diocal start-up from a supply ramp at code 0

.include ../netlist/diocal.sp

* schedule
.param t_ramp=1u t_stop=1.2u
.csparam t_ramp={t_ramp}
.param vdig=vdd

* supplies and reference current ramp from zero together
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vdig vdig 0 pwl(0 0 {t_ramp} {vdig})
iref 0 irefp pwl(0 0 {t_ramp} 20u)
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm
vcal vcals 0 0.9
rcal vcals vcal 10k
vctrl vctrls 0 0.9
rctrl vctrls vctrl 10k

* code 0 and hold high, from bench sources
vcode codes 0 0
rc0 codes code0 1k
rc1 codes code1 1k
rc2 codes code2 1k
rc3 codes code3 1k
rc4 codes code4 1k
rc5 codes code5 1k
vhold holds 0 pwl(0 0 {t_ramp} {vdig})
rhold holds hold 1k

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

.save v(clk) v(vdd)

.control
echo "schedule t_final $&t_ramp"
tran 10p 1.2u 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
wrdata startup.txt clk vdd
.endc

.end
