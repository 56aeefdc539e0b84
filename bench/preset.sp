diocal vctrl preset: the follower alone, small steps on vcal with nothing but the pin on vctrl

.include ../netlist/diocal.sp

* schedule
* the steps are small against the follower's 20 uA tail, so the response shows its loop and not its slew
.param t_up=200n t_down=400n t_end=600n vstep=10m
.param vdig=vdd
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_end={t_end}
.csparam vstep={vstep}

* supply
vdd vdd 0 {vdd}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal through 10 kohm, 1 ns edges
vcal vcals 0 pwl(0 0.9 {t_up} 0.9 {t_up+1n} {0.9+vstep} {t_down} {0.9+vstep} {t_down+1n} 0.9)
rcal vcals vcal 10k

* hold high on vdig levels through 1 kohm, as the kit buffer at the logic boundary drives it
vhold holds 0 {vdig}
rhold holds hold 1k

* device under test, the bias with its decoupling
* vctrl carries only the pin, the smallest load that a loop filter can leave on it
xbias vdd 0 irefp vcal vctrl hold vbp vbc vbd bias
xdecap vdd vbp vbc vbd decap

.save v(vctrl) v(vcal)

.control
echo "schedule t_up $&t_up t_down $&t_down t_end $&t_end vstep $&vstep"
tran 10p $&t_end 0 20p
set wr_singlescale
set wr_vecnames
wrdata preset.txt vctrl vcal
.endc

.end
