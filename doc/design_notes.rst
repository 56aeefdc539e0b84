Design notes
============

These notes keep each design failure met while the blocks were sized, with its cause and its fix. Figures are from schematic runs of ngspice 45 on the kit's combined models. Where a note names the calibrate, dac or startup bench, the figure comes from that bench of the project. The ring-alone runs, the DC sweeps and the DC mismatch runs were scratch decks built around the project's netlists at the time, and they are not kept in the project.

Ring alone at a fixed current
-----------------------------

Before the DAC was sized, a seven-stage ring was fed from a bench current source into an 8 pF VRING node, at tt, ss_cold and ff_hot, to learn how far the corners spread (design review finding 1). Each stage had a 30/0.15 PMOS in its own well on VRING, an 8/0.15 NMOS, a 60 fF MIM and 10 fF of wire estimate.

.. list-table:: Ring alone, schematic
   :header-rows: 1

   * - Corner
     - f at 350 uA (MHz)
     - f at 550 uA (MHz)
     - f at 750 uA (MHz)
     - VRING at 550 uA (V)
     - Current for 512 MHz (uA)
   * - tt
     - 341
     - 486
     - 615
     - 1.15
     - about 590
   * - ss_cold
     - 290
     - 421
     - 538
     - 1.27
     - about 705
   * - ff_hot
     - 400
     - 563
     - 705
     - 1.02
     - about 490

Frequency goes as the current to the power 0.78 at every corner. The charge per period gives an effective node capacitance of 140 to 150 fF, against 130 fF in the plan, because the devices load each node by about 75 fF with their Miller charge. Narrower devices lower the load but raise VRING, and a smaller MIM (40 fF) lowered VRING at ss_cold only from 1.33 V to 1.28 V at 512 MHz. The 60 fF MIM was kept, so the MIM is still the largest single part of each node's load.

The DAC was sized from these runs. The unit is nominally 8.8 uA (44 uA of mirror input over five units), so code 0 is 317 uA and code 63 is 871 uA. In the finished circuit the calibration selects code 35 at tt, 50 at ss_cold and 22 at ff_hot (calibrate bench, schematic).

Failures and fixes
------------------

VBC bias starved the cascodes
   The first VBC diode (1/4 um) gave VBC of 0.1 V at tt, so every cascode source sat near 1.0 V and the unit sources' cascodes were in triode with VRING at 1.2 V. The diode was widened to 20/1 um at 20 uA, and later to 40/1 um at 40 uA (the next note). At the same current density it puts the unit sources' drains 0.29 V below VDD at tt, 0.19 V at ss_cold and 0.43 V at ff_hot (DC operating point, schematic).

Major-carry steps read low after a code change
   In the first mismatch run the step at code 31 to 32 was 0.14 nominal steps in one sample, and the next step was 1.68, at codes where the nominal run was smooth. Switching a 32-unit group on pulls its cascode gates from VDD down to VBC, and that charge (about 0.5 pC) landed on a 3.2 pF VBC node fed by a 10 uA diode. VBC rose by about 150 mV and took tens of nanoseconds to recover, so the sources lost their margin for most of the 20 ns that a code lasts. The unit cascode was halved to one 4/0.15 finger, VBC got 8 pF to VDD, and the VBC branch was doubled to 20 uA. With that, the eight mismatch samples of that revision at tt gave steps from 0.59 to 1.36 nominal steps (dac bench, schematic). When the longer cascodes of the next note were tried, the carry fell low again, and the VBC branch was doubled once more, to 40 uA with a 40/1 diode. That branch was kept.

Self-cascoded sinks pushed the mirror input
   The first sinks were self-cascoded composites (a long bottom device under a wide top device, both gates on the iref node). Their bottom devices ran in triode, so the composite gained little output resistance. In a DC sweep of VDD from 1.62 to 1.98 V with VRING held, the mirror input sink alone moved by 2.1 %/V and the ring current by 3.6 %/V at tt, and the calibrate bench gave 2.6 %/V of pushing. The sinks became wide-swing cascodes whose cascode gates sit on the iref pin, lifted 0.24 V above the bottom gates by an 11 um res_high_po that carries the reference current. The sink then moves by 0.25 %/V, and the calibrate bench gave 1.35 %/V at tt.

A longer group cascode cost the sources their margin
   Group cascodes of 4/0.25 or 4/0.3 raised the output resistance of the DAC (ring current pushing fell from 1.9 to 0.9 %/V at tt in the DC sweep), but their higher gate-source voltage needed a lower VBC. That left the unit sources 0.22 V of drop at tt, and their current then followed the cascodes' own mismatch, so the 31 to 32 carry fell to 0.27 nominal steps in one mismatch sample. The cascodes went back to 4/0.15.

