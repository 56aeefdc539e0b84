.subckt restorer vdd vss pha phb clk

* falling edge of clk, straight from the ring
xdown clk phb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the clk fall slope, so the vdd step moves the edge by under 3 ps
xarm pull_n pha vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ equal to xdown so pha and phb carry the same load

* cross-coupled side that arms the pull-up
xrelease pull_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises pull_n well inside the clk_late delay, and xarm still wins
xhold pull_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds pull_n low while clk is high

* pull-up, cut off before every falling edge
xpull pull_mid pull_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts 24 fF in time for 40 % duty at ss_cold
xcut clk clk_late pull_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with xpull, same width
xkeep clk clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, under 5 % of the xdown current

* clk_late, four inverters behind clk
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
