* diocal core: group cascodes onto vring, seven current-fed stages with mim loads

.subckt core vdd vss vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb

* group cascodes, also the group switches
* unit cascode two 4/0.25 fingers, vdsat 75 mV at ss_cold
* at 0.15 um, dibl let x_k follow a vdd step by only 90 %, and the sources' output conductance and gate-drain charge turned the rest into ring current
xc0 vring vbc x0 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.25 nf=72 ad=41.8 as=42.9 pd=309 ps=317
xc1 vring g1 x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xc2 vring g2 x2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xc3 vring g3 x3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xc4 vring g4 x4 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xc5 vring g5 x5 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xc6 vring g6 x6 vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=64 ad=37.1 as=38.3 pd=275 ps=283

* vring decoupling, 16 pF
* the cascodes' drain junctions put about 250 fF from vring to their wells on vdd, so a vdd step lands on vring in proportion
xcr1 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr2 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr3 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr4 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr5 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr6 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr7 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr8 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr9 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcr10 vring vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* ring, seven stages; pha and phb feed the restorer
xs1 n7 pha vring vss ring_stage
xs2 pha phb vring vss ring_stage
xs3 phb n3 vring vss ring_stage
xs4 n3 n4 vring vss ring_stage
xs5 n4 n5 vring vss ring_stage
xs6 n5 n6 vring vss ring_stage
xs7 n6 n7 vring vss ring_stage

* dummy loads on the five nodes that do not feed the restorer
* 4.6/0.15 with its drain on vss matches the charge that the restorer's 3.5/0.15 input takes with its drain swinging
xd3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
xd4 vss n4 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
xd5 vss n5 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
xd6 vss n6 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
xd7 vss n7 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78

.ends

* current-fed stage; the pmos sits in its own well on vring, so vdd gives it no body effect
.subckt ring_stage in out vring vss
* pull-up 30/0.15: wide, so that vring, and with it the output stack, stays low
xp out in vring vring sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
* pull-down 8/0.15: the node load that the ring-alone runs sized the dac on
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* load, 35 fF mim
xc out vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ sized on the extracted core, whose ring nodes carry 22 fF of wiring; also keeps vring low at ss_cold
.ends
