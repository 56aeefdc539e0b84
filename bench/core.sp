diocal core alone at the code-0 current, started from a supply ramp

.include ../netlist/restorer.sp

* schedule
.param t_ramp=100n
.csparam t_ramp={t_ramp}

* code-0 operating point, from a scratch transient of the whole circuit (schematic) at tt:
* code 0 and hold high, vctrl at 0.9 V, iref 20 uA, means over 200 to 400 ns of a 400 ns run.
* it gave x0 at 1.594 V. a scratch operating point of the bias and dac at code 0, tt, with x0 held
* there, gave 280.8 uA into x0, 55 uS and 568 fF (cdb and cgd) at the base source's drain, vbc at
* 0.614 V, and the dumps holding x1 to x6 at 1.598 V with 139 uS for a one-unit group.
.param i_code0=280.8u v_x0=1.594 v_run=1.8 r_base=18.2k c_base=588f
.param vbc_drop=1.186 x_off_drop=0.202 r_group=7.19k

* supply ramp
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* dac base: norton source, with its output resistance to vdd, and its drain and 20 fF of wire to vss
ibase vdd x0 pwl(0 0 {t_ramp} {i_code0 - (v_run - v_x0) / r_base})
rbase vdd x0 {r_base}
cbase x0 0 {c_base}

* groups off: the dumps hold x1 to x6 below vdd, the code drivers hold g1 to g6 at vdd
vxoff xoff 0 pwl(0 0 {t_ramp} {vdd - x_off_drop})
rx1 xoff x1 {r_group}
rx2 xoff x2 {r_group / 2}
rx3 xoff x3 {r_group / 4}
rx4 xoff x4 {r_group / 8}
rx5 xoff x5 {r_group / 16}
rx6 xoff x6 {r_group / 32}
rg1 vdd g1 1k
rg2 vdd g2 1k
rg3 vdd g3 1k
rg4 vdd g4 1k
rg5 vdd g5 1k
rg6 vdd g6 1k

* cascode gate bias through 10 kohm
vbc vbcs 0 pwl(0 0 {t_ramp} {vdd - vbc_drop})
rbc vbcs vbc 10k

* device under test
xdut vdd 0 vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb core

* loads: the restorer on pha and phb, the kit clock buffer and 20 fF on clk
xrest vdd 0 pha phb clk restorer
xclkload clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

.save v(clk) v(vdd)

.control
echo "schedule t_final $&t_ramp"
tran 10p 250n 0 25p
set wr_singlescale
set wr_vecnames
let clk = v(clk)
wrdata core.txt clk vdd
.endc

.end
