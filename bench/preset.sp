diocal vctrl preset: small steps of vcal on a bare pin, and the largest allowed loop filter through a search

.include ../netlist/diocal.sp

* schedule
* the bare pin's steps are small against the drive's tail, so the response shows its loop and not its slew.
* The filter copies keep hold high for the search alone (61.5 reference cycles), with no reset time counted
.param t_up=200n t_down=400n t_end=600n vstep=10m
.param t_filter_up=200n t_filter_down=1200n t_release=1920n t_settle=2220n t_stop=2320n
.param vdig=vdd
.param filter_c1=10p filter_r=3k filter_c2=100p
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_end={t_end}
.csparam vstep={vstep}
.csparam t_filter_up={t_filter_up}
.csparam t_filter_down={t_filter_down}
.csparam t_release={t_release}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}

* supply
vdd vdd 0 {vdd}

* reference current for each copy, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p
iref_low 0 irefp_low dc 20u
rirefp_low irefp_low 0 5meg
cirefp_low irefp_low 0 0.5p
iref_high 0 irefp_high dc 20u
rirefp_high irefp_high 0 5meg
cirefp_high irefp_high 0 0.5p
iref_step 0 irefp_step dc 20u
rirefp_step irefp_step 0 5meg
cirefp_step irefp_step 0 0.5p

* vcal through 10 kohm, 1 ns edges, each copy its own, since the release kicks vcal
vcal vcals 0 pwl(0 0.9 {t_up} 0.9 {t_up+1n} {0.9+vstep} {t_down} {0.9+vstep} {t_down+1n} 0.9)
rcal vcals vcal 10k
vcal_low vcals_low 0 0.9
rcal_low vcals_low vcal_low 10k
vcal_high vcals_high 0 0.9
rcal_high vcals_high vcal_high 10k
vcal_step vcals_step 0 pwl(0 0.9 {t_filter_up} 0.9 {t_filter_up+1n} {0.9+vstep}
+ {t_filter_down} {0.9+vstep} {t_filter_down+1n} 0.9)
rcal_step vcals_step vcal_step 10k

* hold on vdig levels through 1 kohm, as the kit buffer at the logic boundary drives it. The filter copies
* from 0 V and from vdd are released at t_release with a 100 ps edge
vhold holds 0 {vdig}
rhold holds hold 1k
vrelease releases 0 pwl(0 {vdig} {t_release} {vdig} {t_release+100p} 0)
rhold_low releases hold_low 1k
rhold_high releases hold_high 1k

* loop filters, the largest that the datasheet allows: from 0 V, from vdd, and from vcal for the step
cfilt1_low vctrl_low 0 {filter_c1}
rfilt_low vctrl_low vfilt_low {filter_r}
cfilt2_low vfilt_low 0 {filter_c2}
cfilt1_high vctrl_high 0 {filter_c1}
rfilt_high vctrl_high vfilt_high {filter_r}
cfilt2_high vfilt_high 0 {filter_c2}
cfilt1_step vctrl_step 0 {filter_c1}
rfilt_step vctrl_step vfilt_step {filter_r}
cfilt2_step vfilt_step 0 {filter_c2}
.ic v(vctrl_low)=0 v(vfilt_low)=0 v(vctrl_high)={vdd} v(vfilt_high)={vdd} v(vctrl_step)=0.9 v(vfilt_step)=0.9

* devices under test, the bias with its decoupling
* vctrl carries only the pin, the smallest load that a loop filter can leave on it
xbias vdd 0 irefp vcal vctrl hold vbp vbc vbd bias
xdecap vdd vbp vbc vbd decap
xbias_low vdd 0 irefp_low vcal_low vctrl_low hold_low vbp_low vbc_low vbd_low bias
xdecap_low vdd vbp_low vbc_low vbd_low decap
xbias_high vdd 0 irefp_high vcal_high vctrl_high hold_high vbp_high vbc_high vbd_high bias
xdecap_high vdd vbp_high vbc_high vbd_high decap
xbias_step vdd 0 irefp_step vcal_step vctrl_step hold vbp_step vbc_step vbd_step bias
xdecap_step vdd vbp_step vbc_step vbd_step decap

.save v(vctrl) v(vcal) v(vctrl_low) v(vcal_low) v(vctrl_high) v(vcal_high) v(vctrl_step) v(vcal_step)

.control
echo "schedule t_up $&t_up t_down $&t_down t_end $&t_end vstep $&vstep"
echo "schedule t_filter_up $&t_filter_up t_filter_down $&t_filter_down"
echo "schedule t_release $&t_release t_settle $&t_settle t_stop $&t_stop"
tran 10p $&t_stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata preset.txt vctrl vcal vctrl_low vcal_low vctrl_high vcal_high vctrl_step vcal_step
.endc

.end
