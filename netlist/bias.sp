* diocal bias: reference sinks, pmos mirror input, vbc, fine path on vctrl

.subckt bias vdd vss iref vcal vctrl hold vbp vbc

* reference, 20 uA into the iref pin
* the resistor lifts the cascode gates above the bottom gates, so every bottom device keeps about 0.25 V
xrref iref nbot vss sky130_fd_pr__res_high_po w=0.35 l=11
xnref_b sref nbot vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xnref_c nbot iref sref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* mirror input sink, 2x: 40 uA
* wide-swing cascode, so vbp down to 0.35 V at ss_cold still sees a high impedance
xnin_b sin nbot vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xnin_c vbp iref sin vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* vbc branch sink, 2x: 40 uA, for a low vbc impedance against code-driver charge
xnvbc_b svbc nbot vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xnvbc_c vbc iref svbc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* tail sinks, 0.2x each: 4 uA
xnt1_b st1 nbot vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1_c tail1 iref st1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt2_b st2 nbot vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2_c tail2 iref st2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror input, five dac units
xpin xin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1.6 nf=10 ad=12.2 as=14.6 pd=86.9 ps=104
* input cascode, five dac cascode units
xpinc vbp vbc xin vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7

* vbc diode
* sized so that the unit sources keep about 0.3 V across them at tt
xpvbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* hold buffers on vdd, minimum inverters, since they drive only the four switch gates
xphb holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphv holdv holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhv holdv holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail steering at the tail nodes, 0.2 to 0.32 V, so the gates get full drive
* 2/0.15 switches: their on-resistance is small against the 80 kohm degeneration
* hold high gives the tails to the replica pair
xns1 tail1 holdb sv1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 tail2 holdb sv2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3 tail1 holdv sr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4 tail2 holdv sr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl pair, degenerated
* wide and short for weak inversion, so the sources sit at 0.26 V at tt and 0.20 V at ss_cold
xnv1 xin vctrl sv1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnv2 vdd vcal sv2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 80 kohm: full steering about 0.45 V from vcal
xrv sv1 sv2 vss sky130_fd_pr__res_high_po w=0.35 l=85

* replica pair, both gates on vcal
xnr1 xin vcal sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2 vdd vcal sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrr sr1 sr2 vss sky130_fd_pr__res_high_po w=0.35 l=85

* wire estimates
cw1 vbp vss 10f
cw2 vbc vss 5f
cw3 xin vss 8f
cw4 iref vss 5f
cw5 nbot vss 5f

.ends
