# Diocal

Diocal is a self-calibrating 512 MHz ring oscillator on SKY130 for the clock generator of a motor-control and automotive body chip. A bench reference current sets the ring current through a cascoded PMOS mirror and a 6-bit current DAC, and the ring draws its supply only through that cascoded source. At reset release the start-up logic counts ring edges against a 32 MHz reference, searches the DAC code nearest 512 MHz and holds it, while the IP holds V_control at the calibration reference. A degenerated transconductor on V_control then moves the frequency for a PLL. Every analog block is a hand-written transistor netlist, and the whole circuit calibrates in ngspice with the logic in the loop through d_cosim and Verilator. The core is drawn in Magic and simulated from its extracted netlist, and every other block is a schematic. A Python model, fitted at each corner from block runs, gives frequency against code, V_control, supply and temperature, and estimates period jitter from .noise. The start-up logic has a self-checking bench around the model, a reset test in Icarus, and a run through the stock OpenROAD flow. doc/datasheet.rst is the IP's datasheet, and signoff/pending lists every open item.

```
 VCAL --[preset followers]--> VCTRL while hold is high, 1 pF on VCTRL
 VCTRL ---[Gm pair]--+      +--[replica pair, both on VCAL]   (hold selects which pair gets the tails)
 VCAL  --------------+------+
                     | I_fine into x_in
 IREF --[NMOS sinks]--[PMOS input: source, cascode]--VBP,VBC,VBD--[decap to VDD]
                                                   |VBP          |VBC,VBD
 code[5:0] --[buffers]--> [dac: base + 6 groups of sources, dumps] --x0..x6--> [core: group cascodes, 7 stages, MIM, VRING decap]
                                                                               | two adjacent phases
 CLK_REF, RST_N, PD, CAL_REQ,
 FORCE_EN, FORCE_CODE[5:0] --> [start-up logic] <-- clk --[restorer]<----------'
                       |--> code[5:0], hold, done, ref_lost, range_low, range_high
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | netlist/bias.sp | NMOS sinks from the iref pin (wide-swing cascoded where there is room), PMOS mirror input (11 DAC units and their cascode), VBC and VBD diodes, the V_control pair and its replica on VCAL with the tails steered by hold, and the two followers that preset V_control to VCAL while hold is high (20 uA, and a 240 uA boost that runs only then) |
| dac | netlist/dac.sp | PMOS unit sources on VBP (a base of 36 units and groups of 1 to 32), a dump cascode per group into VSS, code buffers that turn either the group cascode (gate to VBC) or the dump (gate to VBD) on, the new one before the old one turns off, and a MIM network on the base group's source node that takes back a supply step's charge |
| core | netlist/core.sp, layout/core.tcl | group cascodes into VRING, 16 pF VRING decoupling, seven current-fed stages with 35 fF MIM loads, drawn from the kit's device generators |
| restorer | netlist/restorer.sp | level restorer from two adjacent ring phases to a full-swing clock, each edge started by an NMOS on one phase, with enables delayed from clk, and a holder that drives clk high or low between its edges |
| decap | netlist/decap.sp | MIM to VDD: 12.8 pF from VBP (beside about 14 pF of source gates), 12.8 pF from VBC and 4.8 pF from VBD |
| top | netlist/diocal.sp | the five blocks and the kit buffers at the logic boundary; the benches include it |
| logic | rtl/diocal_cal.sv, rtl/diocal_clock_gate.sv, rtl/diocal_toggle.sv | reset synchroniser, gate, counters (a gated two-stage ripple prescaler and synchronous upper bits), binary search, bracket decision, hold, reference watchdog, and the modes (power-down, calibration request, forced code, range flags) |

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
| clk | out | full swing on vdd | both edges are timed |
| clk_logic | out | logic levels on vdig | clk through a kit buffer, for the start-up logic |

The start-up logic (rtl/diocal_cal.sv) takes clk_logic, clk_ref (32 MHz) and rst_n (active low), and drives code0 to code5 and hold. Its done output rises 61.5 reference cycles after rst_n is released, together with the release of hold. Its ref_lost output rises when clk_ref has stopped for 64 ring periods. During a search it holds the search in reset (code 32, hold high) until clk_ref returns, and the search then restarts. After done it is a flag only (datasheet, Lost reference).

The logic also has the chip's modes (datasheet, Modes). pd keeps the code and done, raises hold, and lowers hold 64.5 to 65.5 reference cycles after pd falls, so that V_control is preset again after a sleep. A rising edge of cal_req starts a new search from code 32 without a reset. force_en applies force_code at once, with hold high and done low, and needs no clk_ref edge. range_low and range_high say that the kept code is 0 with a count above 128, or 63 with counts below 128, so that 512 MHz lies outside the DAC's reach. The forcing input is named force_en because force is a keyword of SystemVerilog. The analog blocks have no power-down yet: pd reaches the logic only, and the top level (netlist/diocal.sp) has no pd pin (signoff/pending).

## Results

Figures from the CI run of revision 3f42301 (`bash .ci/run` on a clean clone with an empty HOME, `signoff run` on both configurations). Later commits change only documents and signoff/pending. The core is simulated from its extracted layout (capacitance only, with each device's fingers merged), and every other block from its schematic with estimated wire loads. The calibrate bench runs the whole circuit with the logic in the loop from reset release. The coupling bench runs the whole circuit at code 45 with a kit buf_2 on vdig, driven by a 97.3 MHz square with 100 ps edges, coupled onto clk through 5 fF. The model bench fits the model from block runs with the same netlists and checks it against one run of the whole circuit. jitter and drift are stretch rows, which gate nothing, and the jitter figure is an estimate from .noise. Rows marked own are the project's, in signoff/diocal.toml, and are not locked.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cal_freq, cal_freq_typ (MHz), from the undriven loop filter | 496.64 to 527.36 | 509.96 | 511.99 | 510.37 | met |
| cal_cycles (reference cycles) | at most 64 | 61.63 | 61.63 | 61.63 | met |
| tune_up (%) | at least 5 | 7.24 | 7.55 | 7.02 | met |
| tune_down (%) | at least 5 | 7.04 | 6.71 | 7.01 | met |
| pushing (%/V) | -2 to 2 | 0.51 | 0.90 | 0.49 | met |
| supply_step (%), the worse edge | at most 1 | 0.46 | 0.80 | 0.72 | met |
| supply_step, rising and falling edge (%) | | 0.46, 0.46 | 0.80, 0.33 | 0.57, 0.72 | |
| idd (mA) | at most 1.2 | 1.153 | | | met |
| dac_step_min (nominal steps) | at least 0.5 | 0.85 | 0.84 | 0.83 | met |
| dac_step_max (nominal steps) | at most 1.5 | 1.20 | 1.21 | 1.21 | met |
| dac_step_min_mc, dac_step_max_mc, 8 samples at tt | 0.5 to 1.5 | 0.81 to 1.31 | | | met |
| dac_lsb (%) | 1 to 2 | 1.13 | | | met |
| startup (ns), supply final to the 8th clock edge at code 0, from a 1 us ramp of vdd, vdig and iref | at most 100 | 24.1 | 37.8 | 23.6 | met |
| dac_reach_top, own (MHz at code 63) | at least 563.2 | 668.3 | 599.3 | 743.0 | met |
| dac_reach_bottom, own (MHz at code 0) | at most 460.8 | 303.9 | 262.6 | 348.3 | met |
| dac_current_step_min, dac_current_step_max, own (nominal current steps, dc) | 0.5 to 1.5 | 1.00 to 1.00 | 1.00 to 1.01 | 0.99 to 1.00 | met |
| dac_current_step_min_mc, dac_current_step_max_mc, own, 8 samples at tt | 0.5 to 1.5 | 0.77 to 1.22 | | | met |
| fine_tune_up, own (%) | at least 5 | 7.30 | 7.53 | 6.95 | met |
| fine_tune_down, own (%) | at least 5 | 6.98 | 7.03 | 6.84 | met |
| fine_hold_step, own (%) | -0.3 to 0.3 | 0.002 | 0.002 | 0.002 | met |
| fine rows, own, 8 samples at tt (%) | as above | hold -0.109 to 0.003, up 7.12 to 7.38, down 6.68 to 7.14 | | | met |
| fine_leak, own (pA into vctrl, hold low) | at most 1000 | 2.6 | 3.5 | 25.1 | met |
| preset_overshoot, own (%, 10 mV step of vcal, nothing on the pin) | at most 10 | 5.2 | 3.5 | 6.2 | met |
| preset_offset, own (mV) | -5 to 5 | -1.89 | -1.11 | -2.11 | met |
| preset_settle_low, own (mV, largest allowed filter from 0 V) | -10 to 10 | -5.67 | -5.30 | -6.12 | met |
| preset_settle_high, own (mV, largest allowed filter from vdd) | -10 to 10 | 1.99 | 1.89 | 3.09 | met |
| preset_filter_overshoot, own (%, largest allowed filter) | at most 10 | 0.06 | 0.06 | 0.06 | met |
| coupling_dev_rise, own (%, worst single period) | at most 1.7 | 0.35 | 0.32 | 0.48 | met |
| coupling_dev_fall, own (%, worst single period) | at most 1.7 | 0.89 | 0.69 | 1.42 | met |
| coupling_moved_rise, own (% of periods moved by more than 0.1 %) | at most 18 | 7.0 | 9.9 | 7.3 | met |
| coupling_moved_fall, own (% of periods moved by more than 0.1 %) | at most 18 | 9.3 | 11.8 | 13.5 | met |
| clk_overshoot, own (mV beyond the rails, steady running) | at most 30 | 19.7 | 26.2 | 23.6 | met |
| clk_swing, own (% of vdd) | at least 95 | 101.9 | 102.4 | 102.3 | met |
| coupling_excursion, own (mV beyond the rails while the logic net switches) | at most 160 | 72.2 | 66.3 | 97.5 | met |
| model_agree (%) | at most 1 | 0.005 | 0.024 | 0.015 | met |
| jitter, stretch (ps rms, an estimate from .noise) | at most 3 | 1.92 | 1.80 | 2.05 | met |
| drift, stretch (%) | at most 5 | 2.97 | 2.40 | 2.85 | met |
| model_tune_up, own (%) | at least 5 | 7.28 | 7.41 | 7.07 | met |
| model_tune_down, own (%) | at least 5 | 6.96 | 6.91 | 6.94 | met |
| logic_bench (failures, 74 cases) | at most 0 | 0 | | | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | met |
| flow_violations (routed logic) | at most 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow (ns, ss_100C_1v60, 5 % derate) | at least 0 | 0.035, 0.563 | | | met |
| flow_setup_fast, flow_hold_fast (ns, ff_n40C_1v95 and ff_100C_1v95, 5 % derate) | at least 0 | 0.807, 0.183 | | | met |
| flow_setup_slow_cold, flow_hold_slow_cold, own (ns, ss_n40C_1v60, ring at 1.5 ns) | at least 0 | 0.243, 0.458 | | | met |

The coupling limits come from a static kit inverter (inv_4) driving the same load through the same coupling, which the design notes give together with the restorer that held clk only by keepers (The clock was held only by keepers between its edges). In the same bench that restorer moved 15.0 to 20.9 % of the periods on each edge by more than 0.1 %, against the limit of 18 %, and left clk 70 to 104 mV beyond the rails. The supply step is read on both edges of clk. Its thinnest margin is the rising edge at ss_cold, 0.804 % against 1 %, just above the 0.8 % that the design aims at. The bench's largest time step of 25 ps reads the rising edge 0.04 to 0.05 % high against 2 ps, and the ring phase and the falling edge within about 0.01 % (design notes, Supply-step shares, fixed-code runs before the x0 network); the CI figure was not rerun at 2 ps.

The calibration selects code 33 at tt, 45 at ss_cold and 23 at ff_hot. The loop filter on vctrl (60 kohm in series with 10 pF, 1 pF across) starts at 0.3 V, and nothing but the IP drives it until the calibrated read has closed. Over that read vctrl sits 3.9, 5.5 and 3.3 mV below vcal, and it steps by 9.0, 5.0 and 9.4 mV when hold falls (datasheet, V_control preset). The duty cycle of clk, read at the middle of its swing, is 51.8, 52.0 and 52.5 %, and it moves by 0.04, -0.16 and -0.13 points for 100 mV of vdd. The preset's hold follower keeps its 20 uA tail after release, so idd includes it, and its boost (240 uA) runs only while hold is high. `make calibrate-filter-large` runs the whole calibration with the largest allowed loop filter, discharged to 0 V; its figures are in the datasheet (Allowed loop filter). `make -j8 crossings` runs the startup, fine, preset, coupling, dac and calibrate benches at the eight crossings of the supply, temperature, process and passive ranges, and the design notes hold the table (Crossings). That table comes from revision 209aa03, whose circuits CI runs unchanged here. It predates the logic's modes, which tie four more logic inputs low in the calibrate deck and move its figures in the fourth to sixth digit at tt (`make calibrate`), and it was not rerun since. Every row holds at every crossing, the supply step on the worse edge reads at most 0.75 %, and the thinnest margin there is clk_overshoot at ss, -40 C, 1.62 V with low R and C (28.7 mV against 30 mV).

### Drawn core

The core (group cascodes, VRING MIM array, seven stages with their MIM loads) is drawn by layout/core.tcl from the kit's device generators and measures 158.8 by 84.8 um (doc/core_layout.png). In the same CI run its own configuration, signoff/diocal_core.toml, passes DRC, LVS and core_start (47.0, 76.0 and 25.2 ns at tt, ss_cold and ff_hot against 100 ns, extracted), and its planted fault (one stage MIM drawn 3.95 um square instead of 4.2 um) is caught by LVS.

Wiring per node, from `signoff extract signoff/diocal_core.toml core` (capacitance only) on the final drawing:

| Node | Extracted wiring (fF) | Schematic estimate (fF) |
|---|---|---|
| pha, phb | 20.9 | 10 |
| n3 | 21.9 | 10 |
| n4, n5, n6 | 21.6 | 10 |
| n7 | 21.1 | 10 |
| vring | 1020 | 30 |

With 45 fF stage MIMs, an intermediate revision ran 17 % slower from the extracted core than from the schematic (dac bench at tt: 281 to 619 MHz against 340 to 746 MHz), because the MIM is only about a third of a ring node. The stage MIM was therefore sized on the extracted core, at 35 fF. The extracted core runs about 18 % slower than the schematic at tt (dac bench: 303.9 to 668.3 MHz in the CI run, against 371.6 to 812.3 MHz with `--schematic` in a scratch run of an earlier revision, before the holders and the x0 network).

### Model

diocal/model.py gives the frequency as f = I / (7 C V_RING), with the ring current I from the DAC's group currents and the fine path's ratio, and V_RING and C as fitted functions of I. The model bench (diocal/model_bench.py) fits it at each corner from block runs with the same netlists, the drawn core included: DC runs of the bias and DAC into the core's group cascodes at ten codes, a V_control sweep and an ac run of the fine path, and a staircase of seven currents through the core with the restorer as its load. Each runs at the corner's supply over -40, 27 and 125 C and at the corner's temperature over 1.62, 1.8 and 1.98 V. The bench then picks the code with the logic's own search on the model's counts and runs the whole circuit at that code. Figures from the CI run of revision 3f42301 (model; the whole-circuit check with the extracted core):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model's code | 33 | 45 | 23 |
| model against transistors at that code (%) | 0.005 | 0.024 | 0.015 |
| Kvco at 0.9 V (MHz/V) | 77.4 | 81.2 | 74.7 |
| fine-path bandwidth, V_control through 10 kohm to ring current (MHz) | 5.95 | 6.12 | 5.68 |
| period jitter, an estimate: ring current, stages, total (ps rms) | 1.22, 1.48, 1.92 | 1.30, 1.25, 1.80 | 1.16, 1.70, 2.05 |
| drift over -40 to 125 C after a 27 C calibration (%) | 2.97 | 2.40 | 2.85 |

The jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The datasheet (Period jitter) gives the method, and the same noise run shows thermal noise from each of the three res_high_po resistors. `make -j3 records` writes the records too long for CI from the model at the three corners (records/, with their generator `python3 -m diocal.records`): frequency against every code with its steps and integral error, frequency and Kvco against V_control, and frequency against temperature. The planted fault tests/faults/fine_tail_width.patch draws the fine path's tail sinks at half their width, and the model's own tuning rows catch it (3.75 to 3.96 % up against at least 5 %, fault pass of the CI run).

### Start-up logic

The logic bench runs rtl/diocal_cal.sv in Icarus (bench/logic_tb.sv, driven by `python3 -m diocal.logic bench`) against a behavioural ring whose frequency at each code comes from a law table. The ring starts at a seeded random phase and a new code sets its period from the ring's next edge on. At every reference edge where the design reads a window, the testbench logs the code and the counts from the design's own counters. The bench then runs its own binary search, bracket and nearer-to-128 rule (the lower code on a tie) on those counts, and checks the design's windows and final code against it.

A case fails when done rises later than 64 reference cycles after the rising edge of rst_n, hold does not fall together with done, the code differs from the reference search, or the code moves between window reads or within 128 reference cycles after done. It also fails when a count is two counts or more away from the law, or, without a reference clock, when done rises or the code leaves 32. The testbench counts ring periods from the last change of clk_ref (or of the release), and ref_lost must rise 64 to 70 ring periods after it (76 after the release without a reference) whenever the reference is missing, and never while it runs. When the reference stops during a search, code 32, hold high and done low must hold from the rise of ref_lost for as long as the reference is missing. When it returns, ref_lost must fall within six ring periods of the first reference edge, and the search from there is checked as a fresh one. The mode cases drive pd, cal_req, force_en and force_code at set times, and the behavioural ring runs no edge while pd is high. The bench steps its own model of the modes through each case's input changes and checks every logged change of an output and a sample every quarter reference cycle, allowing the old or the new value for five reference cycles around a change that passes a synchroniser and none around force_en. Every search that reaches done is checked as above, with done at most 68 reference cycles after the pd, force_en or cal_req change that restarted it, and every case checks range_low and range_high after done. The case ends 128 reference cycles after done. A bench that cannot run (iverilog missing, a law file missing or garbled, a compile error, a simulation log without its end line) exits non-zero.

| Cases | Law | Expected code |
|---|---|---|
| tt, ss_cold, ff_hot, each at four ring and release phases | records/f_code.csv | the reference search |
| pair_N_tie, pair_N_lower, pair_N_upper, N = 0, 16, 17, 31, 62 | 500 MHz (125 counts) at N, and 524, 528 or 520 MHz (131, 132 or 130 counts) at N + 1, with 4 MHz steps elsewhere | N, N, N + 1 |
| exact_20, exact_32 | 512 MHz exactly at the code, 6 MHz steps | 20, 32 |
| fast, slow | 540 MHz at code 0, 470.5 MHz at code 63 | 0, 63 |
| no_reference_low, no_reference_high | tt, clk_ref held low or high | 32, done stays low, ref_lost rises |
| no_ring | clk_ring held low | 63, since every count is zero, and ref_lost stays low because the watchdog has no clock |
| reset_window_2, reset_last_window, reset_after_done | tt, rst_n low again for 3.2, 1.7 and 2.5 cycles from 25.3, 58.6 and 80.4 cycles | the second search, checked as a fresh one |
| random_1 to random_6 | monotonic, seeded, 1.8 to 2.6:1 over the codes | the reference search |
| lost_first, lost_middle, lost_last, each _low and _high | tt, clk_ref stopped low or high from the first edge after 5.3, 30.4 and 57.7 cycles | 32, hold high, done low, ref_lost high |
| lost_after_done_low, lost_after_done_high | tt, clk_ref stopped from 80.4 cycles | the reference search, held, and ref_lost high |
| return_middle_low, return_last_high | tt, clk_ref stopped from 30.4 and 58.6 cycles and back 12 and 20 cycles later | the second search, checked as a fresh one |
| range_low_fast, range_high_slow | fast, slow | 0 with range_low, 63 with range_high |
| range_exact_0, range_exact_63 | 512 MHz exactly at code 0 (4 MHz steps), or at code 63 | 0 or 63, and neither flag |
| request_search, request_after_done | tt, fast, cal_req high from 30.3 or 80.3 cycles for 4 cycles | a restarted search, or a second search after done |
| request_in_pd, request_in_force, request_in_pd_force | fast, fast, tt, cal_req while pd, force_en or both are high | the kept code under the mode, then a second search once both are low |
| force_search, force_after_done | tt, fast, force_en high from 25.4 or 80.4 cycles for 20 cycles | force_code at once, then a restarted search, or the kept code, done and range flags back |
| force_no_reference, force_lost_after_done | tt, no clk_ref at all, or clk_ref stopped after done | force_code and a change of it with no clk_ref edge, and the kept code back |
| pd_search, pd_after_done | tt, pd high from 30.4 or 80.4 cycles for 20 cycles | the ring stopped in pd, ref_lost unchanged, a restarted search, or the kept code and done with hold high until 64.5 to 65.5 cycles after pd falls |
| pd_force_search, pd_force_after_done | tt, slow, pd and force_en overlapping | as each mode alone |
| reset_in_pd, reset_in_force, reset_request_kept, reset_request_held | fast, fast, fast, tt, rst_n low for 3.2 cycles from 90.3 cycles in each mode | reset values (force_code under force_en), a kept request cleared, and a cal_req held through the release taken for no request |

The pair 16 and 17 has the lower code measured last, and the pair 17 and 18 has it measured first. The search error of a case is the chosen code's frequency error minus the best code's, in % of 512 MHz. One count is 0.78 % of 512 MHz. Each window's count can lie up to one count from the ring's own, so the bracket decision can fall on a code up to about two counts (1.6 % of 512 MHz) farther from 512 MHz than the best code. That is the method's quantisation, and it is reported as a distribution (logic_cases.csv in the run folder), not as a failure.

The reset test (bench/reset_tb.sv, `python3 -m diocal.logic reset`) holds rst_n low from time zero, with no edge, so every flop starts at X and the reset reaches them only through the running clk_ref. From the second clk_ref edge on, the eleven outputs (code[5:0], hold, done, ref_lost, range_low, range_high) are sampled at every clk_ref edge and at every output change, through eight cycles of reset, the release, the search and 96 cycles in all, with pd, cal_req and force_en low and force_code at 45. A second pass holds pd, cal_req and force_en high from time zero as well and lets them fall after the release. The unknown outputs of both passes are added up. A simulation that does not run fails the bench.

Figures from the CI run of revision 3f42301 (one run each, no corner applies), with records/f_code.csv from `make records` (model).

| Figure | Row | Limit | Value |
|---|---|---|---|
| failures | logic_bench | at most 0 | 0 |
| cases | | | 74 |
| done_cycles_max (reference cycles) | | | 62.49 |
| error_max_pct (%) | | | 0.279 |
| error_median_pct (%) | | | 0 |
| error_nonzero (cases) | | | 12 |
| unknown_outputs | logic_reset | at most 0 | 0 |
| samples, first pass | | | 215 |
| samples_modes, second pass | | | 216 |

The largest search error, 0.28 % of 512 MHz, is the tt law's code 33 kept where code 34 is nearer to 512 MHz. At some phases codes 33 and 34 read 127 and 129 counts, a tie that keeps the lower code, or code 33 reads 128. That is the one-count quantisation of the method. The planted fault tests/faults/cal_tie_upper.patch keeps the higher code on a tie. In the CI run's fault pass, on a copy of the project with the patch applied, the bench reports 21 failures of 74 cases: the five pair ties, and sixteen corner, reset, random, reference-return and mode cases whose counts tie at their phase.

### Logic flow

flow/run.sh takes the start-up logic (rtl/diocal_cal.sv, top diocal_cal) through the stock OpenROAD flow for sky130hd, from synthesis to routing, on two threads. Its work lies in $SIGNOFF_DIR when signoff runs it and in build/flow otherwise. Two cells of the counters run at the ring rate, and the flow builds them from kit cells: the clock gate from the integrated clock gating cell through the flow's stock OPENROAD_CLKGATE map (flow/clock_gate.v), and the first prescaler stage as one flop whose inverted output feeds its input (flow/toggle.v). The watchdog's half-rate clock comes from the same toggle flop. The simulations use rtl/diocal_clock_gate.sv and rtl/diocal_toggle.sv in their place. The flow repairs timing at the kit's slow and fast Liberty corners (ss_100C_1v60 and ff_n40C_1v95). The divided clocks of the prescalers and the watchdog are created only once the clock tree is built, and timing is repaired after the tree. OpenSTA then times the routed netlist one corner at a time, with the parasitics that OpenRCX extracted from the routing and a 5 % derate (early 0.95, late 1.05). The fast figures are the worse of ff_n40C_1v95 and ff_100C_1v95. ss_n40C_1v60 is timed as well, because the logic calibrates at -40 C and the slow cells are slower there at 1.6 V. The slowest ring tops out at 598.5 MHz (code 63 at ss_cold, dac bench), so at that corner the ring clock is timed at 1.5 ns (own rows flow_setup_slow_cold and flow_hold_slow_cold). flow/constraint.sdc times clk_ring at 1.2 ns and clk_ref at 31.25 ns and bounds the crossings as follows.

| Crossing | Bound | Hold or removal check |
|---|---|---|
| gate into the ring side, through a two-flop synchroniser | one ring period from the reference register's clock pin | none |
| clear into the counters, asynchronous | one ring period from the reference register's clock pin | none |
| count to the reference side, read half a reference period after its gate closes | 10 ns from the ring clock, prescaler included, which holds for a ring above 450 MHz (490 MHz in the -40 C timing) | none |
| rst_n into the reset synchroniser | 2 ns | none |
| clk_ref into the watchdog's synchroniser, sampled as data | 2 ns | none |
| ref_lost into the reference side's reset synchroniser, asynchronous | 2 ns from the watchdog's flop | none |
| ref_lost to its output | 5 ns from the watchdog's flop | none |
| pd, cal_req and force_en into their synchronisers on clk_ref | 2 ns | none |
| force_en and force_code to the outputs, without a clock | 5 ns in the block (15 ns with the outputs' 10 ns) | none |

The route violations add up the detailed router's violations after its last iteration, the antenna check and the kit's KLayout deck on the final GDS (run on one thread). No pulse-width check fails at any corner. The figures come from the routed layout in the CI run of this revision.

| Figure | Limit | Value | Status |
|---|---|---|---|
| route_violations | at most 0 | 0 | met |
| setup_slack_slow_ns (ss_100C_1v60) | at least 0 | 0.035 | met |
| hold_slack_slow_ns | at least 0 | 0.563 | met |
| setup_slack_fast_ns | at least 0 | 0.807 | met |
| hold_slack_fast_ns | at least 0 | 0.183 | met |
| setup_slack_slow_cold_ns, own (ss_n40C_1v60, ring at 1.5 ns) | at least 0 | 0.243 | met |
| hold_slack_slow_cold_ns, own | at least 0 | 0.458 | met |
| cells | | 596 | |
| area_um2 (standard cells) | | 6556.3 | |

The slow margins are thin. At ss_100C_1v60 the thinnest path is the clock gate's setup from the last synchroniser stage, because the clock tree reaches the gate about 0.27 ns before that flop. Before the modes were added, the thinnest path at ss_n40C_1v60 was a count's read into the bracket decision, and with them it is the clock gate's setup there too (flow runs of the logic with the modes, outside CI). The paths of force_en and force_code to the outputs have 2.65 ns of slack at ss_n40C_1v60 against their 15 ns bound. The first logic missed setup by 3.64 ns at ss_100C_1v60, and a review then found the read 0.63 ns short at ss_n40C_1v60. The design notes (The logic missed setup at the slow corner) give the causes and the changes to the counters and the decision.

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45, Verilator, Icarus Verilog, Magic with the sky130A PDK, OpenROAD-flow-scripts with its sky130hd platform, and Python 3 with numpy, scipy and pytest. The layout plot needs the klayout Python module, and the datasheet's other plots need matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

The whole circuit calibrating at typical, with its frequency printed after about 7 minutes (the calibrate deck run until the calibrated read closes, from targets/diocal_read.toml), and the whole calibrate bench with its tuning, supply-step and pushing windows (about 15 minutes):

    make calibrate
    make calibrate-full

The calibration with the largest loop filter that the datasheet allows, discharged to 0 V (about 7 minutes):

    make calibrate-filter-large

The drawn core (GDS and .mag under build/layout) and its plot (doc/core_layout.png):

    make layout
    make plot

The core's own sign-off (DRC, LVS, extraction and the core bench at three corners):

    signoff run signoff/diocal_core.toml

The margin over saturation of every stacked current device, at the three sign-off corners and the eight crossings (about 2 CPU minutes each), printed as a table. It runs the core's schematic, whose own search picks a lower code than the extracted core calibrates to, so the table in the design notes was taken at the extracted core's codes with the deck parameter code_fixed (design notes, Output stack headroom):

    make -j2 headroom

The model at one corner (about 2 CPU minutes), and the model's records at the three corners (records/, written by `python3 -m diocal.records`), then the datasheet's plots from those records and a calibration at ss_cold:

    signoff sim signoff/diocal.toml model --corner tt --samples 0
    make -j3 records
    make plots

The logic bench and the reset test (each run takes a few seconds and needs records/f_code.csv):

    signoff sim signoff/diocal.toml logic --samples 0
    signoff sim signoff/diocal.toml reset --samples 0

The logic through the stock OpenROAD flow, with its figures printed (about 3 minutes, work under build/flow):

    bash flow/run.sh

The tests:

    make test

`bash .ci/run` installs what it uses, builds the logic and the drawn core, runs the tests and then `signoff run` on each configuration in signoff/.

The whole of `bash .ci/run` on a clean clone of revision 3f42301 with an empty HOME (install, build, tests, and `signoff run` on both configurations) took 2081 s of wall time on 8 cores, against the 25 minutes that the project aims at and the specification's 30. It ended SIGNOFF PASS for signoff/diocal.toml and for signoff/diocal_core.toml, and printed the two open items of signoff/pending. Set-up, build and tests took 43 s, the rows of signoff/diocal.toml 1472 s, its five planted faults 540 s, and signoff/diocal_core.toml 28 s. The simulation time of each bench in that run, summed over its runs (one ngspice thread each; the flow on two threads), from the times of each run's command and log files:

| Bench | Runs | Minutes |
|---|---|---|
| calibrate | 3 corners | 54.0 (the longest run 20.8) |
| dac | 3 corners and 8 mismatch samples | 76.7 |
| fine | 3 corners and 8 mismatch samples | 30.6 |
| model | 3 corners | 10.9 |
| preset | 3 corners | 6.2 |
| startup | 3 corners | 5.6 |
| coupling | 3 corners | 3.1 |
| flow | 1 | 2.9 |
| dac_current | 3 corners and 8 mismatch samples | 2.5 |
| logic, reset | 1 each | 0.1 |
| planted faults: model, fine, coupling, dac_current, logic | 3, 3, 3, 3 and 1 | 14.9, 12.5, 4.8, 0.9 and 0.1 |
| total | | about 226 |

The rows keep eight runs busy for most of the 25 minutes of the row pass, so the time is set by the total and not by the longest run, and the fault pass then waits on the model bench's fault runs (6.0 minutes the longest). The speed of a run on this machine depends on what runs beside it and varies from day to day: the fine bench at tt took 180 s alone and 167 s on average in this run, and a startup run took 89 s alone and 272 to 314 s beside the CI run of revision 7942380 and two scratch runs. The CI runs of revisions 7942380 (with two scratch ngspice runs beside it for part of its time) and 7acc4f5 took 2991 s and 2248 s. The design notes (CI ran over its time aim) give what was tried to shorten it and why the calibrate bench was not split.

`make -j8 crossings` (48 runs of the calibrate, dac, startup, fine, preset and coupling benches, about 45 minutes on 8 cores) and `make -j2 headroom` are outside CI.

## Documents

doc/design_review.rst holds the findings of the plan's review and the test or run that covers each one. doc/design_notes.rst holds the design failures met while sizing, with their causes and fixes.
