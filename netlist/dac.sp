* diocal current dac: base of 36 units and binary groups of 1 to 32 units on vbp, steered into the ring or the dumps

.subckt dac vdd vss vbp vbc vbd c0 c1 c2 c3 c4 c5 x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6

* unit source: two 12/1.1 fingers, 26 um2 of gate for the 31 to 32 carry in mismatch, at twice the w/l of 8.4/1.6 to bring vdsat down to 92 mV at ss_cold
* each group is one device with two fingers a unit, so that it draws its own mismatch
xp0 x0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=864 l=1.1 nf=72 ad=125 as=129 pd=885 ps=909
xp1 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.1 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
xp2 x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.1 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7
xp3 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1.1 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123
xp4 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1.1 nf=16 ad=27.8 as=31.3 pd=197 ps=221
xp5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=1.1 nf=32 ad=55.7 as=59.2 pd=393 ps=418
xp6 x6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=768 l=1.1 nf=64 ad=111 as=115 pd=787 ps=811

* code buffers: two inverters on vdd, then two drivers
* group on: cascode gate at vbc, dump gate at vdd. group off: cascode gate at vdd, dump gate at vbd
xbi1 c0 c0b0 c0b1 vdd vss codebuf_in
xbo1 c0b0 g1 vdd vbc vss codebuf_out
xbd1 c0b1 d1 vdd vbd vss codebuf_out
xbi2 c1 c1b0 c1b1 vdd vss codebuf_in
xbo2 c1b0 g2 vdd vbc vss codebuf_out
xbd2 c1b1 d2 vdd vbd vss codebuf_out
xbi3 c2 c2b0 c2b1 vdd vss codebuf_in
xbo3 c2b0 g3 vdd vbc vss codebuf_out
xbd3 c2b1 d3 vdd vbd vss codebuf_out
xbi4 c3 c3b0 c3b1 vdd vss codebuf_in
xbo4 c3b0 g4 vdd vbc vss codebuf_out
xbd4 c3b1 d4 vdd vbd vss codebuf_out
xbi5 c4 c4b0 c4b1 vdd vss codebuf_in
xbo5 c4b0 g5 vdd vbc vss codebuf_out
xbd5 c4b1 d5 vdd vbd vss codebuf_out
xbi6 c5 c5b0 c5b1 vdd vss codebuf_in
xbo6 c5b0 g6 vdd vbc vss codebuf_out
xbd6 c5b1 d6 vdd vbd vss codebuf_out

* dump cascodes into vss, each the size of its group cascode
* every unit conducts at every code, so an off group's source node stays put and its cascode is cut off hard
xd1 vss d1 x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xd2 vss d2 x2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xd3 vss d3 x3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xd4 vss d4 x4 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xd5 vss d5 x5 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xd6 vss d6 x6 vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=64 ad=37.1 as=38.3 pd=275 ps=283

* wire estimates on the source drains
cw0 x0 vss 20f
cw1 x1 vss 3f
cw2 x2 vss 3f
cw3 x3 vss 4f
cw4 x4 vss 6f
cw5 x5 vss 10f
cw6 x6 vss 16f

.ends

* two inverters: the code bit restored to vdd, in true polarity (out) and inverted (mid)
* minimum-size, since each output drives only one gate driver
.subckt codebuf_in in out mid vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw mid vss 1f
.ends

* gate driver: input high pulls the gate down to the bias rail (vbc or vbd), input low lifts it to vdd
* turn-on is fast and turn-off slow, so that a group's source node always has a path. a gap lets x_k rise to vdd, the source drops into triode, and its gate charge kicks vbp (2.5 % dip for 10 ns at ff_hot)
.subckt codebuf_out in out vdd vbc vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, slow turn-off
xn out in vbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-on of 256 um of gate
cw out vdd 2f
.ends
