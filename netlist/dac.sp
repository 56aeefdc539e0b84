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

* code buffers, one per group: the group cascode gate goes to vbc and the dump gate to vdd (group on), or the reverse (group off)
xb1 c0 g1 d1 vdd vbc vbd vss codebuf
xb2 c1 g2 d2 vdd vbc vbd vss codebuf
xb3 c2 g3 d3 vdd vbc vbd vss codebuf
xb4 c3 g4 d4 vdd vbc vbd vss codebuf
xb5 c4 g5 d5 vdd vbc vbd vss codebuf
xb6 c5 g6 d6 vdd vbc vbd vss codebuf

* dump cascodes into vss, each the size of its group cascode
* every unit conducts at every code, so an off group's source node stays put and its cascode is cut off hard
xd1 vss d1 x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xd2 vss d2 x2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xd3 vss d3 x3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xd4 vss d4 x4 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xd5 vss d5 x5 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xd6 vss d6 x6 vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=64 ad=37.1 as=38.3 pd=275 ps=283

* charge sink on x0, the base group's source node, which is always on
* a vdd step lifts x0 with vbc, and the base sources pay for these capacitors out of their current into vring.
* the mim alone takes back at once the charge that the group cascodes' drains, gate overlaps and wiring couple
* from vdd into vring. through its resistor the larger mim takes it back over about 30 ns, against the extra
* current that the sources give while vbp lags vdd
xcx0 x0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.46 pF
xrx0 x0 x0s vss sky130_fd_pr__res_high_po w=0.35 l=18 $ about 20 kohm
xcx0s x0s vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ about 1.5 pF

* wire estimates on the source drains
cw0 x0 vss 20f
cw1 x1 vss 3f
cw2 x2 vss 3f
cw3 x3 vss 4f
cw4 x4 vss 6f
cw5 x5 vss 10f
cw6 x6 vss 16f

.ends

* the cascode is on while either the bit or its delayed copy is high, and the dump while either is low
* so every transition turns one device on before the other turns off. a gap lets x_k rise to vdd, the source drops into triode, and its gate charge kicks vbp (a 2.5 % dip for 10 ns at ff_hot)
.subckt codebuf in g d vdd vbc vbd vss

* restore to vdd
xp1 bitn in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 bitn in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 bit bitn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 bit bitn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* overlap delay, four slow inverters, about as long as a gate driver edge
xpd1 del1 bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slow stage
xnd1 del1 bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xpd2 del2 del1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xnd2 del2 del1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xpd3 del3 del2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xnd3 del3 del2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xpd4 late del3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xnd4 late del3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long

* cascode request, bit or late
xpo1 oro bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 orn late oro vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 orn bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno2 orn late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo3 cascode_on orn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno3 cascode_on orn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump request, not (bit and late)
xpa1 dump_on bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 dump_on late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1 dump_on bit anda vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 anda late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate drivers
xgo cascode_on g vdd vbc vss codebuf_out
xdo dump_on d vdd vbd vss codebuf_out

* wire estimates
cw1 bitn vss 1f
cw2 del1 vss 1f
cw3 del2 vss 1f
cw4 del3 vss 1f
cw5 late vss 1f
cw6 orn vss 1f
cw7 oro vss 0.5f
cw8 anda vss 0.5f
.ends

* gate driver: input high pulls the gate down to the bias rail (vbc or vbd), input low lifts it to vdd
.subckt codebuf_out in out vdd vbc vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 256 um of gate in about 1 ns
xn out in vbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice the pmos, its source rides on vbc
cw out vdd 2f
.ends