The carry step was too wide in mismatch
   A DC run of the group currents over 30 mismatch samples gave the 31 to 32 carry a spread of 0.24 units (sigma) with 6.7 um2 unit sources, so one of eight samples could fall below 0.5 nominal steps (one did, at 0.43). Note that ngspice draws mismatch in netlist order, so adding a device to the bias changes which values each DAC group draws, and an earlier pass with the small unit had been a matter of the draw. The unit became two 8.4/1.6 fingers (27 um2) at the same W/L, which brought the spread to 0.12 units and doubled the sources' output resistance. The sources' gates then put about 20 pF between VBP and VDD, so the VBP MIM was cut from 8 pF to 3.2 pF to keep the fine path's settling in hand.

The clock's rising edge followed the supply
   Every separate stage on VDD in the restorer's timed path moved its delay by 5 to 25 ps for a 100 mV step at ss_cold, where the PMOS has only 0.5 to 0.6 V of overdrive at 1.62 V and -40 C. The restorer therefore takes the falling edge of clk from one NMOS (3.5/0.15) gated by a ring phase, so the edge's timing is set by the ring swing and not by VDD. A pull-up armed by the other phase lifts clk and is cut off before the next fall. The falling edge moves by 1.5 to 3.0 ps per 100 mV at every corner from 290 MHz to 1 GHz, and the rising edge by up to 26 ps at ss_cold (restorer with a ring fixture fed by a bench current, schematic). The falling edge of clk is the timed edge, and every clock figure is measured on it.

Restorer load on two ring nodes
   The restorer's inputs load pha and phb by about 5.4 fF each at tt, 1.3 to 1.6 fF of it Miller charge from the swinging drain. The core puts a 4.6/0.15 NMOS with its drain on VSS on each of the other five nodes, which takes the same charge, so that the seven stages stay equal.

Pushing at the corners (open)
   With the sinks cascoded, DC sweeps of VDD from 1.62 to 1.98 V with VRING held put the ring current's pushing at 1.4 %/V at tt (code 35), 2.8 %/V at ss_cold (code 50) and 2.0 %/V at ff_hot (code 22). At ss_cold the unit source and its cascode share about 0.29 V between 1.62 V and VRING (1.33 V), so both sit at the edge of saturation. At ff_hot the same sweep with every group on gives 1.2 %/V, so the rest comes from the switched-off groups, whose 0.15 um cascodes leak at 125 C with a drain-induced barrier lowering that follows VDD. Longer switched cascodes (0.25 and 0.35 um) cut that leakage but raise the on-groups' gate-source voltage, which pushed their sources toward triode and made tt and ss_cold worse (2.6 and 5.1 %/V at 0.25 um). At ss_cold the mirror input sink is also short of drop: VBP sits at 0.35 V and the sink's cascode has 86 mV across it (DC operating point, schematic), so its output resistance is lower there than at tt. Both corners are left open in signoff/pending until the output stack and the sinks are reworked.

Search error from whole-edge counts
   Each window counts whole ring edges, so each of the two bracketing counts can be one count off. The logic then keeps the farther code when the two counts lie within about one count of 128, for example 127 and 129 with 512 MHz between codes 16 and 17, where the lower code wins the tie. A self-checking Icarus run of the logic against an event model (2,000 random ring laws, outside the project, since the logic bench is not built yet) found the farther code kept in 18 % of cases and a worst error of 1.52 % of 512 MHz. An ideal search with the same one-count resolution gives 18.9 % and 1.55 %, so the error belongs to the counting and not to the logic. The plan's estimate of half a step and one count (about 1.5 %) holds within that. A count is read half a reference period after its window closes, which leaves room for two ring periods and the ripple only above about 160 MHz. The DAC's lowest frequency is 251 MHz at ss_cold.

Supply-step tail (open)
   On the falling edge the supply step is 0.59 % at tt and 0.58 % at ff_hot, but 1.56 % at ss_cold (calibrate bench, schematic). A scratch step run at tt with a fixed code showed VBP and VBC lagging a 100 mV VDD step by 0.45 mV and 0.66 mV, and VRING rising by 1.6 mV, with a recovery of about 100 ns. After a step the period therefore stays about 0.5 % off for tens of nanoseconds, which is most of the figure at tt. The cause at ss_cold has not been isolated. More MIM from VBP and VBC to VDD would shrink the lag but slow the fine path, and was not tried.

