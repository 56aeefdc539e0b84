diocal calibration from reset, then tuning, supply steps and pushing

.include ../netlist/diocal.sp

* schedule
* vctrl is a loop filter charged to vctrl_cal at time zero and left to the ip until the calibrated
* read closes at t_up, so that cal_freq is read from the level that the ip's preset leaves on it
.param t_rst=100n t_ref=31.25n cal_cycles=64
.param t_up=2110n t_down=2410n t_nominal=2710n t_read=100n
.param t_steps=3110n step_pitch=60.79n step_chirp=0.39n
.param t_level1=3610n t_level2=4010n t_end=4410n
.param vdig=vdd dstep={vdd > 1.85 ? -0.1 : 0.1} vctrl_cal=0.3
.param filter_c1=1p filter_r=60k filter_c2=10p vcal_r=10k
.param v_level1={vdd < 1.71 ? 1.8 : 1.62} v_level2={vdd > 1.89 ? 1.8 : 1.98}
.csparam cal_cycles={cal_cycles}
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_nominal={t_nominal}
.csparam t_read={t_read}
.csparam t_steps={t_steps}
.csparam step_pitch={step_pitch}
.csparam step_chirp={step_chirp}
.csparam t_level1={t_level1}
.csparam t_level2={t_level2}
.csparam t_end={t_end}

* analog supply: four steps away from and back to the corner supply, at a pitch that grows by step_chirp
* so that the edges land at spread ring phases for any frequency within 4 % of 512 MHz, then two more
* settled levels for pushing
.param e1={t_steps+step_pitch} e2={t_steps+2*step_pitch+step_chirp} e3={t_steps+3*step_pitch+3*step_chirp}
.param e4={t_steps+4*step_pitch+6*step_chirp} e5={t_steps+5*step_pitch+10*step_chirp}
.param e6={t_steps+6*step_pitch+15*step_chirp} e7={t_steps+7*step_pitch+21*step_chirp}
vdd vdd 0 pwl(0 {vdd} {t_steps} {vdd} {t_steps+1n} {vdd+dstep} {e1} {vdd+dstep} {e1+1n} {vdd}
+ {e2} {vdd} {e2+1n} {vdd+dstep} {e3} {vdd+dstep} {e3+1n} {vdd}
+ {e4} {vdd} {e4+1n} {vdd+dstep} {e5} {vdd+dstep} {e5+1n} {vdd}
+ {e6} {vdd} {e6+1n} {vdd+dstep} {e7} {vdd+dstep} {e7+1n} {vdd}
+ {t_level1} {vdd} {t_level1+1n} {v_level1} {t_level2} {v_level1} {t_level2+1n} {v_level2})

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
rcal vcals vcal {vcal_r}

* loop filter on vctrl, for a 32 MHz reference and about 1 MHz of bandwidth, never driven until t_up
cfilt1 vctrl 0 {filter_c1}
rfilt vctrl vfilt {filter_r}
cfilt2 vfilt 0 {filter_c2}
.ic v(vctrl)={vctrl_cal} v(vfilt)={vctrl_cal}

* from t_up a bench source drives the filter through 100 ohm, with 1 ns edges, for tuning, steps and pushing
vctrl vctrls 0 pwl(0 0.9 {t_up} 0.9 {t_up+1n} 1.5 {t_down} 1.5 {t_down+1n} 0.3 {t_nominal} 0.3 {t_nominal+1n} 0.9)
rctrl vctrls vctrld 100
sdrive vctrld vctrl drive_on 0 bench_switch
vdrive drive_on 0 pwl(0 0 {t_up} 0 {t_up+1n} 1)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* reference clock and reset through kit buffers on vdig
vref clk_refs 0 pulse(0 {vdig} 10n 1n 1n {t_ref/2-1n} {t_ref})
vrst rst_ns 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdig})
rref clk_refs clk_refa 1k
rrst rst_ns rst_na 1k
xbref clk_refa 0 0 vdig vdig clk_ref sky130_fd_sc_hd__buf_2
xbrst rst_na 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2

* mode inputs held low, the force code on one net
rpd pd 0 1k
rcalreq cal_req 0 1k
rforce force_en 0 1k
rforcecode force_code 0 1k

* start-up logic in the transient through d_cosim
abin [force_code force_code force_code force_code force_code force_code force_en cal_req pd rst_n clk_ref clk_logic]
+ [force_code5_d force_code4_d force_code3_d force_code2_d force_code1_d force_code0_d force_en_d cal_req_d pd_d
+ rst_n_d clk_ref_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={0.45*vdig} in_high={0.55*vdig} rise_delay=10p fall_delay=10p
acal [force_code5_d force_code4_d force_code3_d force_code2_d force_code1_d force_code0_d force_en_d cal_req_d pd_d
+ rst_n_d clk_ref_d clk_d]
+ [range_high_d range_low_d ref_lost_d done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d] diocal_cal
.model diocal_cal d_cosim simulation="$ROOT/build/cosim/diocal_cal_cosim.so" delay=100p
about [range_high_d range_low_d ref_lost_d done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [range_high range_low ref_lost done hold code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=100p t_fall=100p

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads: kit clock buffer and 20 fF on clk, kit buffers on done, ref_lost and the range flags
xclkload clk 0 0 vload vload clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xdoneload done 0 0 vdig vdig done_out sky130_fd_sc_hd__buf_2
xlostload ref_lost 0 0 vdig vdig ref_lost_out sky130_fd_sc_hd__buf_2
xlowload range_low 0 0 vdig vdig range_low_out sky130_fd_sc_hd__buf_2
xhighload range_high 0 0 vdig vdig range_high_out sky130_fd_sc_hd__buf_2

* ring kick, so that the ring leaves its operating point at once
.ic v(xdut.xcore.n3)=0

.save v(clk) v(clk_ref) v(rst_n) v(done) v(vctrl) v(vcal) v(vdd) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
echo "schedule cal_cycles $&cal_cycles t_up $&t_up t_down $&t_down t_nominal $&t_nominal t_read $&t_read"
echo "schedule t_steps $&t_steps step_count 8 step_pitch $&step_pitch step_chirp $&step_chirp"
echo "schedule t_level1 $&t_level1 t_level2 $&t_level2 t_end $&t_end periods 32"
tran 10p $&t_end 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let idd = -i(vdd)
wrdata calibrate.txt clk clk_ref rst_n done vctrl vcal vdd idd code0 code1 code2 code3 code4 code5
.endc

.end
