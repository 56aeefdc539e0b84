* diocal bias: reference sinks, pmos mirror input, vbc and vbd, fine path on vctrl

.subckt bias vdd vss iref vcal vctrl hold vbp vbc vbd

* reference, 20 uA into the iref pin
* the resistor lifts the cascode gates about 0.24 V above the bottom gates, which sets each bottom device's drop
xrref iref nbot vss sky130_fd_pr__res_high_po w=0.35 l=11
xnref_b sref nbot vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ l=1 for low vdsat
xnref_c nbot iref sref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* mirror input sink, 4x: 80 uA
* it must pull vbp down against the vbp decap while vdd ramps, or the ring starts late
xnin_b sin nbot vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ l=1 leaves the cascode 0.16 V at ss_cold
xnin_c vbp iref sin vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ half the sink's width, since its drain charge slows vbp through a vdd step

* vbc branch sink, about 2x: 40 uA, for a low vbc impedance against code-driver charge
* vbc sits at 0.33 V at ss_cold, which leaves no room for a cascode
xnvbc vbc nbot vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ long for output resistance

* vbd branch sink, 1x: 20 uA, so that vbd settles within a 1 us supply ramp
xnvbd_b svbd nbot vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ matches xnref_b
xnvbd_c vbd iref svbd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ matches xnref_c

* tail sinks, 0.4x each: 8 uA, about a tenth of the mirror input
* single devices, because the pair's sources sit at 0.2 V at ss_cold and leave no room for a cascode
* the tails follow vcal and vctrl, not vdd, so their output resistance sets only the fine-path gain
xnt1 tail1 nbot vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of xnref_b
xnt2 tail2 nbot vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of xnref_b

* pmos mirror input, 11 dac units: 88 uA with one tail at balance, 8 uA a unit
xpin xin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=264 l=1.1 nf=22 ad=38.3 as=41.8 pd=270 ps=295 $ 22 unit fingers
* input cascode, 11 dac cascode units
xpinc vbp vbc xin vdd sky130_fd_pr__pfet_01v8 w=88 l=0.25 nf=22 ad=12.8 as=13.9 pd=94.4 ps=103 $ 22 group cascode fingers

* vbc diode
xpvbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.9 pd=51.2 ps=76.7 $ 60 and 70 mV margins at ss_cold

* vbd diode, for the dump gates
* a dump has about 1.4 V across it and a lower threshold from dibl, so vbd sits above vbc to hold x_k where the group cascode holds it
xpvbd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ x_k within 15 mV of the on value

* hold buffers on vdd, minimum inverters, since they drive only the four switch gates
xphb holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphv holdv holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhv holdv holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail steering at the tail nodes, 0.2 to 0.32 V, so the gates get full drive
* 4/0.15 switches: their on-resistance is small against the 40 kohm degeneration
* hold high gives the tails to the replica pair
xns1 tail1 holdb sv1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 tail2 holdb sv2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 tail1 holdv sr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 tail2 holdv sr2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl pair, degenerated
* short for weak inversion, and only 10 um wide, since their drains load x_in
xnv1 xin vctrl sv1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnv2 vdd vcal sv2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 40 kohm at twice the tail current of the first cut, so the steering voltages stay the same
xrv sv1 sv2 vss sky130_fd_pr__res_high_po w=0.35 l=42.5

* replica pair, both gates on vcal
xnr1 xin vcal sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2 vdd vcal sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrr sr1 sr2 vss sky130_fd_pr__res_high_po w=0.35 l=42.5

