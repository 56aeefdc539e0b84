Design review
=============

The plan was reviewed before any design work, by reading it against the specification with the kit's model files at hand. Each finding below names the case that fails, how severe it is, the fix that the design carries, and the bench or row that shows it. A second reading of the plan added cases 10 and 11. Cases 12 to 22 come from a review of the first complete circuit, which read its netlists, its pending list and its waveforms and ran each block's benches at the corners and the crossings. Cases 23 to 26 come from the review of the current-steering DAC. Cases 27 to 29 come from a review of the start-up logic's new counters and of the model, which worked their sequences and timing by hand and in scratch Icarus, OpenSTA and ngspice runs. Cases 30 to 32 come from a review of the signed-off design, which found three places where a bench did part of the IP's job. The V_control preset and the restorer that mend cases 30 and 31 change the architecture, so they were reviewed before they were built, by working the preset's headroom, offset, stability, charge injection and leakage, and both restorer edges under a step, at the worst corners in scratch ngspice runs. Cases 33 to 37 are its findings. That review found no fault in the preset's stability (62 to 86 degrees of phase margin from the bare pin to a full loop filter, at ss_cold and ff_hot), in its leakage or in its charge injection. Cases 38 to 42 come from a review of the landed preset, restorer and watchdog, checked in runs of the landed netlists with the extracted core. The holders on clk, the preset's boost and the capacitor network on x0 that mend them were read as proposals, and their first cuts run at the worst corners, by a reviewer who had no part in them, before they landed. Cases 43 to 49 are its findings. That review found no fault in the boost with the largest allowed filter from 0 V at ss_cold (5.3 mV below vcal after release), at the filter's bounds with only the IP's own 1 pF as C1 (5.5 mV), in the leakage into vctrl at ff_hot (25.1 pA), or in the supply step at the low-RC crossing (0.670 and 0.281 % on the first cut). Rows are the specification's unless they are marked as the project's own.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold (1.62 V, -40 C) VRING follows the PMOS threshold up to about 1.15 V, and the devices load each ring node by about 40 fF, so the first DAC could not reach 512 MHz.
     - high
     - The ring was run alone at a fixed current at tt, ss_cold and ff_hot before the DAC was sized (see the design notes). The DAC is 36 + code units, 2.75:1 in current, and each group cascode is also its switch.
     - The ring runs recorded in the design notes. Rows cal_freq and dac_step_min at ss_cold.
   * - 2
     - An uncascoded NMOS sink on VBP moves the mirror input by 2 to 5 % over 1.62 to 1.98 V, so pushing reaches 3.5 to 9 %/V.
     - high
     - Every sink in the bias is a wide-swing cascode whose cascode gates sit 0.24 V above the bottom gates, lifted by a res_high_po that carries the reference current. The mirror input sink moves by 0.25 %/V over 1.62 to 1.98 V (DC run, schematic).
     - Row pushing at every corner.
   * - 3
     - At ss_cold the fine pair's output drain sat on the mirror input near 0.28 V, so the V_control device left saturation near 1.0 V and tune_up reached about 2 %.
     - high
     - The chosen pair's output drain is on x_in, the source node of the input cascode, near VDD - 0.3 V. Each tail carries 10 % of the mirror input.
     - Rows tune_up at ss_cold and tune_down at every corner.
   * - 4
     - A transmission gate cannot pass 0.9 V at ss_cold with a 1.62 V gate drive, so the pair input would settle through leakage for microseconds.
     - high
     - A replica pair with both gates on VCAL takes the tails while hold is asserted. The steering switches sit at the tail nodes, about 0.2 V, where they get full gate drive.
     - The calibrate bench prints hold_step_pct, the frequency step at hold release with V_control at 0.9 V, and row cal_freq at ss_cold.
   * - 5
     - After a 100 mV VDD step the plan's own parts summed to 1.3 to 2.3 % of frequency.
     - high
     - The step is budgeted in shares of one period. VBP is held to VDD by MIM and the source gates, VRING has its own MIM to VSS (9.6 pF and 16 pF since case 13), the restorer times clk's falling edge from one NMOS (1.5 to 3.0 ps per 100 mV), and the sinks are cascoded.
     - Row supply_step at every corner, with steps in both directions at four phases (case 11).
   * - 6
     - With f proportional to I to the power 0.7 to 0.8, the first DAC's mean step was 0.90 to 1.06 % of 512 MHz against the 1 % floor.
     - medium
     - The rescaled DAC of finding 1 gives a mean step of 1.11 % at tt (dac bench, schematic).
     - Rows dac_lsb, dac_step_min, dac_step_max and the mismatch rows with 8 samples.
   * - 7
     - A code applied half a period into its window biased the count by one sixteenth of a window, so the search error reached 2.2 to 3.0 %.
     - medium
     - Each window starts when its code is applied, on alternating reference edges at an 8.5-cycle pitch, and done rises at 61.5 cycles.
     - Rows cal_freq and cal_cycles. The logic bench keeps cases whose 512 MHz falls between codes 16 and 17 (pair_16_tie, pair_16_lower and pair_16_upper), and row logic_bench.
   * - 8
     - The CPU budget counted only the calibrate and dac benches.
     - medium
     - The budget covers every bench, fault and check, and faults are aimed at short benches.
     - The README's table of CPU time per bench, from the CI run.
   * - 9
     - Ring PMOS in the output stage's well see about 0.18 V/V of body effect from VDD, and an uneven stage order leaves two nodes with less wire.
     - low
     - The ring PMOS sit in their own well on VRING. In the drawn core every stage connection is 11.4 um long, and the seven ring nodes carry 20.9 to 21.9 fF of extracted wiring.
     - Rows pushing and supply_step on the extracted core, and the wiring table in the design notes.
   * - 10
     - No bench moved V_control during calibration, so a broken hold (the V_control pair keeping the tails, or the replica's gate on VCTRL) passed every row, and a chip whose loop filter rests at 0.3 V at reset release would come up about 7 % high.
     - high
     - The calibrate bench holds V_control at 0.3 V from before reset release until done, and only then sets 0.9 V, so freq_mhz carries the error of any calibration that depends on the pin. It also prints hold_step_pct.
     - Rows cal_freq_typ and cal_freq, and hold_step_pct (-0.04 to -0.01 % at the three corners, schematic). `make calibrate-vctrl-high` repeats the calibration at tt with V_control at 1.5 V and selects the same code (35).
   * - 11
     - One 100 mV step each way lands at an arbitrary ring phase, and an edge in mid-ramp splits the restorer's delay change over two periods, so the row could pass a circuit whose true peak misses 1 %.
     - medium
     - The calibrate bench steps VDD away and back four times, at a pitch of 31.125 nominal periods, so the away edges fall a quarter period apart at the nominal frequency. The largest single-period deviation over all eight edges is the figure.
     - Row supply_step, and step_dev_away_pct and step_dev_back_pct.
   * - 12
     - Pushing was 2.48 %/V at ss_cold and 2.08 %/V at ff_hot, and 2.74 %/V at sf, -40 C, 1.98 V. The unit source and its cascode shared 0.29 V between 1.62 V and VRING, and switched-off cascodes, with their gates and sources at VDD, leaked into VRING at 125 C.
     - high
     - The DAC steers each group into VRING or into a dump cascode to VSS, on its own bias (cases 23 to 26), so an off cascode has its source below its gate and leaks less than 1 pA. The unit source is two 12/1.1 fingers and the cascode two 4/0.25 fingers, both toward weak inversion, VBC comes from a 50/1 diode, and the 35 fF stage MIM keeps VRING low. Every stacked current device keeps at least 50 mV over saturation at the three corners and the eight crossings. Pushing is 0.45, 0.82 and 0.40 %/V at tt, ss_cold and ff_hot (calibrate bench, extracted core) and at most 0.96 %/V at the crossings (``make crossings``, extracted core).
     - Row pushing at every corner, ``make headroom`` (table in the design notes) and ``make crossings``.
   * - 13
     - After a 100 mV VDD step at ss_cold the period stayed about 1 % short for the whole 60 ns until the step back, a slow bias error, and supply_step was 1.56 % there.
     - high
     - Scratch runs that removed one share at a time found VBP lagging the step by 0.6 mV and recovering in about 40 ns (1.1 % of ring current), a VRING kick through the cascodes' drain junctions (0.9 % for 5 ns), and source nodes that followed only 90 % of the step through the 0.15 um cascodes. The cascodes are 0.25 um long, VBP has 9.6 pF and VRING 16 pF of MIM. supply_step is 0.65, 0.91 and 0.62 % at tt, ss_cold and ff_hot (calibrate bench, extracted core). The fine path settles with a time constant of 27 ns at tt and 24 ns at ss_cold (design notes).
     - Row supply_step at every corner, with the steps spread over the ring phases (case 21).
   * - 14
     - At ss_cold the tail sinks' cascodes had 12 mV across them and the mirror input sink's 86 mV, and tune_up was 5.38 % at ss, 125 C, 1.62 V.
     - medium
     - The tails are single 4/1 devices (their node follows VCAL and V_control, not VDD), every mirrored sink's bottom device is 1 um long, the VBC sink is a single 40/2 device, and the mirror input runs on 80 uA. Every sink keeps at least 50 mV over saturation at every corner and crossing. tune_up and tune_down are at least 6.76 % at the three corners (calibrate bench, extracted core) and 6.26 % at the crossings (``make crossings``), and at least 6.68 % over eight fixed-seed samples of the fine bench at tt.
     - Rows tune_up and tune_down, the fine bench's rows, ``make headroom`` and ``make crossings``.
   * - 15
     - The V_control pair and its replica must match, or the release of hold steps the frequency and the tuning range shifts, and no bench looked at the fine path in mismatch.
     - medium
     - The fine bench runs the whole circuit at code 32 with hold asserted and V_control at 0.9 V, releases hold, and then sets V_control to 0.3 V and 1.5 V, each level read over its last 100 ns after 300 ns. The tuning range does not depend on the code, because the fine current moves VBP and so every DAC unit. The landed circuit gave a hold-release step of 0.004 % and tuning of 5.88 to 6.25 % at the three corners (fine bench, schematic). The circuit of this revision gives 0.002 % and 6.99 to 7.30 % at tt, and -0.109 to 0.003 % and 6.68 to 7.38 % over eight fixed-seed samples at tt (fine bench, extracted core).
     - The project's own rows fine_hold_step (-0.3 to 0.3 %), fine_tune_up and fine_tune_down (at least 5 %) at every corner, and the same three with 8 samples at tt.
   * - 16
     - At ss_cold the DAC reached only 570 MHz, 11 % above 512 MHz, and a drawn ring runs slower than its schematic. With 45 fF stage MIMs the extracted core ran 17 % slower than the schematic at tt (dac bench, one intermediate revision), so code 63 reached only 547 MHz at ss_cold.
     - medium
     - The stage MIM is 35 fF, sized on the extracted core. The DAC spans 262 to 598 MHz at ss_cold, 303 to 667 MHz at tt and 347 to 742 MHz at ff_hot (dac bench, extracted core), so a reference current 10 % off still calibrates.
     - The project's own rows dac_reach_top (f_max_mhz at least 563.2) and dac_reach_bottom (f_min_mhz at most 460.8) at every corner, and ``make crossings``.
   * - 17
     - The restorer was described as cross-coupled, but the netlist did not say which pair is, and its duty cycle (45 % at ss_cold, 54 % at ff_hot) was not reported.
     - medium
     - The pair is named in the netlist: xrelease (gate on clk, drain on pull_n) and xpull (gate on pull_n, drain onto clk through xcut) are the cross-coupled PMOS, with xarm on pha and xdown on phb as their input NMOS. xcut opens the pull-up side before the timed fall. The calibrate bench prints duty_pct (45.0 % at ss_cold, 51.0 % at tt, 53.6 % at ff_hot, extracted core), a figure without a row.
     - duty_pct of the calibrate bench at every corner and at the sf and fs crossings (`make crossings`).
   * - 18
     - The dac bench read each code over its first 20 ns, but after the 31 to 32 carry the frequency decays for about 50 ns, so the carry read 1.33 nominal steps against 0.97 settled. A DAC group short by half a unit could then pass dac_step_min, and a sound DAC could fail dac_step_max.
     - high
     - Each code now lasts 40 ns and each code that switches the 8-unit group or a larger one lasts 80 ns, and the frequency is read from every period of the last 20 ns. The bench prints settle_steps, the largest difference between the two halves of a read window in nominal steps (0.06 at tt, extracted core). The code sources are typed out by a generator beside the bench.
     - Rows dac_step_min, dac_step_max and their mismatch rows, with settle_steps printed.
   * - 19
     - done rises at 61.6 reference cycles while V_control still sits at 0.3 V, and the calibrated frequency was read at 70 to 72 cycles, not within 64, so the row reported 510 MHz while the ring ran at 486 to 488 MHz at 64 cycles.
     - high
     - V_control stays at 0.3 V through the search and moves to 0.9 V in the last window while hold still gives the tails to the replica. freq_mhz comes from every period between done and reset release plus 64 reference cycles, and the measurement fails if that window has not closed before the tuning steps.
     - Rows cal_freq_typ and cal_freq (509.04 MHz at tt, 511.42 MHz at ss_cold, 509.26 MHz at ff_hot, calibrate bench, extracted core).
   * - 20
     - V_control and VDD stepped together, and each supply level was read while the frequency was still settling, so pushing read high (1.41 %/V at tt where 0.96 %/V is settled).
     - medium
     - V_control returns to 0.9 V 400 ns before the supply moves. Pushing is the slope of a straight-line fit of frequency over three supply levels (the corner supply, then two more from 1.62, 1.8 and 1.98 V), each read over the last 100 ns of a 400 ns level. The mended bench gives 0.88 %/V at tt, 2.17 %/V at ss_cold and 1.38 %/V at ff_hot on the landed netlists (schematic), so the miss at ff_hot was a reading error and the miss at ss_cold is real.
     - Row pushing at every corner.
   * - 21
     - The supply steps came at a pitch of exactly 31.125 periods of 512 MHz, so at the calibrated frequency the eight edges fell within 0.04 of a period of one ring phase (0.378 at ff_hot), and case 11 was not covered.
     - medium
     - The pitch grows by 0.39 ns from one step to the next, which spreads the eight edges over the ring period for any frequency within 4 % of 512 MHz (the largest gap between phases is then at most 0.41 of a period). The measurement prints step_phase_gap and fails when the measured phases leave a gap wider than half a period (0.41 at tt, 0.30 at ss_cold, 0.30 at ff_hot, calibrate bench, extracted core).
     - Row supply_step, and a test on a synthetic waveform whose steps all land at one phase.
   * - 22
     - A segment's last edges were taken without checking that they reach its end, so a clock that died 60 ns before the end of the calibration window still gave 510 MHz, and one that died after the last supply step gave 0.000 %.
     - medium
     - Every read window must hold edges up to its end, within 1.5 of its median period, and no period longer than 1.5 times the median (for a step window, 1.5 times the period before the step).
     - Tests on synthetic waveforms: a clock that dies before the end of the calibrated window, one that dies after the last supply step, and one long period in the calibrated window, each of which must fail.

Current-steering DAC
--------------------

The change to a current-steering DAC (a dump cascode per group, so that every unit conducts at every code) was reviewed in the same way before it was built. Its findings and what the design carries for each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With the landed sizes the output stack needs 0.35 V at ss_cold (1.62 V, -40 C) and gets 0.25 V at code 50, so both devices sit in triode, and steering changes nothing in the on path.
     - high
     - The stack was re-sized against the measured room. The unit source became two 12/1.1 fingers and the cascode two 4/0.25 fingers, and a 45 fF stage MIM lowers VRING at 512 MHz. Each device keeps at least 50 mV over saturation at ss_cold (see the design notes).
     - `make headroom`, and rows pushing and supply_step at ss_cold.
   * - 24
     - Lowering VRING with a wider ring and more current breaks the supply current, since every unit now conducts at every code.
     - high
     - VRING was lowered at fixed ring devices by a smaller MIM load, and the unit current was cut to 8 uA. Supply current at tt is 1.03 mA (calibrate bench, schematic).
     - Row idd at tt.
   * - 25
     - The tail sinks cannot keep a cascode at ss_cold, where the tail node sits at 0.2 V.
     - medium
     - The tail cascodes were removed. The tails follow VCAL and V_control, not VDD, so only the fine-path gain sees their output resistance.
     - Rows tune_up and tune_down at ss_cold, and the tail sinks in `make headroom`.
   * - 26
     - Dump gates that fall to VBC double the charge that VBC takes at the 31 to 32 carry, and a dump with 1.4 V across it holds its group source about 0.1 V lower than the group cascode does.
     - low
     - The dump gates have their own diode-set bias (VBD, 20 uA) with 4.8 pF to VDD, set so that a dump holds its group source within 15 mV of the on value.
     - Rows dac_step_min and dac_step_max at every corner.
   * - 27
     - The logic calibrates at -40 C too, where the kit's slow cells are slower at 1.6 V than at 100 C. Timed with ss_n40C_1v60, the read of a count into the bracket decision missed its 10 ns bound by 0.63 ns, and the clock gate's setup and the first prescaler stage missed by up to 0.05 ns at 1.2 ns.
     - medium
     - The bracket decision compares the last count with two bounds held from the odd window's read. The first prescaler stage is one flop whose inverted output feeds its input. The flow times ss_n40C_1v60 with the ring clock at 1.5 ns, 11 % above the slowest ring's top frequency.
     - Own rows flow_setup_slow_cold and flow_hold_slow_cold, rows flow_setup_slow and flow_hold_slow, and row logic_bench.
   * - 28
     - The model counted the whole periods that fit in a window, half a count below what a window at a random phase counts on average, so its search leaned to the upper code of a bracket. At ff_hot it kept code 24, where the logic keeps code 23 at 85 % of random phases.
     - low
     - The model takes the nearest whole count. Its codes are now those of the calibrate bench at all three corners.
     - Row model_agree at the model's code, and the model's tests (test_count_is_the_nearest_whole_count_of_eight_reference_cycles).
   * - 29
     - The stage part of the jitter estimate charged each node with twice the ring current over one stage delay, which gives half the figure of the mean current over two delays, so the estimate was not the upper one that the notes claimed.
     - low
     - The stage part uses the mean ring current over two stage delays, the larger of the two, and the notes call it an estimate.
     - Stretch row jitter, and the model's tests (test_stage_jitter_of_a_known_density).
   * - 30
     - The specification has the start-up logic hold V_control at 0.9 V, but nothing in the IP set the pin, and the calibrate bench moved its own vctrl source to 0.9 V in the last window. A loop filter left at 0.3 V when done rises (60 kohm with 10 pF, 1 pF across) leaves the ring at 477.7 MHz at tt at 64 reference cycles, outside +-3 %.
     - high
     - While hold is high a symmetric follower in the bias drives vctrl to vcal, and it lets go when hold falls. A 1 pF MIM on vctrl keeps it stable with nothing else on the pin. In the calibrate bench vctrl is a loop filter charged to 0.3 V (1.5 V in ``make calibrate-vctrl-high``) that nothing but the IP drives until the calibrated read has closed.
     - Rows cal_freq and cal_freq_typ, read from the undriven filter. The project's own rows preset_overshoot, preset_offset (preset bench) and fine_leak (fine bench). The calibrate bench prints vctrl_step_mv and vctrl_read_mv. The planted fault preset_enable_phase.patch (the preset's off switches on the other phase of hold) is caught by fine_leak.
   * - 31
     - The supply-step figure timed only the falling edge of clk. On the ss_cold waveform the rising edge deviated by 1.9 % and more after the 100 mV steps, while the falling edge held 0.91 %, and a chip's positive-edge flops take the rising edge.
     - high
     - step_dev_pct is the worse of the two edges, with step_dev_rise_pct and step_dev_fall_pct beside it. The restorer starts both edges from an NMOS on a ring phase (pha through pull_n for the rise, phb for the fall), with delayed enables in place of the contended pull-up.
     - Row supply_step on both edges at every corner, and ``make crossings``. The measurement's tests with a deviation on the rising edges alone and on the falling edges alone, in both orders (test_step_deviation_either_edge, test_step_deviation_order).
   * - 32
     - Once the reset synchroniser had released, a clk_ref that stopped left an intermediate code for good (code 8 with hold high and done low after a stop 20 cycles from release, about 350 MHz at tt).
     - medium
     - A watchdog on the ring clock raises ref_lost when clk_ref has not changed for 64 ring periods. During a search it resets the reference side, so the code returns to 32 with hold high and done low, and the search restarts when clk_ref returns. After done it is a flag only.
     - The logic bench's cases lost_first, lost_middle, lost_last and lost_after_done, each stuck low and high, and return_middle_low and return_last_high, in row logic_bench. Row logic_reset with ref_lost sampled. The flow rows with the watchdog.
   * - 33
     - The five-transistor follower first proposed for the preset sat 10.7 mV below vcal at ss_cold, and with the loop filter from 0.3 V the pin settled 36 mV below vcal after release (-0.60 % of frequency), twice the plan's figure.
     - medium
     - The follower is symmetric, with PMOS diodes on both sides, so both input devices see the same drain voltage. It sits 0.45 to 1.1 mV below vcal with nothing on the pin (preset bench). The filter's series branch charges with its own time constant, which the IP cannot shorten, so the datasheet gives the largest R2 C2 that settles within 10 mV during the search (0.48 us).
     - The project's own row preset_offset at every corner, vctrl_read_mv in the calibrate bench, and row cal_freq at ss_cold.
   * - 34
     - At ss_cold the proposed 4/1 mirror diode left the follower's input device 34 mV over saturation, and its tail sink had 7 to 50 mV of margin behind a series enable switch.
     - medium
     - The diodes are 8/1, which holds their nodes at 0.33 V at ss_cold, and the tail has no series switch, because it keeps running after release (case 37). The tail sink keeps 56 mV over saturation at ss_cold (operating point with hold high, schematic).
     - Row preset_offset at ss_cold, and row cal_freq at ss_cold.
   * - 35
     - Taking the contention off pull_n halved the rising edge's shift under a step at most, because the pull-up's 260 ps of charge time follows VDD, and a wider pull-up left pull_n unable to reset and broke the clock at ff_hot.
     - high
     - pull_n is cut from xarm by an enable three inverter delays after each clk edge and lifted by xreset in that time, so the 18 um pull-up needs no contention to turn off. The rise now crosses mid-swing while pull_n is still falling, and a 20 fF MIM from pull_n to VSS lets pull_n lag a VDD step, which offsets part of the pull-up's gain in drive (design notes, The rising edge missed the supply step at ss, -40 C with low R and C).
     - Row supply_step (rising edge) at every corner and ``make crossings``.
   * - 36
     - The falling edge already moved 5.5 ps per 100 mV at ss_cold, above the restorer's share of the supply-step budget, because clk must fall 100 mV further to a fixed threshold.
     - medium
     - No change to xdown, whose load on phb the core's dummies match. The ring itself deviates about 0.96 % at ss_cold (fixed-code scratch run), so the restorer is no longer the main share, and VBP's MIM went from 9.6 to 12.8 pF, which takes about 0.04 % off both edges at ss_cold.
     - Row supply_step (falling edge) at every corner and ``make crossings``.
   * - 37
     - At release the follower's diode nodes swing to VDD and kick vcal by 36 to 68 mV for a few nanoseconds through the input device.
     - low
     - Accepted. A tail pulled to VDD at release kicked vcal by 87 mV and vctrl by 5.9 mV in the built circuit, so the tail keeps its current, and the kick is 34 to 55 mV (calibrate bench, CI run). With a 100 kohm vcal source at tt, vctrl reads 16 mV below vcal over the calibrated read, against 8.7 mV with 10 kohm.
     - Row cal_freq, and a calibration at tt with ``--at vcal_r=100k`` (513.34 MHz, scratch run).
   * - 38
     - clk was held only by 0.42/1 keepers for most of each half period, about 50 kohm at ss_cold against some 50 fF, so charge coupled from neighbouring logic stayed on clk until the next edge. At ss_cold, code 45, a 97 MHz logic square with 100 ps edges coupled through 5 fF moved single periods of the falling edge by up to 0.74 % and 14 % of all periods by more than 0.1 %, and through 20 fF by 3.1 %.
     - high
     - Two holders replace the keepers. A 4/0.15 PMOS holds clk high from two inverter delays after the rise until pha falls, one ring stage before phb starts the fall, and an NMOS stack gated by pull_n and clk_n holds it low from the fall until pha pulls pull_n down. Both edges are still started by one NMOS on a ring phase, with no stage on VDD added to either timed path. The rows' limits come from a static kit inverter driving the same load from ring-like ramps, which is moved as well when an aggressor edge lands on its own edge (design notes, The clock was held only by keepers between its edges).
     - The project's own rows coupling_dev_rise, coupling_dev_fall, coupling_moved_rise and coupling_moved_fall (coupling bench) at every corner, and ``make crossings``. The planted fault holder_through_fall.patch (the high holder left on through the fall) is caught by coupling_dev_fall. The landed restorer fails the share rows and the overshoot row in the same bench (design notes).
   * - 39
     - clk left the rails on every edge, 85, 54 and 74 mV above VDD and 100, 115 and 52 mV below VSS at tt, ss_cold and ff_hot in the CI waveforms, because the drivers' channel charge landed on an undriven node. At ff_hot the chip's clock buffer saw 2.05 V on its gate.
     - medium
     - The holders of case 38 take that charge, so clk is driven when the drivers turn off.
     - The project's own row clk_overshoot (coupling bench, quiet window), at most 30 mV at every corner.
   * - 40
     - The preset sourced and sank at most 20 uA. With a loop filter inside the datasheet's old rule (5 kohm in series with 90 pF, 5 pF across) at tt, vctrl reached only 0.754 V from 0.3 V before release, and the frequency fell 4.1 % after it. From 0 V it fell 6.8 %, and at ss_cold from 1.8 V it rose 6.8 %.
     - high
     - A boost follower with a 240 uA tail runs beside the preset's follower while hold is high, and after release its tail gate is at VSS and its two output switches are held off with a reverse gate drive. The datasheet bounds the loop filter by R2 C2 at most 0.3 us and C1 + C2 at most 110 pF, because even a perfect drive leaves 12.6 mV of the series branch from 0 V at 0.45 us.
     - The project's own rows preset_settle_low and preset_settle_high (the largest allowed filter from 0 V and from VDD, within 10 mV after release) and preset_filter_overshoot (preset bench), preset_overshoot with the bare pin, fine_leak (fine bench), and ``make calibrate-filter-large``.
   * - 41
     - The supply-step margin at ss_cold (0.91 % against 1 %) lay inside the bench's resolution, and the rising edge missed at the crossing of ss, -40 C and 1.62 V with low R and C (1.045 %). Most of the deviation was a plateau of the ring itself whose source had not been separated.
     - medium
     - The step windows were rerun with a largest time step of 25, 10 and 2 ps at ss_cold and at the crossing. The ring phase and the falling edge have converged at 25 ps, the rising edge reads up to 0.05 % high, and the miss at the crossing converges to 0.97 %. Diagnostic runs split the step into charge coupled into VRING within the edge and the lag of VBP behind VDD. A 0.46 pF MIM on x0, and 1.5 pF behind 20 kohm, take both back out of the base group's current (design notes, Supply-step shares).
     - Row supply_step on both edges at every corner, and ``make crossings``.
   * - 42
     - A comment in the start-up logic claimed that the watchdog samples clk_ref at least four times per half period. At the slowest ring (131 MHz half rate) it is about twice, which the edge detector still catches.
     - low
     - The comment was corrected.
     - The logic bench's lost-reference cases in row logic_bench.
   * - 43
     - The high holder was still fully on while clk fell at ss_cold (its gate at 0.56 to 0.60 V as the fall crossed mid-swing, code 45), so the fall took 158 ps from phb against 143 ps and moved by -5.6 ps for a static 100 mV more on VDD, against +2.7 ps before the holders.
     - high
     - A shorter pha input of the holder's gate (0.42/0.2) released the holder in time (144 ps, +0.6 ps), but phb's rise then lifted clk 31 mV above VDD at ff_hot, and it was not kept. The holder still overlaps the start of the fall at ss_cold. The falling edge deviates by 0.31 % after a 100 mV step at ss_cold (fixed-code scratch run), so the overlap costs no row.
     - Row supply_step (falling edge) at every corner and ``make crossings``, and the project's own row coupling_dev_fall.
   * - 44
     - The rising edge was slower and about ten times more supply dependent than before the holders (pha to clk 268 ps against 208 ps at ss_cold, +5.3 ps against +0.5 ps for 100 mV), because the low holder is fully on as pha rises and fights the pull-up.
     - medium
     - The low holder went from 5/0.15 to 3/0.15 (with a 6/0.15 enable), which holds the rising edge's deviation after a 100 mV step at ss_cold to 0.78 % in a fixed-code scratch run, against 0.92 to 1.01 % at 5 um. At 2/0.15 it gave 0.72 %, but clk then dipped 29.8 mV below VSS at ff_hot, at the overshoot row's limit.
     - Row supply_step (rising edge) at every corner and ``make crossings``.
   * - 45
     - The rise was armed only 31 ps before pha at code 63 at ss_cold, because the delay chain's first inverter also drove the low holder's 10 um enable. At ss, 125 C and 1.62 V the top codes then ran alternating periods (1530 and 1590 ps at code 62), and the dac bench's smallest step fell to 0.54 nominal steps there.
     - high
     - The low holder's enable has its own minimum inverter from clk, so the chain carries only its own stages. At that crossing the smallest step is then 0.81 nominal steps, and the two halves of every read window agree within 0.10 nominal steps (dac bench, ``make crossings``). At code 63 at ff_hot successive periods differ by 0.3 ps on average (fixed-code scratch run).
     - Rows dac_step_min and dac_step_max at every corner, and the dac bench in ``make crossings``.
   * - 46
     - Most of the coupling deviation that remains comes from aggressor edges that land during clk's own edges, whose fall takes up to 280 ps at ss_cold (90 to 10 %) and which no holder can shorten: through 10 fF at ss_cold the falling edge moves by 1.27 % and 40 % of periods move by more than 0.1 %.
     - medium
     - Accepted. Both edges are started by one NMOS on a ring phase so that they follow the ring and not VDD, and a faster edge needs a stage on VDD in the timed path. A static kit inverter that drives the same load with edges of the same rate is moved as much (design notes, The clock was held only by keepers between its edges), and the datasheet gives the coupling figures.
     - The project's own rows coupling_dev_rise, coupling_dev_fall, coupling_moved_rise and coupling_moved_fall.
   * - 47
     - The coupling rows did not tell the restorer with keepers from the one with holders: the former passed both worst-period rows and, at ss_cold, both moved-share rows.
     - medium
     - The coupling bench also prints clk's largest excursion beyond the rails while the aggressor runs. A static kit inverter on the same load gives at most 160 mV, the restorer with keepers 217 to 235 mV, and the holders about 100 mV.
     - The project's own row coupling_excursion, at most 160 mV at every corner.
   * - 48
     - With the first holders clk still dipped 47.5 mV below VSS at ss_cold as each rise started (65 mV at code 63), through the pull-up's gate-drain capacitance, the low holder's channel charge, and xdown's charge while its drain sat on clk.
     - medium
     - xdown sits below its enable, so phb's fall as the rise starts reaches the node between them and not clk, and a 5.25/0.15 NMOS on delay3 with source and drain on clk takes back the enable's channel charge as clk_late falls.
     - The project's own row clk_overshoot, at most 30 mV at every corner.
   * - 49
     - When hold rises, the boost's discharged tail gate (120/1) is connected to the reference's gate node, which falls from 0.749 to 0.605 V at ss_cold, lifts VBP by 32 mV and takes about 90 ns to recover. A reset shorter than about 35 ns would open the first window of the search on that disturbance.
     - medium
     - The datasheet requires rst_n low for at least 100 ns, the time that every bench gives it.
     - Rows cal_freq and cal_cycles, with the calibrate bench's 100 ns reset.
   * - 50
     - A 10 ns supply rise calibrates ff_hot outside +-3 % (scratch run, extracted core), because VBP follows vdd and the ring starts late.
     - high
     - The datasheet requires a rise of 1 us or more.
     - Row startup (1 us ramp).
