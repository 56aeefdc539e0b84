diocal output stack and sink headroom at the code nearest 512 MHz

.include ../netlist/diocal.sp

* schedule
.param t_search=130n t_settle=400n t_average=40n
* code_fixed from 0 to 63 replaces the searched code, for the code that the extracted core calibrates to
.param code_fixed=-1
.csparam code_fixed={code_fixed}
.param vdig=vdd
.csparam vdig={vdig}
.csparam vhalf={vdd/2}
.csparam t_search={t_search}
.csparam t_settle={t_settle}
.csparam t_average={t_average}

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm, hold released
vcal vcals 0 0.9
rcal vcals vcal 10k
vctrl vctrls 0 0.9
rctrl vctrls vctrl 10k
vhold holds 0 0
rhold holds hold 1k

* code bits, set between runs by the search below
vc0 code0s 0 dc 0
vc1 code1s 0 dc 0
vc2 code2s 0 dc 0
vc3 code3s 0 dc 0
vc4 code4s 0 dc 0
vc5 code5s 0 dc 0
rc0 code0s code0 1k
rc1 code1s code1 1k
rc2 code2s code2 1k
rc3 code3s code3 1k
rc4 code4s code4 1k
rc5 code5s code5 1k

* device under test
xdut vdd vdig 0 irefp vcal vctrl code0 code1 code2 code3 code4 code5 hold clk clk_logic diocal

* loads
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
xlogicload clk_logic 0 0 vdig vdig clk_logic_out sky130_fd_sc_hd__buf_2

.ic v(xdut.xcore.n3)=0

.save v(clk) v(xdut.xcore.vring) v(xdut.vbp) v(xdut.vbc)

.control
let code = 0
let trial = 0
let f_low = 0
let f_high = 0
let td_periods = t_search - 60e-9
let t_start = t_settle - t_average

* successive approximation like the logic, then the code above the bracket
foreach weight 32 16 8 4 2 1 0
  let trial = code + $weight + ($weight = 0)
  if trial > 63
    let trial = 63
  end
  let k = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = (floor(trial / 2^k) % 2) * vdig
    alter $source dc = level
    let k = k + 1
  end
  tran 25p $&t_search 0 25p
  meas tran t_periods trig v(clk) val=$&vhalf fall=1 td=$&td_periods targ v(clk) val=$&vhalf fall=13 td=$&td_periods
  let f_trial = 12 / t_periods
  if $weight = 0
    let f_high = f_trial
  else
    if f_trial < 512e6
      let code = trial
      let f_low = f_trial
    end
  end
  destroy
end

* the bracket nearer 512 MHz; f_low stays 0 when code 1 already runs fast
if f_low = 0
  let code = 0
else
  if (f_high - 512e6) < (512e6 - f_low)
    let code = trial
  end
end

if code_fixed >= 0
  let code = code_fixed
end

let k = 0
foreach source vc0 vc1 vc2 vc3 vc4 vc5
  let level = (floor(code / 2^k) % 2) * vdig
  alter $source dc = level
  let k = k + 1
end

foreach device xdac.xp0 xdac.xp1 xdac.xp2 xdac.xp3 xdac.xp4 xdac.xp5 xdac.xp6 xcore.xc0 xcore.xc1 xcore.xc2 xcore.xc3 xcore.xc4 xcore.xc5 xcore.xc6 xdac.xd1 xdac.xd2 xdac.xd3 xdac.xd4 xdac.xd5 xdac.xd6 xbias.xpin xbias.xpinc
  save @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
end
foreach device xbias.xnin_b xbias.xnin_c xbias.xnvbc xbias.xnvbd_b xbias.xnvbd_c xbias.xnt1 xbias.xnt2
  save @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
end

tran 25p $&t_settle $&t_start 25p
echo "schedule code $&code t_start $&t_start t_end $&t_settle"
set wr_singlescale
set wr_vecnames
wrdata headroom.txt all
.endc

.end
