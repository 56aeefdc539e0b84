.subckt restorer vdd vss pha phb clk

* pha starts the rise through pull_n and phb starts the fall, each through an nmos. pull_n falls from vdd
* by the same voltage at any vdd, so xpull's drive up to mid-swing follows the ring phase and not the supply.
* the enables switch three and four inverter delays after each clk edge. they must switch after phb has
* fallen (tightest at code 0, ss_cold) and before the next edge starts (tightest at code 63, ff_hot).
* between the edges xhigh and the xlow stack hold clk, so charge coupled onto it drains within about 100 ps.
* xlow lets go as pha pulls pull_n down, shortly after xpull turns on. xhigh lets go as pha falls, a ring stage
* before phb starts the fall.

* fall from phb
xdown fall_tail phb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ the input that the core's 4.6/0.15 dummies match. below the enable, so phb's fall as the rise starts reaches fall_tail and not clk
xdown_enable clk clk_late fall_tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.2 $ twice xdown, so its vdd-driven resistance takes little of the fall
xdummy clk delay3 clk vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=1 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ takes back the channel charge that xdown_enable drops on clk as clk_late falls. delay3 rises an inverter delay earlier, so it is 3/4 of the enable rather than half

* rise from pha
xarm pull_n pha rise_tail vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ with xgate_n1 and xgate_p1, the gate area of the 3.5/0.15 input on phb
xarm_enable rise_tail delay3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.2 $ wide, so xarm's source stays near vss while it discharges pull_n
xpull clk pull_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7 $ wide enough that clk crosses mid-swing while pull_n is still falling
xramp pull_n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ about 20 fF: pull_n lags a vdd step, which offsets part of xpull's gain in drive, and the rise spans several 25 ps time steps. 40 fF made the enables late at 125 C and 1.62 V
xreset pull_n delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it has from the rise until after the fall to lift pull_n. at 2 um the rise followed a 100 mV step by 7.5 ps at ss_cold, at 1 um by 1 to 3 ps
xhold_high pull_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, holds pull_n on vdd through a supply step while clk is low, and gives xarm little to fight

* holders
xhigh clk hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drains the charge that xpull leaves on clk as it turns off, and what couples onto clk while it is high
xlow clk pull_n low_tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds clk low until pha pulls pull_n down. it lets go only after xpull conducts, so it is small: at 5 um the rise's fight with it moved the rising edge by up to 1.0 % under a 100 mV step at ss_cold
xlow_enable low_tail low_enable vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ off while clk is high, when xreset lifts pull_n. twice xlow, so xlow sets the stack's strength

* xhigh's gate: low from two delays after the rise while pha stays high
xgate_p1 hold_n pha vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts hold_n as pha falls. long, so that xhigh fades out as phb rises, and weak while pha sits at 1.1 V against 1.98 V at ff_hot
xgate_p2 hold_n delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps xhigh off while clk is low
xgate_n1 hold_n pha gate_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xgate_n2 gate_tail delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ turns xhigh on two inverter delays after clk rises, past mid-swing

* xlow_enable's own inverter, which keeps its gate off the enable chain. on clk_n it slowed the chain, so the rise
* was armed only 31 ps before pha at code 63, ss_cold, and at 125 C and 1.62 V the top codes ran alternating periods
xlow_drive_n low_enable clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on clk
xlow_drive_p low_enable clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos

* enable delay
xdelay1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on clk
xdelay1p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail threshold
xdelay2n delay2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdelay2p delay2 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives xarm_enable, xreset and the last stage
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nmos
xdelay4n clk_late delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives xdown_enable alone
xdelay4p clk_late delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nmos

* wiring
cpull_n pull_n vss 1.5f $ wire estimate
cfall_tail fall_tail vss 1f $ wire estimate
crise_tail rise_tail vss 1f $ wire estimate
cclk_n clk_n vss 1f $ wire estimate
cdelay2 delay2 vss 1f $ wire estimate
cdelay3 delay3 vss 1f $ wire estimate
cclk_late clk_late vss 1f $ wire estimate
clow_enable low_enable vss 1f $ wire estimate
chold_n hold_n vss 1f $ wire estimate

.ends