* vctrl preset: a follower from vcal while hold is high, so that a loop filter on vctrl starts at vcal
* a pass gate cannot pass 0.9 V at ss_cold. Once hold falls, da and db are pulled to vdd and nd to vss,
* so the output sees only two long devices held off. The tail keeps running, because a tail node
* that moves couples its step into vctrl and vcal through the pair's gates
xna da vcal ptail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ as the vctrl pair, weak inversion at 10 uA
xnb db vctrl ptail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matches xna
xpa da da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um keeps da 0.3 V up at ss_cold, where |vtp| is 1.1 V, so that xna stays saturated
xpb db db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xpa
xpo vctrl da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1 with xpa, long for low leakage when off
xpc nd db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1 with xpb
xnc nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for match
xno vctrl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with xnc, long for low leakage when off
xnpt ptail nbot vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ 1x xnref_b: 20 uA, twice what 60 kohm to a filter capacitor 0.6 V away draws
xpoffa da holdv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries xna's 10 uA within 0.1 V of vdd, so xpo is off
xpoffb db holdv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpoffa, turns xpc off
xnoffc nd holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, turns xno off

* the follower's mirror poles sit near 200 MHz, so the output gets its own mim to keep the loop stable
* with nothing on the pin. It counts toward a loop filter's shunt capacitor
xcv vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: unity gain near 40 MHz at tt

* preset boost: a second follower with a 240 uA tail, on only while hold is high, so that a loop filter
* of up to 110 pF charges within the search
xphp boff hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own buffers, so the tail steering keeps its edges
xnhp boff hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphq bon boff vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 20 um output switch
xnhq bon boff vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the tail's gate is switched and not its drain, so that nbot sees only the pass device's charge at release
xnbg btg bon nbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes nbot at ss_cold
xnbd btg boff vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the tail off after release
xnbt btail btg vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123 ps=144 $ 12x xnref_b: 240 uA, the largest current into the filter
* after release btail joins ptail, whose tail keeps running, because a floating btail drifts up for
* microseconds and its drift couples nanoamperes into vctrl through xnbb
xnbj btail boff ptail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: about 20 mV at the 20 uA tail

* pair and mirrors, short so that the mirror poles stay above 1 GHz against a pin unity gain of a few hundred MHz
xnab bda vcal btail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ wide, for room under the tail at ss_cold
xnbb bdb vctrl btail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ matches xnab
xpab bda bda vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=4 ad=7.25 as=10.9 pd=51.2 ps=76.7 $ 240 uA within the 1.62 V supply at ss_cold
xpbb bdb bdb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=4 ad=7.25 as=10.9 pd=51.2 ps=76.7 $ matches xpab
xpob bpo bda vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=4 ad=7.25 as=10.9 pd=51.2 ps=76.7 $ 1:1 with xpab
xpcb bnd bdb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=4 ad=7.25 as=10.9 pd=51.2 ps=76.7 $ 1:1 with xpbb
xncb bnd bnd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
* xpcb and xncb see a drain 0.3 V farther from their sources than xpob and xnob do, so the sink would win by
* about 8 %. xnob is drawn that much narrower, which leaves 1 to 2 mV of offset at every corner
xnob bno bnd vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.35 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2

* output switches, so that the wide mirror outputs do not leak into the filter after release
xpsb vctrl boff bpo vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ long for low leakage
xnsb vctrl bon bno vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.15 um, since 0.5 um leaked more at ff_hot
* after release the inner nodes are pulled past vctrl, so each switch sits at a negative gate drive.
* They are weak, so that the overlap with the switches turning off moves only femtocoulombs
xnpd bpo boff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpnu bno bon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost off after release
xpoffab bda bon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xpob off
xpoffbb bdb bon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xpcb off
xnoffcb bnd boff vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns xnob off

* wire estimates
cw1 vbp vss 10f
cw2 vbc vss 5f
cw6 vbd vss 5f
cw3 xin vss 8f
cw4 iref vss 5f
cw5 nbot vss 5f
cw7 da vss 2f
cw8 db vss 2f
cw9 nd vss 2f
cw10 ptail vss 2f
cw11 bda vss 5f
cw12 bdb vss 5f
cw13 bnd vss 5f
cw14 btail vss 5f
cw15 bpo vss 3f
cw16 bno vss 3f

.ends