Tail cascodes at ss_cold (open)
   At ss_cold the fine-path pair's sources sit at 0.20 V, and the tail sinks' cascodes have only 12 mV across them (DC operating point, schematic). The tails then lose part of their output resistance. tune_up and tune_down are still 5.6 % there (calibrate bench, schematic), against 6.1 to 6.2 % at tt and ff_hot, so the margin over the 5 % row is thinnest at that corner.

Settled reads
-------------

The first calibrate and dac benches read several figures before the bias nodes had settled. The dac bench read each code over its first 20 ns, while the 31 to 32 carry decays for about 50 ns, and the calibrate bench read pushing from levels that it entered together with a V_control step. Both benches were rebuilt (design review cases 18 to 21). Each dac code now lasts 36 ns, or 80 ns where the 8-unit group or a larger one switches, and is read over its last 16 ns. The calibrate bench reads the calibrated frequency within 64 reference cycles of reset release, holds V_control settled before the supply moves, and fits pushing over three supply levels of 400 ns, each read over its last 100 ns. The table compares the landed netlists under the old and the mended benches (calibrate bench, schematic).

.. list-table:: Landed netlists, old and mended calibrate bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - freq_mhz, old bench (read at 70 to 72 cycles)
     - 509.86
     - 510.20
     - 510.84
   * - freq_mhz, mended bench (within 64 cycles)
     - 509.02
     - 510.02
     - 510.74
   * - push_pct_per_v, old bench
     - 1.31
     - 2.48
     - 2.08
   * - push_pct_per_v, mended bench
     - 0.88
     - 2.17
     - 1.38
   * - step_dev_pct, mended bench (phases spread, largest gap 0.32 to 0.37 of a period)
     - 0.61
     - 1.59
     - 0.57

The miss of pushing at ff_hot was therefore a reading error. The misses of pushing and supply_step at ss_cold remain with settled reads. At tt the dac bench now gives settle_steps of 0.09 nominal steps, the largest difference between the two halves of a read window.

Drawn core
----------

The core is drawn by layout/core.tcl in Magic from the kit's device generators (pfet_01v8, nfet_01v8 and cap_mim_m3_1), and ``make layout`` writes it to build/layout. Every size sits in one table at the top of the script, channel lengths included, and every position is derived from it. The finger pitch of a generated device is the larger of 0.48 um and l + 0.29 um, and its strips, gate pads and guard ring follow from that pitch and the finger count.

The seven stages stand in one row at a 10.4 um pitch in the order 1 7 2 6 3 5 4. Stages 5 to 7 are mirrored, so the signal runs from left to right on a metal2 track above the row and returns on a track below it. In each stage the PMOS (six 5 um fingers, with its guard ring and well on VRING) is placed over the NMOS (two 4 um fingers), and the 4.75 um MIM lies over both, centred on the stage. A stage's input and output are metal3 spines at its two sides, 4.7 um from its centre. They keep the 1.34 um that the kit's rules ask between a MIM and unrelated metal3, and both stand about 1.2 um clear of the MIM's bottom plate. Each spine runs only between its outermost contacts, so it never crosses a track that it does not use. Every stage connection is 11.4 um long between its spines. The two connections between neighbouring stages (4 to 5 and 7 to 1) dip 0.5 um below their track to reach that length, with their legs halfway between two spines.

The dummy gate loads are placed below the output spines of stages 4 to 7. The dummy of n3 is placed below the input spine of stage 4 and feeds the lower NMOS gate bar of that stage on metal1. Hung on stage 3, it would stretch that stage's output spine over the full height of the row, beside the output spine of stage 5.

The group cascodes (l = 0.25 um, 4 um fingers) stand in a row below the dummies, one generated device for each group in a shared well on VDD, and the VRING strap runs along their drains. The ten 28.3 um VRING MIMs lie in two rows of five, the upper row over the cascodes, which use nothing above metal2 under it. Their top plates meet on a metal4 bus between the rows, and their bottom plates are joined on metal3 along each row and across the bus. One metal3 strap at the left joins that bus, the cascode strap and the VRING bus of the stage row. A metal3 strap at the right takes VSS from the dummy bus down to the upper row of bottom plates. The core measures 158.8 by 84.8 um (13461 um2), of which the MIM array takes 59.0 um of the height, and doc/core_layout.png (``make plot``, drawn layout) shows it. It is clean in Magic's DRC and in signoff's, and matches netlist/core.sp in LVS. Against an extraction with the whole array below the cascodes, which made the core 7.7 um taller, the VSS plates over them add 4.9 fF on x0, 4.4 fF on x6, 3.1 fF on VBC, 2.8 fF on g6 and less on the other groups (``signoff extract signoff/diocal_core.toml core``).

