.subckt restorer vdd vss pha phb clk

* xrelease and xpull are the cross-coupled pmos pair: clk gates xrelease onto pull_n, and pull_n gates
* xpull onto clk through xcut. xarm (pha) and xdown (phb) are the input nmos on the two sides.
* only the falling edge of clk is timed from the ring, through xdown alone.
* the rising edge passes through pmos devices and moves up to 26 ps per 100 mV of vdd at ss_cold.
* xcut opens the pull-up side of the pair before the timed fall, so xdown meets no contention.

* clk fall from phb
xdown clk phb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fall slope keeps the 100 mV shift within 3 ps down to 330 MHz
xarm pull_n pha vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ same as xdown for equal loads on pha and phb

* arming side
xrelease pull_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts pull_n 80 ps ahead of clk_late, weak against xarm
xhold pull_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds pull_n low while clk is high

* pull-up with cut-off
xpull pull_mid pull_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges clk to vdd before xcut opens at ss_cold
xcut clk clk_late pull_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpull
xkeep clk clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, only holds clk high after xcut opens

* cut-off delay
xdelay1n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on clk
xdelay1p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail threshold
xdelay2n delay2 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the chain only sets a delay
xdelay2p delay2 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xdelay4n clk_late delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives only the xcut gate
xdelay4p clk_late delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos

* wiring
cpull_n pull_n vss 1.5f $ wire estimate
cpull_mid pull_mid vss 1f $ wire estimate
cclk_n clk_n vss 1f $ wire estimate
cdelay2 delay2 vss 1f $ wire estimate
cdelay3 delay3 vss 1f $ wire estimate
cclk_late clk_late vss 1f $ wire estimate

.ends
