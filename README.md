# Diocal

Diocal is a self-calibrating 512 MHz ring oscillator on SKY130 for the clock generator of a motor-control and automotive body chip. A bench reference current sets the ring current through a cascoded PMOS mirror and a 6-bit current DAC, and the ring draws its supply only through that cascoded source. At reset release the start-up logic counts ring edges against a 32 MHz reference, searches the DAC code nearest 512 MHz and holds it. A degenerated transconductor on V_control then moves the frequency for a PLL. Every analog block is a hand-written transistor netlist, and the whole circuit calibrates in ngspice with the logic in the loop through d_cosim and Verilator. The core is drawn in Magic and simulated from its extracted netlist, every other block is a schematic, and the model, the logic bench and the reset test are not built yet. signoff/pending lists every open item.

```
 VCTRL ---[Gm pair]--+      +--[replica pair, both on VCAL]   (hold selects which pair gets the tails)
 VCAL  --------------+------+
                     | I_fine into x_in
 IREF --[NMOS sinks]--[PMOS input: source, cascode]--VBP,VBC,VBD--[decap to VDD]
                                                   |VBP          |VBC,VBD
 code[5:0] --[buffers]--> [dac: base + 6 groups of sources, dumps] --x0..x6--> [core: group cascodes, 7 stages, MIM, VRING decap]
                                                                               | two adjacent phases
 CLK_REF, RST_N --> [start-up logic] <-- clk --[restorer]<---------------------'
                       |--> code[5:0], hold, done
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | netlist/bias.sp | NMOS sinks from the iref pin (wide-swing cascoded where there is room), PMOS mirror input (11 DAC units and their cascode), VBC and VBD diodes, the V_control pair and its replica on VCAL with the tails steered by hold |
| dac | netlist/dac.sp | PMOS unit sources on VBP (a base of 36 units and groups of 1 to 32), a dump cascode per group into VSS, and code buffers that turn either the group cascode (gate to VBC) or the dump (gate to VBD) on, the new one before the old one turns off |
| core | netlist/core.sp, layout/core.tcl | group cascodes into VRING, 16 pF VRING decoupling, seven current-fed stages with 35 fF MIM loads, drawn from the kit's device generators |
| restorer | netlist/restorer.sp | cross-coupled level restorer from two adjacent ring phases to a full-swing clock, and its buffer |
| decap | netlist/decap.sp | MIM to VDD: 9.6 pF from VBP (beside about 14 pF of source gates), 12.8 pF from VBC and 4.8 pF from VBD |
| top | netlist/diocal.sp | the five blocks and the kit buffers at the logic boundary; the benches include it |
| logic | rtl/diocal_cal.sv | reset synchroniser, gate, ripple counters, binary search, hold |

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply; the ring draws from it only through the cascoded DAC |
| vdig | supply | 1.62 to 1.98 V | supply of the kit buffers at the logic boundary |
| vss | ground | | |
| iref | in | 20 uA into the pin | reference current; the pin sits near 1.0 V |
| vcal | in | 0.9 V | calibration reference for the fine path |
| vctrl | in | 0.3 to 1.5 V | fine control, about +-7 % of frequency |
| code0 to code5 | in | logic levels on vdig | DAC code from the start-up logic, code0 the least significant bit |
| hold | in | logic level on vdig | high gives the fine-path tails to the replica pair on vcal |
| clk | out | full swing on vdd | the falling edge is the timed edge |
| clk_logic | out | logic levels on vdig | clk through a kit buffer, for the start-up logic |

The start-up logic (rtl/diocal_cal.sv) takes clk_logic, clk_ref (32 MHz) and rst_n (active low), and drives code0 to code5 and hold. Its done output rises 61.5 reference cycles after rst_n is released, together with the release of hold.

## Results

Figures from the CI run of this revision (`signoff run signoff/diocal.toml` on a clean clone). The core is simulated from its extracted layout (capacitance only, with each device's fingers merged), and every other block from its schematic with estimated wire loads. The calibrate bench runs the whole circuit with the logic in the loop from reset release. Rows that depend on the model or the logic bench are not built yet and are not measured. The flow's rows come from a run of their own (section Logic flow).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cal_freq, cal_freq_typ (MHz) | 496.64 to 527.36 | 509.04 | 511.42 | 509.26 | met |
| cal_cycles (reference cycles) | at most 64 | 61.63 | 61.63 | 61.63 | met |
| tune_up (%) | at least 5 | 7.21 | 7.51 | 7.00 | met |
| tune_down (%) | at least 5 | 7.06 | 6.76 | 7.05 | met |
| pushing (%/V) | -2 to 2 | 0.45 | 0.82 | 0.40 | met |
| supply_step (%) | at most 1 | 0.65 | 0.91 | 0.62 | met |
| idd (mA) | at most 1.2 | 1.027 | | | met |
| dac_step_min (nominal steps) | at least 0.5 | 0.84 | 0.84 | 0.84 | met |
| dac_step_max (nominal steps) | at most 1.5 | 1.21 | 1.20 | 1.21 | met |
| dac_lsb (%) | 1 to 2 | 1.13 | | | met |
| startup (ns) | at most 100 | 24.2 | 28.4 | 21.4 | met |
| dac_reach_top, own (MHz at code 63) | at least 563.2 | 667.2 | 598.5 | 741.5 | met |
| dac_reach_bottom, own (MHz at code 0) | at most 460.8 | 303.1 | 262.0 | 347.2 | met |
| fine_tune_up, own (%) | at least 5 | 7.30 | 7.54 | 6.97 | met |
| fine_tune_down, own (%) | at least 5 | 6.99 | 7.04 | 6.86 | met |
| fine_hold_step, own (%) | -0.3 to 0.3 | 0.002 | 0.002 | 0.002 | met |
| dac_step_min_mc, dac_step_max_mc, 8 samples at tt | 0.5 to 1.5 | 0.79 to 1.36 | | | met |
| fine rows, 8 samples at tt (%) | as above | hold -0.109 to 0.003, tuning 6.68 to 7.38 | | | met |
| model_agree, jitter, drift, logic_bench, logic_reset | | | | | not built |

The calibration selects code 33 at tt, 45 at ss_cold and 23 at ff_hot, and the restorer's duty cycle is 51.0, 45.0 and 53.6 %. Every unit source conducts at every code, so idd does not depend on the code. `make -j6 crossings` runs the startup, fine, dac and calibrate benches at the eight crossings of the supply, temperature, process and passive ranges. Every row holds there, and the thinnest margin is supply_step at ss, -40 C with low R and C (0.97 %). The design notes hold the table.

### Drawn core

The core (group cascodes, VRING MIM array, seven stages with their MIM loads) is drawn by layout/core.tcl from the kit's device generators and measures 158.8 by 84.8 um (doc/core_layout.png). In the same CI run its own configuration, signoff/diocal_core.toml, passes DRC, LVS and core_start (42.5, 69.9 and 24.7 ns at tt, ss_cold and ff_hot against 100 ns, extracted), and its planted fault (one stage MIM drawn 3.95 um square instead of 4.2 um) is caught by LVS.

Wiring per node, from `signoff extract signoff/diocal_core.toml core` (capacitance only) on the final drawing:

| Node | Extracted wiring (fF) | Schematic estimate (fF) |
|---|---|---|
| pha, phb | 20.9 | 10 |
| n3 | 21.9 | 10 |
| n4, n5, n6 | 21.6 | 10 |
| n7 | 21.1 | 10 |
| vring | 1020 | 30 |

With 45 fF stage MIMs, an intermediate revision ran 17 % slower from the extracted core than from the schematic (dac bench at tt: 281 to 619 MHz against 340 to 746 MHz), because the MIM is only about a third of a ring node. The stage MIM was therefore sized on the extracted core, at 35 fF.

### Logic flow

flow/run.sh takes the start-up logic (rtl/diocal_cal.sv, top diocal_cal) through the stock OpenROAD flow for sky130hd, from synthesis to routing, on two threads. Its work lies in $SIGNOFF_DIR when signoff runs it and in build/flow otherwise. The flow repairs timing at the kit's slow and fast Liberty corners (ss_100C_1v60 and ff_n40C_1v95). The ripple prescaler's divided clocks are created only once the clock tree is built, and timing is repaired after the tree. OpenSTA then times the routed netlist one corner at a time, with the parasitics that OpenRCX extracted from the routing and a 5 % derate (early 0.95, late 1.05). flow/constraint.sdc times clk_ring at 1.2 ns and clk_ref at 31.25 ns and bounds the crossings as follows.

| Crossing | Bound | Hold or removal check |
|---|---|---|
| gate into the ring side, through a two-flop synchroniser | 1.2 ns from the reference register's clock pin | none |
| clear into the counters, asynchronous | 1.2 ns from the reference register's clock pin | none |
| count to the reference side, read half a reference period after its gate closes | 10 ns from the ring clock, ripple included, which holds for a ring above 450 MHz | none |
| rst_n into the reset synchroniser | 2 ns | none |

The route violations add up the detailed router's violations after its last iteration, the antenna check and the kit's KLayout deck on the final GDS (run on one thread). No pulse-width check fails at either corner. The figures come from the routed layout in `signoff sim signoff/diocal.toml flow --samples 0 --out build/runs/flow3`, which took 151 s of wall time and 3.6 CPU minutes.

| Figure | Limit | Value | Status |
|---|---|---|---|
| route_violations | at most 0 | 0 | met |
| setup_slack_slow_ns | at least 0 | -3.636 | missed |
| hold_slack_slow_ns | at least 0 | 0.553 | met |
| setup_slack_fast_ns | at least 0 | 0.775 | met |
| hold_slack_fast_ns | at least 0 | 0.169 | met |
| cells | | 426 | |
| area_um2 (standard cells) | | 4324.1 | |

The die is 96.9 um square. The setup miss at the slow corner needs a change of the RTL, and flow_setup_slow stays on signoff/pending. It has two causes:

- A count is read half a reference period (15.6 ns) after its gate closes. At ss_100C_1v60 the ripple takes 8.5 ns from the ring clock to the output of stage 7 and 9.6 ns to the sticky top bit, and the read logic adds about 4.3 ns, which leaves no room for the two ring periods of the synchroniser. The path from the top bit misses its bound by 3.64 ns, the path from stage 7 by 3.38 ns and the path from stage 6 by 0.86 ns. The RTL's estimate (a ring above about 160 MHz) assumes a much shorter ripple than this corner gives.
- The first prescaler stage, a flop with an asynchronous clear whose toggle passes an XOR, needs 1.42 ns (clock to output 0.83 ns, XOR 0.30 ns, setup 0.29 ns) against the 1.2 ns ring period at ss_100C_1v60, and misses by 0.22 ns. With the largest flop and XOR of the kit swapped in (a scratch OpenSTA session on the routed netlist) it still missed by 0.35 ns. Note that the ring reaches at most about 600 MHz at ss_cold (code 63), but the clock is timed at 1.2 ns at both corners.

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45, Verilator, Magic with the sky130A PDK, and Python 3 with numpy, scipy and pytest. The logic's flow needs OpenROAD-flow-scripts with its sky130hd platform at $FLOW_HOME, and Yosys, OpenROAD, OpenSTA and KLayout on the path. The layout plot needs the klayout Python module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

The whole circuit calibrating at typical, with its frequency printed:

    make calibrate

The drawn core (GDS and .mag under build/layout) and its plot (doc/core_layout.png):

    make layout
    make plot

The core's own sign-off (DRC, LVS, extraction and the core bench at three corners):

    signoff run signoff/diocal_core.toml

The margin over saturation of every stacked current device, at the three sign-off corners and the eight crossings (about 2 CPU minutes each), printed as a table. It runs the core's schematic, whose own search picks a lower code than the extracted core calibrates to, so the table in the design notes was taken at the extracted core's codes with the deck parameter code_fixed (design notes, Output stack headroom):

    make -j2 headroom

The logic through the stock OpenROAD flow, with its figures printed (about 3 minutes, work under build/flow):

    bash flow/run.sh

The tests:

    make test

`bash .ci/run` installs what it uses, builds the logic and the drawn core, runs the tests and then `signoff run` on each configuration in signoff/.

The whole of `bash .ci/run` on a clean clone of this revision (install, build, tests, and `signoff run` on both configurations) took 1075 s of wall time and 110 CPU minutes on 8 cores. It ended SIGNOFF OPEN for signoff/diocal.toml, with every failed row on signoff/pending, and SIGNOFF PASS for signoff/diocal_core.toml. The sign-off rows took 795 s and the planted DAC fault at three corners 237 s.

`make -j6 crossings` (about 32 runs, about 30 minutes on 8 cores) and `make -j2 headroom` are outside CI.

## Documents

doc/design_review.rst holds the findings of the plan's review and the test or run that covers each one. doc/design_notes.rst holds the design failures met while sizing, with their causes and fixes.