.. list-table:: Wiring capacitance per node, extracted (``signoff extract signoff/diocal_core.toml core``, capacitance only)
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - To VSS (fF)
     - To VRING (fF)
     - To other ring nodes (fF)
     - Schematic estimate (fF)
   * - pha
     - 21.6
     - 10.2
     - 7.9
     - 3.5
     - 10
   * - phb
     - 21.6
     - 10.2
     - 7.9
     - 3.6
     - 10
   * - n3
     - 22.6
     - 11.0
     - 7.9
     - 3.6
     - 10
   * - n4
     - 22.3
     - 11.7
     - 7.5
     - 3.0
     - 10
   * - n5
     - 22.3
     - 11.4
     - 7.5
     - 3.4
     - 10
   * - n6
     - 22.3
     - 11.4
     - 7.5
     - 3.4
     - 10
   * - n7
     - 21.8
     - 11.6
     - 7.9
     - 2.3
     - 10
   * - vring
     - 1019.7
     - 801.0
     -
     - 54.0
     - 30

The MIM and device models are the same in the schematic and in the extracted netlist, so the schematic's estimate for a ring node is the 45 fF MIM, 10 fF of wire and the devices, and the drawn node carries 11.6 to 12.6 fF more. Part of it belongs to the MIM itself, because Magic gives its top plate wiring capacitance to VSS beside the device (3.8 fF with the earlier 5.5 um MIM, shown by an extraction with the top plate left unconnected). The rest comes from the spines, the track and the gate and drain straps of each node.

An extraction of the earlier wiring (full-height spines, the MIM 0.37 um off centre and the n3 dummy on stage 3) with the 4.75 um MIM gives 23.0 to 24.1 fF per node. Trimming the spines, centring the MIM and moving the n3 dummy take a further 1.1 to 1.7 fF off each node, most of it coupling between the spines of different nodes (4.8 fF to 3.5 fF on pha). The nodes differ by at most 0.96 fF. pha and phb carry no dummy and are the lowest. The restorer's wiring will add to them in the whole circuit. n4, n5 and n6, the inputs of the mirrored stages, couple about 0.45 fF less to VRING than the others.

.. list-table:: Frequency shift from the drawn core
   :header-rows: 1

   * - Figure
     - Schematic
     - Drawn core, extracted
   * - DAC span at tt (MHz, code 0 to 63)
     - 299 to 658
     - 266.1 to 587.9
   * - dac_lsb at tt (%)
     - 1.11
     - 1.00 (0.998)
   * - Calibrated code at tt
     - 35
     - 47
   * - Calibrated frequency at tt (MHz)
     - 509.86
     - 511.95
   * - tune_up and tune_down at tt (%)
     - 6.13 and 6.06
     - 6.03 and 5.98
   * - Pushing at tt (%/V)
     - 1.31
     - 1.38
   * - Supply step at tt (%)
     - 0.59
     - 0.63
   * - Supply current at tt (mA)
     - 0.770
     - 0.873
   * - Calibrated code and frequency at ss_cold (MHz)
     - 50, 510.20
     - 63, 507.75

These figures were taken with the earlier drawing (0.15 um cascodes, five VRING MIMs and 5.5 um stage MIMs, 24.0 to 25.4 fF of wiring on each ring node) and the earlier schematic of the rest of the circuit. The current drawing has not been run in the whole circuit yet. The schematic column is the whole-circuit sign-off run of the previous revision (README, Results). The extracted column comes from ``signoff sim signoff/diocal.toml`` on the dac bench at tt and the calibrate bench at tt and ss_cold, with the core's layout key set. At a fixed code the drawn core runs 11.0 % slower at code 0 and 10.7 % slower at code 63. The calibration makes up for it at tt with code 47, but the DAC's mean step falls to 0.998 % of 512 MHz against the 1 % minimum of dac_lsb. At ss_cold the calibration reaches code 63, the top of the DAC, and pushing (3.49 %/V) and the supply step (2.33 %) grow because the output stack has less headroom at the larger current. At ss_cold code 0 also runs so slowly that a 20 ns code window of the dac bench holds four falling edges, one too few, so that bench gives no figure there. The stage MIM is now 4.75 um square, 15 fF less than before.

The core bench (bench/core.sp) feeds the drawn core alone at the code-0 current of the whole schematic at tt (309 uA), with the restorer as its load, and ramps the supply in 100 ns. The eighth full-swing edge of clk comes 38.3 ns after the supply settles at tt, 63.3 ns at ss_cold and 22.0 ns at ff_hot (``signoff run signoff/diocal_core.toml``, extracted). The earlier drawing, with half the VRING decoupling and 0.15 um cascodes, started in 29.8, 26.5 and 23.5 ns.
