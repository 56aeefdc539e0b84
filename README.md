# Diocal

Diocal is a self-calibrating 512 MHz ring oscillator on SKY130 for the clock generator of a motor-control and automotive body chip. A bench reference current sets the ring current through a cascoded PMOS mirror and a 6-bit current DAC, and the ring draws its supply only through that cascoded source. At reset release the start-up logic counts ring edges against a 32 MHz reference, searches the DAC code nearest 512 MHz and holds it. A degenerated transconductor on V_control then moves the frequency for a PLL. Every analog block is a hand-written transistor netlist, and the whole circuit calibrates in ngspice with the logic in the loop through d_cosim and Verilator. The circuit is a first cut. The core is drawn in Magic and simulated from its extracted netlist, every other block is a schematic, and the model, the logic bench, the reset test and the logic's flow are not built yet. signoff/pending lists every open item.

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
| vctrl | in | 0.3 to 1.5 V | fine control, about +-6 % of frequency |
| code0 to code5 | in | logic levels on vdig | DAC code from the start-up logic, code0 the least significant bit |
| hold | in | logic level on vdig | high gives the fine-path tails to the replica pair on vcal |
| clk | out | full swing on vdd | the falling edge is the timed edge |
| clk_logic | out | logic levels on vdig | clk through a kit buffer, for the start-up logic |

The start-up logic (rtl/diocal_cal.sv) takes clk_logic, clk_ref (32 MHz) and rst_n (active low), and drives code0 to code5 and hold. Its done output rises 61.5 reference cycles after rst_n is released, together with the release of hold.

## Results

Figures from `signoff sim signoff/diocal.toml BENCH --corner CORNER --samples 0`, one bench and one corner a run, on the schematic (every block a transistor netlist with estimated wire loads, no layout), with the netlists of this revision. The calibrate bench runs the whole circuit with the logic in the loop from reset release. Rows that depend on the model, the logic bench or the flow are not built yet and are not measured.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cal_freq, cal_freq_typ (MHz) | 496.64 to 527.36 | 511.30 | 510.66 | 507.80 | met |
| cal_cycles (reference cycles) | at most 64 | 61.63 | 61.63 | 61.63 | met |
| tune_up (%) | at least 5 | 7.29 | 7.35 | 7.12 | met |
| tune_down (%) | at least 5 | 6.98 | 6.90 | 6.99 | met |
| pushing (%/V) | -2 to 2 | 0.46 | 0.80 | 0.44 | met |
| supply_step (%) | at most 1 | 0.62 | 0.92 | 0.56 | met |
| idd (mA) | at most 1.2 | 1.027 | | | met |
| dac_step_min (nominal steps) | at least 0.5 | 0.75 | 0.76 | 0.84 | met |
| dac_step_max (nominal steps) | at most 1.5 | 1.24 | 1.33 | 1.25 | met |
| dac_step_min_mc, 8 samples at tt | at least 0.5 | | | | not run on this revision |
| dac_step_max_mc, 8 samples at tt | at most 1.5 | | | | not run on this revision |
| dac_lsb (%) | 1 to 2 | 1.16 | | | met |
| startup (ns) | at most 100 | 26.0 | 29.5 | 21.5 | met |
| model_agree, jitter, drift, logic_bench, logic_reset, flow rows | | | | | not built |

The same runs give the selected code (31 at tt, 43 at ss_cold, 20 at ff_hot), the DAC's span (312 to 685 MHz at tt, 267 to 608 MHz at ss_cold, 361 to 769 MHz at ff_hot) and the frequency step at hold release with V_control at 0.9 V (0.00 % at every corner). Every unit source conducts at every code, so idd does not depend on the code. The pushing and supply_step rows of these runs read each supply level and each step within tens of nanoseconds of the change, and settled fixed-code runs are in the design notes. The extracted core is expected to run a few percent slower, so the schematic keeps at least 585 MHz at code 63 at ss_cold and at most 450 MHz at code 0 at ff_hot.

The whole-circuit benches now simulate the drawn core from its extracted netlist (capacitance only). In the earlier drawing its ring nodes carried 24 to 25.4 fF of wiring against the schematic's 10 fF estimate, so at a fixed code the ring ran about 11 % slower. The current drawing (0.25 um cascodes, ten VRING MIMs, 4.75 um stage MIMs) carries 21.6 to 22.6 fF and has not been run in the whole circuit yet. Single runs with the earlier drawing (`signoff sim signoff/diocal.toml BENCH --corner CORNER --samples 0`) gave the figures below. They are not yet a whole sign-off run, and the design notes (section Drawn core) hold the comparison with the schematic.

| Bench, corner | Figures with the drawn core |
|---|---|
| calibrate, tt | 511.95 MHz at code 47, tune_up 6.03 %, tune_down 5.98 %, pushing 1.38 %/V, supply step 0.63 %, idd 0.873 mA |
| calibrate, ss_cold | 507.75 MHz at code 63, tune_up 5.22 %, tune_down 5.34 %, pushing 3.49 %/V, supply step 2.33 % |
| dac, tt | 266.1 to 587.9 MHz, dac_lsb 0.998 % (missed), steps 0.75 to 1.40 |
| dac, ss_cold | no figure: code 0 gives four falling edges in its 20 ns window, five are needed |
| dac, ff_hot | 319.4 to 671.7 MHz, dac_lsb 1.09 %, steps 0.77 to 1.41 |
| startup, ss_cold | 33.7 ns |

The core's own configuration (signoff/diocal_core.toml, kind analog) passes DRC, LVS and the core bench at tt, ss_cold and ff_hot (start 38.3, 63.3 and 22.0 ns against 100 ns), and its planted fault (one stage load MIM drawn 4.5 um square) is caught by LVS.

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45, Verilator, Magic with the sky130A PDK, and Python 3 with numpy, scipy and pytest. The layout plot needs the klayout Python module. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

The whole circuit calibrating at typical, with its frequency printed:

    make calibrate

The drawn core (GDS and .mag under build/layout) and its plot (doc/core_layout.png):

    make layout
    make plot

The core's own sign-off (DRC, LVS, extraction and the core bench at three corners):

    signoff run signoff/diocal_core.toml

The margin over saturation of every stacked current device, at the code nearest 512 MHz, at the three sign-off corners and the eight crossings (about 1 CPU minute each, two at a time), printed as the table in the design notes:

    make -j2 headroom

The tests:

    make test

`bash .ci/run` installs what it uses, builds the logic and the drawn core, runs the tests and then `signoff run` on each configuration in signoff/.

CPU time of one whole sign-off run on 8 cores (schematic, measured on the revision before the current-steering DAC, which adds no bench):

| Bench | Runs | CPU minutes |
|---|---|---|
| calibrate | 3 corners | 20.0 |
| dac | 3 corners and 8 mismatch samples | 15.4 |
| startup | 3 corners | 2.7 |
| planted fault (dac) | 3 corners | 4.7 |
| whole run | | 39, in 9 minutes of wall time |

The whole of `bash .ci/run` on a clean clone (install, build, tests and sign-off) took 474 s on 8 cores on that revision and ended SIGNOFF OPEN.

## Documents

doc/design_review.rst holds the findings of the plan's review and the test or run that covers each one. doc/design_notes.rst holds the design failures met while sizing, with their causes and fixes.
