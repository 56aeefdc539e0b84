diocal dac sweep, codes 0 to 63 at 20 ns each

.include ../netlist/diocal.sp

* schedule
.param t_first=60n t_pitch=20n
.csparam t_first={t_first}
.csparam t_pitch={t_pitch}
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

* code counter from bench sources, 1 ns edges; bit k toggles every 2^k codes
vc0 code0s 0 pulse(0 {vdig} {t_first+t_pitch-0.5n} 1n 1n {t_pitch-1n} {2*t_pitch})
vc1 code1s 0 pulse(0 {vdig} {t_first+2*t_pitch-0.5n} 1n 1n {2*t_pitch-1n} {4*t_pitch})
vc2 code2s 0 pulse(0 {vdig} {t_first+4*t_pitch-0.5n} 1n 1n {4*t_pitch-1n} {8*t_pitch})
vc3 code3s 0 pulse(0 {vdig} {t_first+8*t_pitch-0.5n} 1n 1n {8*t_pitch-1n} {16*t_pitch})
vc4 code4s 0 pulse(0 {vdig} {t_first+16*t_pitch-0.5n} 1n 1n {16*t_pitch-1n} {32*t_pitch})
vc5 code5s 0 pulse(0 {vdig} {t_first+32*t_pitch-0.5n} 1n 1n {32*t_pitch-1n} {64*t_pitch})
rc0 code0s code0 1k
rc1 code1s code1 1k
rc2 code2s code2 1k
rc3 code3s code3 1k
rc4 code4s code4 1k
rc5 code5s code5 1k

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
echo "schedule t_first $&t_first t_pitch $&t_pitch codes 64 periods 4"
tran 10p 1340n 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
wrdata dac.txt clk
.endc

.end
