diocal calibration from reset, then tuning, pushing and supply steps

.include ../netlist/diocal.sp

* schedule
* vctrl rests at vctrl_cal through calibration, so that a code found with the fine path on the pin shows as an error
.param t_rst=100n t_center=2110n t_up=2360n t_down=2610n t_low=2860n t_high=3060n t_nominal=3260n
.param t_steps=3410n step_pitch=60.79n t_end=3900n
.param vdig=vdd v_low=1.62 v_high=1.98 dstep={vdd > 1.85 ? -0.1 : 0.1} vctrl_cal=0.3
.csparam t_center={t_center}
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_nominal={t_nominal}
.csparam t_steps={t_steps}
.csparam step_pitch={step_pitch}
.csparam t_end={t_end}

* analog supply: low and high levels for pushing, then four steps away from and back to the corner supply
vdd vdd 0 pwl(0 {vdd} {t_low} {vdd} {t_low+1n} {v_low} {t_high} {v_low} {t_high+1n} {v_high}
+ {t_nominal} {v_high} {t_nominal+1n} {vdd}
+ {t_steps} {vdd} {t_steps+1n} {vdd+dstep} {t_steps+step_pitch} {vdd+dstep} {t_steps+step_pitch+1n} {vdd}
+ {t_steps+2*step_pitch} {vdd} {t_steps+2*step_pitch+1n} {vdd+dstep} {t_steps+3*step_pitch} {vdd+dstep} {t_steps+3*step_pitch+1n} {vdd}
+ {t_steps+4*step_pitch} {vdd} {t_steps+4*step_pitch+1n} {vdd+dstep} {t_steps+5*step_pitch} {vdd+dstep} {t_steps+5*step_pitch+1n} {vdd}
+ {t_steps+6*step_pitch} {vdd} {t_steps+6*step_pitch+1n} {vdd+dstep} {t_steps+7*step_pitch} {vdd+dstep} {t_steps+7*step_pitch+1n} {vdd})

* logic supply, never stepped
vdig vdig 0 {vdig}

* supply of the bench's own load buffer, kept apart so idd is the ip's alone
vload vload 0 {vdd}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal through 10 kohm
vcal vcals 0 0.9
rcal vcals vcal 10k

* vctrl through 10 kohm, 1 ns edges
vctrl vctrls 0 pwl(0 {vctrl_cal} {t_center} {vctrl_cal} {t_center+1n} 0.9 {t_up} 0.9 {t_up+1n} 1.5
+ {t_down} 1.5 {t_down+1n} 0.3 {t_low} 0.3 {t_low+1n} 0.9)
rctrl vctrls vctrl 10k

* reference clock and reset through kit buffers on vdig
vref clk_refs 0 pulse(0 {vdig} 10n 1n 1n 14.625n 31.25n)
vrst rst_ns 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdig})
rref clk_refs clk_refa 1k
rrst rst_ns rst_na 1k
xbref clk_refa 0 0 vdig vdig clk_ref sky130_fd_sc_hd__buf_2
xbrst rst_na 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2

* start-up logic in the transient through d_cosim
abin [rst_n clk_ref clk_logic] [rst_n_d clk_ref_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={0.45*vdig} in_high={0.55*vdig} rise_delay=10p fall_delay=10p
acal [rst_n_d clk_ref_d clk_d] [done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d] diocal_cal
.model diocal_cal d_cosim simulation="$ROOT/build/cosim/diocal_cal_cosim.so" delay=100p
about [done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d] [done hold code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=100p t_fall=100p

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, kit buffers on done and the code outputs
xclkload clk 0 0 vload vload clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xdoneload done 0 0 vdig vdig done_out sky130_fd_sc_hd__buf_2

* ring kick, so that the ring leaves its operating point at once
.ic v(xdut.xcore.n3)=0

.save v(clk) v(clk_ref) v(rst_n) v(done) v(vctrl) v(vdd) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
echo "schedule t_center $&t_center t_up $&t_up t_down $&t_down t_low $&t_low t_high $&t_high t_nominal $&t_nominal"
echo "schedule t_steps $&t_steps step_count 8 step_pitch $&step_pitch t_end $&t_end periods 32"
tran 10p 3900n 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let idd = -i(vdd)
wrdata calibrate.txt clk clk_ref rst_n done vctrl vdd idd code0 code1 code2 code3 code4 code5
.endc

.end
