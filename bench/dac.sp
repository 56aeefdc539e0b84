diocal dac sweep, codes 0 to 63, longer where a large group switches

.include ../netlist/diocal.sp

* schedule and code bits
.include dac_codes.inc
.param vdig=vdd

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

* hold high, as during calibration
vhold holds 0 {vdig}
rhold holds hold 1k

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, the logic's buffer input on clk_logic
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

* ring kick, so that the ring leaves its operating point at once
.ic v(xdut.xcore.n3)=0

.save v(clk)

.control
echo "schedule t_first $&t_first t_pitch $&t_pitch t_carry $&t_carry t_read $&t_read codes $&codes"
tran 10p $&t_stop 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
wrdata dac.txt clk
.endc

.end
