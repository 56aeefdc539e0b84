* diocal current dac: base of 36 units and binary groups of 1 to 32 units on vbp

.subckt dac vdd vss vbp vbc c0 c1 c2 c3 c4 c5 x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6

* unit source: two 8.4/1.6 fingers, 27 um2 of gate, so the 31 to 32 carry keeps 0.5 steps in mismatch
* each group is one device with two fingers a unit, so that it draws its own mismatch
xp0 x0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=604.8 l=1.6 nf=72 ad=87.7 as=90.1 pd=626 ps=643
xp1 x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=1.6 nf=2 ad=2.44 as=4.87 pd=17.4 ps=34.8
xp2 x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=1.6 nf=4 ad=4.87 as=7.31 pd=34.8 ps=52.1
xp3 x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=67.2 l=1.6 nf=8 ad=9.74 as=12.2 pd=69.5 ps=86.9
xp4 x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=134.4 l=1.6 nf=16 ad=19.5 as=21.9 pd=139 ps=156
xp5 x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=268.8 l=1.6 nf=32 ad=39 as=41.4 pd=278 ps=295
xp6 x6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=537.6 l=1.6 nf=64 ad=78 as=80.4 pd=556 ps=574

* code buffers: two inverters on vdd, then a driver that pulls the cascode gate to vdd (off) or vbc (on)
xbi1 c0 c0b0 vdd vss codebuf_in
xbo1 c0b0 g1 vdd vbc vss codebuf_out
xbi2 c1 c1b0 vdd vss codebuf_in
xbo2 c1b0 g2 vdd vbc vss codebuf_out
xbi3 c2 c2b0 vdd vss codebuf_in
xbo3 c2b0 g3 vdd vbc vss codebuf_out
xbi4 c3 c3b0 vdd vss codebuf_in
xbo4 c3b0 g4 vdd vbc vss codebuf_out
xbi5 c4 c4b0 vdd vss codebuf_in
xbo5 c4b0 g5 vdd vbc vss codebuf_out
xbi6 c5 c5b0 vdd vss codebuf_in
xbo6 c5b0 g6 vdd vbc vss codebuf_out

* wire estimates on the source drains
cw0 x0 vss 20f
cw1 x1 vss 3f
cw2 x2 vss 3f
cw3 x3 vss 4f
cw4 x4 vss 6f
cw5 x5 vss 10f
cw6 x6 vss 16f

.ends

* two inverters: the code bit in true polarity, restored to vdd
* minimum-size, since each drives only one gate driver
.subckt codebuf_in in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw mid vss 1f
.ends

* gate driver: input high pulls the cascode gate down to vbc (group on)
* the nmos drives into vbc, which the decap holds
* pmos 2/0.15 lifts the gate to vdd, nmos 1/0.15 pulls it to vbc; the largest load is the 32-unit group's 128/0.15 cascode gate
.subckt codebuf_out in out vdd vbc vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw out vdd 2f
.ends
