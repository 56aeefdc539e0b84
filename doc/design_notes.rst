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

The DAC was first sized from these runs, with a unit of 8.8 uA. The output stack rework below cut the stage MIM to 45 fF and the unit to 8 uA (88 uA of mirror input over 11 units), so code 0 is 288 uA and code 63 is 792 uA, and every unit conducts at every code. The drawn core then ran slower than its schematic, and the stage MIM went to 35 fF (section Drawn core). The calibration selects code 33 at tt, 45 at ss_cold and 23 at ff_hot (calibrate bench, extracted core, CI run).

Output stack headroom
---------------------

Each unit source and its group cascode share the voltage between VDD and VRING, and every sink in the bias stands between its node and VSS. The figures below come from the headroom bench on the schematic. `make headroom` runs bench/headroom.sp at the three sign-off corners and the eight crossings. The deck searches the code nearest 512 MHz as the logic does (or takes code_fixed), holds it, and reads each stacked current device's ``|Vds| - |Vdsat|`` averaged over the last 40 ns of a 400 ns transient. A transient is used because a failed operating point would silently become a transient with metastable latches. A switched-off group's cascode and a switched-on group's dump have no saturation to keep, so the table shows the leak of the off cascodes into VRING instead. Each row is the smallest margin of its devices.

.. list-table:: Margin over saturation (mV), schematic, at the code that the extracted core calibrates to
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ss_cold_lowrc
     - ff_hot_highrc
     - sf_cold_high
     - fs_cold_low
     - tt_vdig_low
   * - code
     - 33
     - 45
     - 23
     - 27
     - 35
     - 31
     - 36
     - 30
     - 39
     - 34
     - 34
   * - unit sources
     - 88
     - 58
     - 126
     - 120
     - 90
     - 91
     - 58
     - 126
     - 62
     - 86
     - 90
   * - on-group cascodes
     - 346
     - 70
     - 615
     - 247
     - 120
     - 573
     - 97
     - 589
     - 468
     - 159
     - 520
   * - dumps of off groups
     - 1508
     - 1384
     - 1612
     - 1256
     - 1281
     - 1719
     - 1384
     - 1612
     - 1746
     - 1357
     - 1686
   * - mirror input
     - 108
     - 81
     - 142
     - 139
     - 113
     - 108
     - 82
     - 141
     - 80
     - 108
     - 109
   * - mirror input cascode
     - 779
     - 952
     - 537
     - 540
     - 589
     - 904
     - 951
     - 539
     - 985
     - 871
     - 778
   * - input sink
     - 91
     - 120
     - 56
     - 84
     - 66
     - 114
     - 68
     - 116
     - 107
     - 101
     - 93
   * - input sink cascode
     - 403
     - 117
     - 729
     - 340
     - 325
     - 514
     - 169
     - 669
     - 465
     - 192
     - 582
   * - tail sinks
     - 101
     - 74
     - 132
     - 130
     - 100
     - 104
     - 73
     - 133
     - 113
     - 65
     - 103
   * - vbc sink
     - 462
     - 209
     - 751
     - 396
     - 361
     - 597
     - 207
     - 754
     - 541
     - 264
     - 641
   * - vbd sink
     - 122
     - 146
     - 92
     - 120
     - 103
     - 140
     - 95
     - 153
     - 133
     - 128
     - 123
   * - vbd sink cascode
     - 327
     - 54
     - 636
     - 247
     - 231
     - 451
     - 105
     - 576
     - 400
     - 130
     - 506
   * - off-group cascodes, leak into vring (nA)
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001

Every device keeps at least 50 mV over saturation at every corner and crossing. The tightest are the VBD sink's cascode (54 mV), the unit sources (58 mV) and the on-group cascodes (70 mV) at ss_cold, at 1.62 V and -40 C.

The headroom bench simulates the core's schematic, because the extracted core's devices have no names to probe, and that schematic carries no wiring. Its own search therefore runs a faster ring and picks codes 10 to 18 lower than the calibration with the extracted core (18, 27 and 10 at tt, ss_cold and ff_hot against 33, 45 and 23), which would understate the current in the stack. The table is taken at the extracted core's calibrated codes instead (CI run for the three corners, ``make crossings`` for the rest), set with the deck parameter code_fixed: ``signoff sim crossings/diocal_headroom.toml headroom --corner CORNER --schematic --at code_fixed=CODE``. The ring's devices and current are the same at a given code in both netlists, but VRING was read from the schematic, not from the extracted core.

Fine path
---------

These runs were made on the revision with 45 fF stage MIMs, before the core was drawn. A 100 mV step of V_control (0.9 to 1.0 V through the bench's 10 kohm, 1 ns edge) at a fixed code moves the frequency mostly through one pole, set by the mirror input's diode and about 24 pF on VBP. At tt and code 31 the step moves the frequency by 1.49 % (about 15 %/V near 0.9 V), and the frequency reaches 39 % of its change 20 ns after the step, 70 % at 40 ns and 97 % at 80 ns. An exponential fit from 2 ns on gives a time constant of 27 ns at tt and 24 ns at ss_cold (code 43, 1.51 % per 100 mV) (fixed-code scratch runs, schematic). A PLL around V_control must allow for this pole. On the final revision, with the extracted core, the model bench's ac run from V_control to the ring current puts the 3 dB bandwidth at 8.14 MHz at tt, 8.82 MHz at ss_cold and 7.35 MHz at ff_hot, a time constant of 18 to 22 ns (``make records``).

Settled pushing and supply step
-------------------------------

These runs were made on the revision with 45 fF stage MIMs, before the core was drawn, when the calibrate bench still read its supply levels and steps within tens of nanoseconds of each change (section Settled reads), while VBP and VBC recover with time constants of 20 to 40 ns. Fixed-code scratch runs at the calibrated code therefore read each level settled: VDD held at 1.62, 1.98 and 1.8 V for 350 ns each, the last 40 ns of each level read and a line fitted over the three, and a single 100 mV step of 1 ns after 400 ns at the corner supply, with the largest single-period deviation in the next 95 ns.

.. list-table:: Settled figures, schematic
   :header-rows: 1

   * - Corner
     - Code
     - Pushing (%/V)
     - Peak single-period deviation after a 100 mV step (%)
   * - ss_cold
     - 43
     - 0.80
     - 0.70

The two halves of each 80 ns read window agree within 0.001 %. The same runs at tt and ff_hot were not made. On that revision the calibrate bench of the time gave 0.46 and 0.44 %/V and 0.62 and 0.56 % there, and the settled bench of the final revision gives 0.45 and 0.40 %/V and 0.65 and 0.62 % with the extracted core (CI run).

Supply-step shares
------------------

These runs isolate the supply step from the calibration. A fixed-code scratch deck of the whole circuit (extracted core, other blocks schematic) holds the calibrated code with hold low and V_control at 0.9 V through the calibrate bench's loop filter, settles for 400 ns and then applies the calibrate bench's eight 100 mV supply edges (1 ns, same pitch and chirp). Each step window is read with the step functions of diocal.measure on both edges of clk and on the rising crossings of pha at the middle of its swing, which gives the ring's own share without the restorer. The plateau is the mean period deviation from 10 to 20 ns after steps 2 to 8.

.. list-table:: Largest time step and the peak single-period deviation, fixed-code scratch runs before the x0 network, extracted core
   :header-rows: 1

   * - Corner, code
     - Largest time step
     - pha (%)
     - clk rise (%)
     - clk fall (%)
   * - ss_cold, 45
     - 25 ps
     - 0.906
     - 0.933
     - 0.898
   * - ss_cold, 45
     - 10 ps
     - 0.897
     - 0.895
     - 0.885
   * - ss_cold, 45
     - 2 ps
     - 0.897
     - 0.895
     - 0.885
   * - ss, -40 C, 1.62 V, R and C low, 36
     - 25 ps
     - 0.977
     - 1.014
     - 0.975
   * - ss, -40 C, 1.62 V, R and C low, 36
     - 10 ps
     - 0.975
     - 0.969
     - 0.967
   * - ss, -40 C, 1.62 V, R and C low, 36
     - 2 ps
     - 0.979
     - 0.966
     - 0.969

At 25 ps the ring phase lies within 0.01 % of the 2 ps figure and the falling edge within 0.013 %. The rising edge of clk reads 0.04 to 0.05 % high at 25 ps, because the restorer's rise spans only a few time steps, and 10 ps brings every figure within 0.004 % of 2 ps. The calibrate bench's 25 ps therefore resolves the ring and the falling edge to about 0.01 % and the rising edge to about 0.05 %, on the high side. The miss of 1.045 % at the crossing was real: the converged figure of the same windows is 0.97 %.

Each run below removes one mechanism with an ideal element of the scratch deck only (ss, -40 C, 1.62 V with low R and C, code 36, 25 ps).

.. list-table:: Shares of the supply step at the crossing, fixed-code scratch runs before the x0 network
   :header-rows: 1

   * - Removed
     - pha (%)
     - clk rise (%)
     - clk fall (%)
     - Plateau (%)
   * - nothing
     - 0.977
     - 1.014
     - 0.975
     - 0.90
   * - VBP lag (1 uF from VBP to VDD)
     - 0.808
     - 0.849
     - 0.725
     - 0.24
   * - VBC and VBD lag (1 uF from each to VDD)
     - 0.925
     - 0.967
     - 0.920
     - 0.85
   * - reference kick (1 uF from nbot to VSS)
     - 0.908
     - 0.862
     - 0.850
     - 0.53
   * - charge into VRING (400 fF from x0 to VSS)
     - 0.840
     - 0.848
     - 0.843
     - 0.79
   * - reference kick and charge into VRING
     - 0.428
     - 0.544
     - 0.433
     - 0.41
   * - group cascode wells held at 1.62 V
     - 1.685
     - 1.688
     - 1.694
     - 1.63

At ss_cold (code 45) the same runs give 0.629, 0.621 and 0.587 % with VBP held, 0.716, 0.741 and 0.711 % with nbot held, and 0.838, 0.868 and 0.833 % with 400 fF on x0 (pha, rise, fall).

The step has two parts of about the same height, one after the other. The first is charge coupled into VRING. The group cascodes' drain junctions and gate overlaps, and the extracted wiring between VRING and x0 to x6, the cascode gates, VBC and the well strap, all follow VDD, and they lift VRING by 2.4 mV within the edge (about 40 fC). The ring spends that charge within about 10 ns, and the frequency rises by 0.85 to 0.95 % over the first 6 ns. The second is the VBP lag. VBP falls behind VDD by 0.39 mV at once and by 0.46 mV after 10 ns, and it recovers over about 40 ns. The unit sources turn that into about 0.9 % more current, which holds the plateau from 6 to 20 ns. Holding VBP takes the plateau to 0.24 %, but the peak stays at 0.81 % on the ring phase, because the first part remains. Holding VBC and VBD takes 0.05 % off.

The part of the VBP lag that grows over the first 10 ns comes from the reference. nbot rises by 1.06 mV at the step and recovers within about 10 ns. The kick is taken to come through the drain-gate charge of the sinks whose drains follow VDD (the mirror input's cascode on VBP, the VBD cascode and the VBC sink), which was not split further. The reference diode passes that charge on, and the mirror input sink copies it four times over into VBP. With nbot held, 0.31 mV of lag is left at once and 0.21 mV at 10 ns.

Holding the cascode wells at the corner supply made the step worse. With the well still, the cascodes' threshold follows the step through the body effect, so x0 rose by 78 mV instead of 97 mV and the unit sources gained 22 mV of drop. A well on a filtered supply would turn the same effect into a tail as long as the filter's time constant, and wells on the cascodes' own sources would gain nothing, because x0 to x6 follow VDD with VBC. Neither was built.

Both parts are now taken back at x0, the source node of the base group, which is always on and which a step lifts by 96 to 97 mV with VBC. The base sources must charge any capacitance from x0 to VSS, so that charge comes out of their current into VRING. A 0.46 pF MIM (15 um square) takes back about 45 fC within the edge, against the charge coupled into VRING. A 1.5 pF MIM (27.4 um square) behind a 20 kohm res_high_po (0.35 by 18 um) takes back about 145 fC over about 30 ns, against the sources' extra current while VBP lags. The network carries no DC current, so pushing, idd and the DAC levels are unchanged, and a code change reaches it only through VBC. The sizes were found with ideal elements first (400 fF, and 1.5 pF behind 20 kohm: 0.295, 0.547 and 0.288 % at the crossing). A direct capacitor alone of 700 fF or 1 pF only turned the first part into a dip and left the plateau (0.806 and 0.766 % on pha).

.. list-table:: Peak single-period deviation with the x0 network, fixed-code scratch runs, 25 ps, extracted core
   :header-rows: 1

   * - Corner, code
     - pha (%)
     - clk rise (%)
     - clk fall (%)
   * - ss_cold, 45
     - 0.332
     - 0.563
     - 0.334
   * - ss, -40 C, 1.62 V, R and C low, 36
     - 0.288
     - 0.555
     - 0.291
   * - tt, 33
     - 0.256
     - 0.421
     - 0.428
   * - ff_hot, 23
     - 0.376
     - 0.490
     - 0.591
   * - ff, 125 C, 1.62 V, 27
     - 0.298
     - 0.597
     - 0.582
   * - ff, -40 C, 1.98 V, 31
     - 0.370
     - 0.418
     - 0.482
   * - ss, 125 C, 1.62 V, 35
     - 0.174
     - 0.517
     - 0.475
   * - sf, -40 C, 1.98 V, 39
     - 0.221
     - 0.379
     - 0.295

At ss, -40 C and 1.62 V the network leaves about 0.25 % of the plateau from 20 to 45 ns. At tt and at the fast corners it takes back more than the step puts in, and the frequency moves against the step by 0.25 to 0.35 % for 10 to 20 ns. The clock edges read up to 0.3 % more than the ring phase at some step phases, which is the restorer's own share.

The calibrate bench with the network gives 0.341 % on the rising edge and 0.440 % on the falling edge at tt, 0.571 % and 0.361 % at ss_cold, 0.374 % and 0.563 % at ff_hot, and 0.579 % and 0.305 % at ss, -40 C, 1.62 V with low R and C (``signoff sim signoff/diocal.toml calibrate --corner CORNER`` and ``signoff sim crossings/diocal_crossings.toml calibrate --corner ss_cold_lowrc``, extracted core, other blocks schematic). The other figures of these runs agree with the runs before the network to the digits that the CI run and the crossings table give (for example 511.58 MHz, 7.52 and 6.70 % of tuning and 1.03 %/V of pushing at ss_cold, 1.107 mA of idd and 0.63 %/V at tt, 510.26 against 510.28 MHz at ff_hot and 509.92 against 509.94 MHz at the crossing).

The network's capacitance must be charged through the base sources when the ring starts, and the startup bench at ss_cold gives 23.3 ns against 18.6 ns in the CI run (``signoff sim signoff/diocal.toml startup --corner ss_cold``). The dac bench at ss_cold gives the same steps (0.84 to 1.21 nominal steps) and span (262.5 to 598.8 MHz) as the CI run, with settle_steps of 0.087. A V_control step moves x0 only through the base group's current, by about 0.5 mV for 1 % of current, so the network takes little from it. The model bench at tt gives a fine-path bandwidth of 6.07 MHz against 6.10 MHz, 1.94 ps of jitter and the same code and tuning (``signoff sim signoff/diocal.toml model --corner tt``). Its noise run shows thermal noise from the new res_high_po (xdac.xrx0), which the bench's own check of poly resistors does not list. The fine bench was not run with the network.

A low-pass filter on the mirror input sink's gate attacked the reference kick at its source, and it failed the start-up row. With 120 kohm (res_high_po, 0.35 by 110 um) and 2.1 pF between nbot and the sink's bottom gate, the crossing gave 0.500, 0.576 and 0.507 %, but the startup bench at ss_cold saw no clock within 200 ns of the ramp's end. The sink's gate lagged nbot by 54 mV as the ramp ended, so the sink could not pull VBP down from VDD in time. An NMOS (0.84/0.15) across the resistor while hold is high did not help, because at ss_cold it conducts only once VDD stands about 0.9 V above nbot, and a wider switch would kick the filtered gate when hold falls.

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
   Every separate stage on VDD in the restorer's timed path moved its delay by 5 to 25 ps for a 100 mV step at ss_cold, where the PMOS has only 0.5 to 0.6 V of overdrive at 1.62 V and -40 C. The first restorer therefore took the falling edge of clk from one NMOS (3.5/0.15) gated by phb, and timed every clock figure on that edge. Its rising edge came from an NMOS on pha that pulled a node pull_n down against a PMOS gated by clk, and pull_n turned on a two-PMOS stack that charged clk in about 260 ps. That edge moved 26 ps per 100 mV at ss_cold, and a design review showed 1.9 % and more of single-period deviation on it after the calibrate bench's steps, where the falling edge held 0.91 % (design review case 31). Taking the contention off pull_n halved the shift at most, and a four times wider pull-up left pull_n unable to reset, so the clock broke at ff_hot (case 35).

   In the restorer now, each NMOS input reaches its node through an enable that a chain of inverters switches three or four delays after each edge of clk, and pull_n is lifted by a small PMOS (xreset) in that time. The 18 um pull-up then turns off without contention, and clk crosses mid-swing while pull_n is still falling, which it does by a drop that pha sets and not VDD. On the way there, inverters at l = 0.5 um and 0.3 um made the enables 650 to 900 ps late at ss_cold, so they were still off when pha rose and edges went missing, and the chain went to l = 0.15 um. A cut PMOS on the clk side of the pull-up pushed clk 0.2 V above VDD as it opened, and a series cut with a precharge pulse still moved the rise 30 ps per 100 mV, because clk crossed mid-swing only after pull_n had reached VSS. The cut went to xarm's source instead. The rise then lasted less than two of the calibrate bench's 25 ps time steps, and the periods read from it wobbled by 0.07 %, so a 10 fF MIM (xramp) on pull_n spreads the rise over several steps. pull_n left floating while clk was low could not follow a VDD step, and a weak PMOS (xhold_high) holds it. With the new restorer the duty cycle is 54 to 58 %, because pha rises 8/14 of a period before phb, and the ring runs 0.09 to 0.26 % faster at a fixed code, which an estimate from that shift puts at about 0.8 fF less on pha and phb.

The rising edge missed the supply step at ss, -40 C with low R and C
   With the two-edge restorer and 9.6 pF on VBP, the calibrate bench at ss_cold gave 0.973 % on both edges, and at the crossing of ss, -40 C and 1.62 V with low R and C it gave 1.106 % on the rising edge and 0.989 % on the falling edge, a miss of the 1 % row. The ring's own phase deviates about 0.96 % at ss_cold in a fixed-code scratch run, and most of the deviation at the crossing is a plateau of about 0.75 % that decays over about 45 ns, so the restorer's rising edge adds about a tenth. The attempts, each read on both edges with the calibrate bench (extracted core, other blocks schematic, scratch runs):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - ss_cold, rise and fall (%)
        - crossing, rise and fall (%)
      * - 9.6 pF on VBP, 10 fF MIM on pull_n
        - 0.973, 0.973
        - 1.106, 0.989
      * - 12.8 pF on VBP
        - 0.933, 0.916
        - 1.085, 0.977
      * - 16 pF on VBP
        - 0.929, 0.870
        - 1.050, 0.973
      * - 16 pF on VBP, the pull_n MIM to VDD instead of VSS
        - 0.954, 0.880
        - 1.086, 0.963
      * - 9.6 pF, pull_n held by a 0.42/1.5 PMOS instead of 0.42/0.5
        - 0.969, 0.975
        - 1.116, 0.992
      * - 9.6 pF, 20 fF on pull_n
        - 0.969, 0.959
        - 1.046, 0.993
      * - 9.6 pF, 40 fF on pull_n
        - 0.951, 0.943
        - 1.010, 0.993
      * - 12.8 pF, 20 fF on pull_n (landed)
        - 0.912, 0.893
        - 1.045, 0.965
      * - 12.8 pF, 40 fF on pull_n
        - not run
        - 1.011, 0.970

   A pull_n that follows VDD made the rise worse, so the lag of pull_n behind a step offsets part of the pull-up's gain in drive, and more capacitance from pull_n to VSS takes more of the rise's share off. More MIM on VBP takes little off the plateau and costs start-up time and fine-path bandwidth: with 16 pF the ring started 67.3 ns after the supply at ss_cold against 28.4 ns, and the fine path's bandwidth at tt fell from 8.14 to 5.56 MHz (startup bench and model bench). 12.8 pF on VBP with 40 fF on pull_n then gave 1.011 % on the rising edge at this crossing, but at the crossings at 125 C and 1.62 V the first period after each step grew: 1.085 % on the falling edge at ss and 1.146 % on the rising edge at ff (``make crossings``), against 0.58 to 0.81 % with 10 fF and 0.60 to 0.85 % with 20 fF there (scratch runs). That cause was not traced beyond the MIM's size. The design keeps 12.8 pF on VBP and 20 fF on pull_n, which gives 0.912 % and 0.893 % at ss_cold and 1.045 % and 0.965 % at this crossing (scratch runs of the landed netlists). The rising edge at ss, -40 C, 1.62 V with low R and C therefore still missed the 1 % row by 0.045 % after the attempts above. The section Supply-step shares separates the plateau and closes the miss with a capacitor network on x0.

The clock was held only by keepers between its edges
   Once xreset had lifted pull_n and clk_late had turned xdown_enable off, the two-edge restorer held clk through two 0.42/1 keepers alone, about 50 kohm at ss_cold against some 50 fF. Charge coupled onto clk stayed there until the next edge, and the channel charge of the drivers that turned off left clk 75 mV above VDD and 95 mV below VSS at tt, and 47 and 104 mV at ss_cold, on every cycle (coupling bench, design review cases 38 and 39). The coupling bench (bench/coupling.sp) measures this. It runs the whole circuit at code 45, which puts the ring at 512 MHz at ss_cold, where the restorer is slowest, and above it at tt and ff_hot, with hold low and V_control at 0.9 V. It reads the quiet period of each edge and the overshoot from 100 to 200 ns, and then drives a kit buf_2 on vdig with a 97.3 MHz square (100 ps edges) that is coupled onto clk through 5 fF (deck parameter c_couple) until 500 ns. For each edge it prints the worst single period against the quiet period and the share of periods moved by more than 0.1 %. A run takes about 2 CPU minutes. The two halves of the quiet window agree within 0.0025 % on either edge at the three corners, and its single periods scatter by at most 0.013 % (rms), well under the 0.1 % mark.

   Two holders now drive clk between its edges. A 4/0.15 PMOS (xhigh) holds it high from two inverter delays after the rise until pha falls, a ring stage before phb starts the fall. Its gate (hold_n) is a NAND of pha and delay2 whose pha input is a long 0.42/0.3 PMOS. A 3/0.15 NMOS (xlow) on pull_n, in series with a 6/0.15 NMOS (xlow_enable) that its own minimum inverter drives from clk, holds clk low from one delay after the fall until pha pulls pull_n down. Both edges are still started by one NMOS on a ring phase, and neither timed path gained a stage on VDD. The keepers went. pha carries xarm at 2.24/0.15 with the NAND's 0.42/0.15 NMOS and 0.42/0.3 PMOS, the gate area of xdown's 3.5/0.15 on phb. The table below comes from the first sizes (xlow 5/0.15 with a 10/0.15 enable on clk_n, xdown above its enable), and the entries The holders slowed both edges and The clock dipped below VSS as the rise started give the changes since and their figures.

   .. list-table:: Coupling bench, 5 fF, worst period and moved share on each edge, overshoot (extracted core, other blocks schematic)
      :header-rows: 1

      * - Run
        - Corner
        - Rise worst, moved (%)
        - Fall worst, moved (%)
        - Overshoot (mV)
      * - Landed restorer
        - tt
        - 0.32, 20.9
        - 1.09, 16.3
        - 95
      * - Landed restorer
        - ss_cold
        - 0.28, 18.4
        - 0.76, 15.0
        - 104
      * - Landed restorer
        - ff_hot
        - 0.44, 17.7
        - 1.53, 18.1
        - 70
      * - Holders
        - tt
        - 0.38, 5.8
        - 0.96, 11.1
        - 22
      * - Holders
        - ss_cold
        - 0.26, 9.2
        - 0.57, 9.2
        - 48
      * - Holders
        - ff_hot
        - 0.48, 5.2
        - 1.40, 12.5
        - 22
      * - Static kit inv_4 from 200 ps ramps
        - tt
        - 1.05, 9.9
        - 0.58, 8.1
        - 37
      * - Static kit inv_4 from 200 ps ramps
        - ss_cold
        - 1.67, 17.6
        - 0.62, 10.5
        - 47
      * - Static kit inv_4 from 200 ps ramps
        - ff_hot
        - 1.03, 7.3
        - 0.67, 6.3
        - 27

   A statically driven clock still moves when an aggressor edge lands on one of its own edges, by an amount that its edge rate sets. The reference rows come from scratch decks with the bench's load and aggressor, in which a kit inv_4 on VDD drives clk from a pulse with 200 ps ramps, about the 10 to 90 % times of pha (125 to 200 ps), at each corner's quiet period. Its rise (138 to 225 ps, 10 to 90 %) brackets the restorer's fall (165 to 210 ps). The rows take the reference's worst edge and corner, 1.7 % for the worst period and 18 % for the moved share, on each edge of clk. The landed restorer fails the moved share on its rising edge at tt and ss_cold and on its falling edge at ff_hot, because a charge left on clk between the edges moves the next edge. Its worst periods pass at 5 fF. Through 20 fF (``--at c_couple=20f``, ss_cold) it gives 0.96 and 3.04 % worst on the rising and falling edge with 47 and 49 % of periods moved, and the holders give 0.98 and 2.39 % with 45 and 46 %, so at that coupling most periods move on either design. With the holders the moved share falls from 18 to 21 % to 5 to 9 % on the rising edge, and from 15 to 18 % to 9 to 13 % on the falling edge. What is left on the falling edge comes from aggressor edges within about 350 ps before the fall, while phb and xdown pull clk down slowly and xhigh fades out (ff_hot, read against the aggressor's edge times).

   On the way there, three versions failed. A latch set after the rise and cleared by phb through a third NMOS released xhigh 126 ps after phb's mid-swing at tt and delayed the fall by 100 ps, and a 4 um holder overpowered a 3.5 um xdown until it let go. With the NAND's pha input at 0.42/0.15, hold_n rose within 60 ps of pha falling, and clk rose 42 mV above VDD at ff_hot, as xhigh's channel charge and phb's rise through xdown's gate-drain capacitance reached it before xdown conducted. A 2 um xreset, meant to lift pull_n before xhigh lets go, made the rise follow a 100 mV step by 7.5 ps at ss_cold against 0.8 ps at 1 um (settled delay from pha to clk in a fixed-code scratch deck with eight 100 mV steps, code 45). The landed restorer gives 2.6 ps on the rise and 6.4 ps on the fall in the same deck, the holders 0.8 ps and 0.95 ps.

   .. list-table:: Calibrate bench with the holders (extracted core, other blocks schematic)
      :header-rows: 1

      * - Corner
        - step_dev_rise_pct, step_dev_fall_pct
        - Duty cycle (%)
        - idd (mA)
      * - tt
        - 0.661, 0.666
        - 49.5
        - 1.133
      * - ss_cold
        - 0.905, 0.892
        - 49.9
        - 1.109
      * - ff_hot
        - 0.607, 0.657
        - 49.3
        - 1.190

   The CI run of the landed restorer gave 0.72 and 0.66 % at tt, 0.91 and 0.89 % at ss_cold and 0.86 and 0.62 % at ff_hot, so the falling edge at ff_hot reads 0.037 % more. In the fixed-code step deck at ff_hot (code 45, 100 mV down) the settled delay from phb to the falling edge moves by 5.6 ps with the holders against 8.6 ps landed, and from pha to the rising edge by 1.2 ps against 4.7 ps, so that difference was not traced to a settled shift of the restorer. The duty cycle fell from 52 to 57 % to about 50 %, because the rise now starts later (249 ps from pha to clk at ff_hot, code 63, against 144 ps). At the crossing of ss, -40 C and 1.62 V with low R and C (``signoff sim crossings/diocal_crossings.toml calibrate --corner ss_cold_lowrc``, scratch run) the holders give 0.988 % on the rising edge and 1.009 % on the falling edge, against 1.045 % and 0.965 % landed. The rising edge now meets the 1 % row there and the falling edge misses it by 0.009 %, which signoff/pending lists. The other crossings were not run with the holders. The startup bench gives 23.8 ns at tt, 21.9 ns at ss_cold and 21.3 ns at ff_hot.

   Fixed-code scratch runs at the two ends of the range (probe decks, extracted core) give these margins. At ff_hot, code 63 (742 MHz), clk_late rises 396 ps after phb has fallen through 0.4 V, and falls 53 ps before pha rises through 0.4 V. At ss_cold, code 0 (262 MHz), the same margins are 745 ps and 576 ps. hold_n reaches mid-swing 50 ps (ff_hot, code 63) and 163 ps (ss_cold, code 0) after phb has risen through 0.4 V, so xhigh is half off when xdown starts to conduct and is off before clk reaches mid-swing (181 and 341 ps after phb). pull_n reaches VDD - 0.4 V 177 ps after phb's 0.4 V crossing at ff_hot, code 63, and 287 ps before it at ss_cold, code 0. xreset is the landed 1 um device.

   With the holders as first built, clk still dipped 48 mV below VSS at ss_cold as the rise started. A fixed-code probe deck (the coupling bench's circuit at code 45 without the aggressor, ss_cold, extracted core) shows where it comes from. xreset lifts pull_n only to 1.41 V before pha rises, and pull_n then falls to 0.71 V before xpull conducts. Over those 100 ps clk falls from -12 to -47.5 mV, through xpull's gate-drain capacitance and xlow's channel charge while xlow's own gate falls. phb falls at the same time, and xdown, whose drain was clk and whose tail floated while clk_late was low, gave up its channel and overlap charge to clk as well. A 10 um xlow took 2.5 mV off and delayed the rise by 20 ps, because its own channel charge doubled. An inverter from pull_n with a 1 um MIM onto clk changed nothing, since it switches after the dip, and an NMOS that grounds xdown's tail while clk is low changed nothing either (probe decks at ss_cold).

   xdown now sits below xdown_enable, so the enable cuts xdown off clk while clk is low and phb's fall reaches only fall_tail. The enable then drops its own channel charge on clk when clk_late falls at the end of the fall. An NMOS of 5.25/0.15 with its source and drain on clk and its gate on delay3, which rises an inverter delay before clk_late falls, takes that charge back. It is three quarters of the enable and not half, because it acts that inverter delay early. pha keeps xarm at 2.24/0.15, and phb still carries xdown's 3.5/0.15, now with fall_tail as its swinging drain.

   .. list-table:: Coupling bench, 5 fF, attempts on the dip (extracted core, other blocks schematic)
      :header-rows: 1

      * - Change from the holders
        - Corner
        - Rise worst, moved (%)
        - Fall worst, moved (%)
        - Overshoot (mV)
      * - 0.74/0.15 NMOS from pha onto clk (source and drain on clk)
        - ss_cold
        - 0.34, 9.2
        - 0.65, 7.8
        - 45.8
      * - xarm 1.5 um
        - ss_cold
        - 0.40, 13.8
        - 0.71, 9.8
        - 33.7
      * - xarm 1.5 um, 0.74 um from pha onto clk
        - ss_cold
        - 0.46, 10.5
        - 0.43, 10.5
        - 32.7
      * - xarm 1.24 um, 1 um from pha onto clk
        - ss_cold
        - 0.47, 17.1
        - 0.60, 14.4
        - 26.2
      * - xarm 1.24 um, 1 um from pha onto clk
        - ff_hot
        - 0.73, 10.4
        - 1.33, 21.2
        - 14.9
      * - xarm 1 um, 1.24 um from pha onto clk
        - ss_cold
        - 0.57, 22.9
        - 0.78, 24.2
        - 20.0
      * - xdown below its enable
        - ss_cold
        - 0.33, 7.2
        - 0.66, 7.8
        - 34.0
      * - xdown below its enable
        - ff_hot
        - 0.43, 5.7
        - 1.47, 11.5
        - 35.8
      * - xdown below its enable, 3.5 um on delay3
        - ss_cold
        - 0.34, 7.9
        - 0.68, 7.8
        - 28.1
      * - xdown below its enable, 3.5 um on delay3
        - ff_hot
        - 0.44, 6.3
        - 1.37, 10.9
        - 25.4
      * - xdown below its enable, 3.5 um on delay3, xarm 1.5 um, 0.74 um from pha onto clk
        - ss_cold
        - 0.39, 12.4
        - 0.64, 8.5
        - 21.5
      * - xdown below its enable, 3.5 um on delay3, xarm 1.5 um, 0.74 um from pha onto clk
        - ff_hot
        - 0.44, 5.7
        - 1.35, 16.1
        - 25.1
      * - xdown below its enable, 5.25 um on delay3
        - tt
        - 0.35, 7.0
        - 1.00, 10.5
        - 14.4
      * - xdown below its enable, 5.25 um on delay3
        - ss_cold
        - 0.30, 8.6
        - 0.69, 7.8
        - 24.4
      * - xdown below its enable, 5.25 um on delay3
        - ff_hot
        - 0.37, 6.8
        - 1.43, 10.4
        - 20.7
      * - The same with the faster clk_late fall (not kept)
        - tt
        - 0.31, 7.6
        - 0.99, 10.5
        - 20.0
      * - The same with the faster clk_late fall (not kept)
        - ss_cold
        - 0.32, 9.9
        - 0.68, 8.5
        - 28.2
      * - The same with the faster clk_late fall (not kept)
        - ff_hot
        - 0.36, 6.3
        - 1.43, 10.9
        - 24.9

   An NMOS from pha onto clk pushes clk up as pha rises, but the ring's phases swing only to VRING (1.29 V at ss_cold), so it forms little channel, and its gate area must come out of xarm to keep pha's load equal to phb's. Most of what those rows gained came from the smaller xarm, which slows pull_n's fall, and that delays the rise and raised the moved shares (21.2 % on the falling edge at ff_hot with 1.24 um). Moving xdown below its enable took 13.5 mV off at ss_cold but added a 36 mV dip at the end of the fall at ff_hot, as the enable turned off with clk low, which the dummy on delay3 takes back.

   The dummy's load on delay3 and the slower fall through the enable (phb to clk's mid-swing in 205 ps against 181 ps) made clk_late fall only 3 ps before pha rises through 0.4 V at ff_hot, code 63 (probe deck, 742.5 MHz). xdelay2n is now 0.84 um, xdelay3p 2.52 um and xdelay4n 1.26 um, which bring that margin to 61 ps against 53 ps before the change. clk_late then rises 431 ps after phb has fallen through 0.4 V there (396 ps before). At ss_cold, code 0 (262.5 MHz) the two margins are 818 and 620 ps, against 744 and 575 ps before. The faster clk_late fall gave back 3.8 mV at ss_cold, and clk_overshoot is met at every corner, at ss_cold by 1.8 mV. The dip left at ss_cold still comes at the start of the rise, about 100 ps before clk's mid-swing. Every coupling row keeps at least 0.27 % and 7.1 % of margin (ff_hot, falling edge).

   .. list-table:: Coupling bench at the crossings, with the faster clk_late fall (crossings configuration, extracted core, other blocks schematic, scratch runs)
      :header-rows: 1

      * - Crossing
        - Rise worst, moved (%)
        - Fall worst, moved (%)
        - Overshoot (mV)
      * - ss, -40 C, 1.62 V, low R and C
        - 0.30, 10.1
        - 0.50, 12.6
        - 29.1
      * - ss, 125 C, 1.62 V
        - 0.43, 15.6
        - 1.06, 25.7
        - 26.8
      * - fs, -40 C, 1.62 V
        - 0.37, 8.8
        - 0.97, 9.9
        - 18.9
      * - ff, -40 C, 1.98 V
        - 0.28, 6.2
        - 1.00, 12.9
        - 19.3

   clk_overshoot holds at these crossings, by 0.9 mV at ss, -40 C with low R and C. At ss, 125 C, 1.62 V the falling edge moves in 25.7 % of periods against the 18 % row. The holders before this change gave 23.4 % there, with 34.9 mV of overshoot (scratch run), so that miss predates the change and signoff/pending lists it. The other crossings were not run on the coupling bench.

   A calibrate run at ss_cold with xdown below its enable and the 5.25 um dummy, but without the faster clk_late fall, gives 0.662 % on the rising edge and 0.294 % on the falling edge for supply_step, a duty cycle of 50.2 % and 1.126 mA (scratch run, with the x0 network). The netlist with the faster clk_late fall was not run on the calibrate bench. The startup bench gives 37.6 ns at ss_cold with it, the same as the holders before this change with the x0 network (scratch runs), so the 21.9 ns above predates that network.

The holders slowed both edges
   A review at the worst corners found three faults in the first sizes of the holders. At ss_cold the NAND's 0.42/0.3 PMOS on pha lifted hold_n so slowly that xhigh was still fully on (hold_n 0.52 to 0.60 V) when clk's fall crossed mid-swing, at codes 45 and 63. The delay from phb to the fall grew from 140 to 156 ps, and +100 mV on VDD shortened it by 5.6 ps where the landed restorer lengthened it by 2.7 ps. The rise from pha took 268 ps against 208 ps landed and moved 5.3 ps for +100 mV against 0.5 ps (fixed-code scratch decks at code 45, extracted core, other blocks schematic). At code 63, ss_cold, the rise was armed (delay3 at mid-swing) only 31 ps before pha crossed mid-swing.

   The slow rise came mostly from xarm, which had gone from 3.5 to 2.24 um to leave gate area on pha for the NAND. A 2 um xlow instead of 5 um, with less than half the gate load on pull_n, moved the rise by 3 ps only. The first fixes tried were these, and the entry The holders' final sizes says which were kept:

   - The NAND's pha PMOS is 0.42/0.2. hold_n now sits at 0.90 V when the fall crosses mid-swing at ss_cold, code 45, so xhigh has 0.72 V of gate drive left instead of 1.03 V.
   - xarm is 2.52/0.15. With the NAND's 0.42/0.15 NMOS and 0.42/0.2 PMOS it keeps the gate area on pha at 0.525 um2, that of xdown's 3.5/0.15 on phb, so the drawn core's dummies still match.
   - xlow_enable takes its gate from its own minimum inverter on clk. The first delay inverter (clk_n) drives only the chain again, so every enable switches earlier after an edge.

   Neither timed path gained a stage. The delays come from fixed-code scratch decks of the coupling bench (extracted core, other blocks schematic, no aggressor for the supply shift), each read at mid-swing of the ring phase and of clk.

   .. list-table:: Restorer delays and supply shift, ss_cold, code 45 (scratch decks, extracted core, other blocks schematic)
      :header-rows: 1

      * - Restorer
        - phb to fall (ps)
        - Shift for +100 mV (ps)
        - pha to rise (ps)
        - Shift for +100 mV (ps)
      * - Landed, without holders
        - 140.3
        - +2.7
        - 208.1
        - +0.5
      * - First holders
        - 155.6
        - -5.6
        - 268.4
        - +5.3
      * - 0.42/0.2 NAND PMOS, 2.52 um xarm (not kept)
        - 144.1
        - +0.6
        - 245.3
        - +7.5

   The fall is back to the landed restorer's delay and supply shift. The rise is 23 ps faster than with the first holders but still 37 ps slower than landed, and it moves 7.5 ps for +100 mV, because xlow's gate (pull_n) is referred to VSS while xpull's drive is referred to VDD. At higher VDD xlow holds on longer against xpull. A 2/0.15 xlow with a 4/0.15 xlow_enable took the shift to 4.6 ps and the rise to 242 ps in the same decks, but it was not carried further, so it was not run on the coupling bench. That part of the review's second finding is not mended. At ff_hot, code 45, the rise takes 250 ps (first holders 275 ps, landed 170 ps) and the fall 173 ps.

   The lighter chain arms both edges earlier. These margins come from fixed-code scratch decks with the aggressor (extracted core, other blocks schematic).

   .. list-table:: Arming margins (scratch decks, extracted core, other blocks schematic)
      :header-rows: 1

      * - Corner, code
        - Rise armed before pha (ps)
        - Fall armed before phb (ps)
        - clk_late rises after phb falls (ps)
        - hold_n at the fall's mid-swing (V)
      * - ss_cold, 63 (first holders)
        - 31
        - 209
        - 626
        - 0.52 to 0.58
      * - ss_cold, 63
        - 289
        - 393
        - 444
        - 0.73
      * - ff_hot, 63 (first holders)
        - 114
        - 241
        - 414
        - 1.64 to 1.76
      * - ff_hot, 63
        - 243
        - 350
        - 303
        - 1.81 to 1.89
      * - ss_cold, 0 (first holders)
        - 729
        - 1136
        - 774
        - 1.30 to 1.40
      * - ss_cold, 0
        - 976
        - 1333
        - 578
        - 1.57

   The earlier release of xhigh costs overshoot. phb's rise reaches clk through xdown's gate-drain capacitance before xdown conducts, and with xhigh fading sooner, clk rises 31.5 mV above VDD at ff_hot, code 45, against 22.5 mV with the first holders (coupling bench, extracted core, other blocks schematic). The dip below VSS at ss_cold grew from 47.5 to 53.5 mV, because the wider xarm pulls pull_n down faster. Row clk_overshoot now misses at ss_cold and ff_hot, and signoff/pending lists both.

   On the way there, five versions failed (scratch decks at code 45):

   - A 0.84/0.15 PMOS on pha, with the same gate area as 0.42/0.3, released xhigh before phb rose. clk then left the rails by 55 and 64 mV in the quiet window at ss_cold, and by 122 and 104 mV in the coupled window.
   - A 0.42/0.15 PMOS with a 2.66 um xarm gave a 143.6 ps fall and a 239 ps rise at ss_cold, but 45.5 mV above VDD at ff_hot in the quiet window and 148 mV in the coupled window.
   - A 0.42/0.25 PMOS with a 2.38 um xarm left hold_n at 0.67 V at the fall's mid-swing at ss_cold, with a 147.7 ps fall.
   - A 0.42/0.15 PMOS keeper gated by delay3, meant to take phb's charge through the fall, moved the fall at ff_hot to 197 ps and its worst coupled period to 1.99 %.
   - xlow gated from pull_n through two inverters with a high threshold, so that it lets go before xpull conducts, cut the dip at the rise to 12 mV at ss_cold but slowed the rise to 281 ps at ss_cold and 273 ps at ff_hot, and clk rose 44 mV above VDD at ff_hot.

   The coupling rows for worst period and moved share do not tell the restorer with holders from the one without: the landed restorer passes both worst-period rows at every corner and the moved shares at ss_cold. Row coupling_excursion reads what the holders change, the largest excursion of clk above VDD or below VSS from the aggressor's start to the end of the bench. Its limit is what a static kit inv_4 gives on the bench's load, driven from 200 ps ramps as for the other coupling rows (scratch decks), which is 160 mV at tt, 142 mV at ss_cold and 145 mV at ff_hot. The landed restorer gives 235, 217 and 226 mV and fails it.

   .. list-table:: Coupling bench with the holders now, 5 fF (extracted core, other blocks schematic)
      :header-rows: 1

      * - Run
        - Corner, code
        - Rise worst, moved (%)
        - Fall worst, moved (%)
        - Overshoot (mV)
        - Excursion (mV)
      * - Coupling bench
        - tt, 45
        - 0.37, 7.0
        - 1.03, 10.5
        - 24.3
        - 97.0
      * - Coupling bench
        - ss_cold, 45
        - 0.23, 9.9
        - 0.72, 11.1
        - 53.5
        - 111.8
      * - Coupling bench
        - ff_hot, 45
        - 0.40, 4.2
        - 1.44, 14.0
        - 31.5
        - 107.1
      * - Scratch deck
        - ss_cold, 0
        - 0.21, 7.7
        - 0.67, 21.8
        - 31.6
        - 160.6
      * - Scratch deck, first holders
        - ss_cold, 0
        - 0.20, 7.8
        - 0.70, 25.6
        - 27.9
        - 110.7
      * - Scratch deck, landed restorer
        - ss_cold, 0
        - 0.16, 15.4
        - 0.68, 53.8
        - 78.7
        - 214.6
      * - Scratch deck
        - ss_cold, 63
        - 0.30, 8.4
        - 0.66, 10.1
        - 63.4
        - 133.6
      * - Scratch deck, first holders
        - ss_cold, 63
        - 0.31, 7.3
        - 0.79, 15.1
        - 65.1
        - 136.0
      * - Scratch deck
        - ff_hot, 63
        - 0.49, 4.5
        - 1.38, 11.7
        - 29.4
        - 95.9
      * - Scratch deck, first holders
        - ff_hot, 63
        - 0.53, 5.9
        - 1.37, 11.3
        - 15.5
        - 61.8

   At code 45 the first holders gave 69 mV of excursion at ss_cold and 56 mV at ff_hot, so the earlier release of xhigh gave back part of what they took. At code 0, ss_cold, an aggressor edge that lands while phb rises and xhigh has half let go (hold_n 1.19 V) lifts clk 160.6 mV above VDD, at the limit, and 21.8 % of the falling-edge periods move. The bench runs at code 45 only, so neither is a row.

   The fixed-code step deck at ss_cold (code 45, hold low, the calibrate bench's eight 100 mV supply steps, 25 ps largest time step, read with the step functions of diocal.measure, extracted core, other blocks schematic, scratch runs) shows the cost of the rise's supply shift:

   .. list-table:: Fixed-code supply steps, ss_cold, code 45 (scratch runs)
      :header-rows: 1

      * - Restorer
        - Worst period, rising edge (%)
        - Worst period, falling edge (%)
        - pha (%)
        - Settled delay shift for 100 mV up, rise and fall (ps)
      * - First holders
        - 0.835
        - 0.310
        - 0.312
        - +2.9, -0.75
      * - 0.42/0.2 NAND PMOS, 2.52 um xarm (not kept)
        - 0.936
        - 0.311
        - 0.312
        - +5.3, +4.9

   The settled shifts in this deck are read at a fixed threshold, so the fall now shows the 5 ps that clk needs to fall 100 mV further, which the first holders' fight had cancelled. The falling edge still deviates no more than the ring phase. The rising edge has 0.064 % left to the 1 % row of supply_step at ss_cold in this deck, against 0.165 % with the first holders. The calibrate bench at ss_cold (extracted core, other blocks schematic) confirms it: supply_step reads 0.969 % on the rising edge and 0.303 % on the falling edge with the new sizes, against 0.714 % and 0.328 % with the first sizes on the same tree, so the rising edge meets the 1 % row by 0.031 % only. The rise's supply shift must come down before the margin can be trusted.

   The startup bench gives 37.7 ns at ss_cold and 23.7 ns at ff_hot, against 21.9 and 21.3 ns with the first holders. At ss_cold the first full-swing edge of clk comes 25.6 ns later and the edges then follow at the same spacing, and the cause was not traced. The planted fault holder_through_fall.patch was rewritten for the new netlist lines. On a patched copy the coupling bench misses coupling_dev_fall at ff_hot (1.86 %) and meets it at tt (1.56 %), where the first sizes gave 1.88 and 1.84 %. With the fault clk no longer falls below 1.08 V at tt and 1.52 V at ff_hot, which no coupling row reads as such.

   Not run with the new sizes: the calibrate bench at tt and ff_hot, ``make crossings`` (so the pending supply-step entry at ss, -40 C, 1.62 V with low R and C still comes from the first sizes), the coupling bench at the crossings and the core bench. The restorer's load on pha was not estimated again.

The holders' final sizes
   The two sets of changes above were made side by side and then joined. Together they gave the rising edge 1.01 to 1.13 % of deviation under the supply steps at ss_cold, because the low holder still fought the pull-up. The sizes kept were chosen with the fixed-code step deck at ss_cold (code 45, the calibrate bench's eight 100 mV steps, 25 ps largest time step, with the x0 network) and the coupling bench, each variant a scratch run of the whole circuit (extracted core, other blocks schematic). Every variant has xdown below its enable with the 5.25 um dummy on delay3.

   .. list-table:: Variants of the joined holders (scratch runs)
      :header-rows: 1

      * - Variant
        - Step, rising edge, ss_cold (%)
        - Overshoot ss_cold, ff_hot (mV)
      * - Faster clk_late fall, xlow 5/0.15 with its enable on clk_n
        - 1.013
        - 28.2, 24.9
      * - The same, xlow_enable on its own inverter
        - 1.127
        - 27.6, 19.2
      * - The same with the 0.42/0.2 NAND PMOS and 2.52 um xarm
        - 1.017
        - 28.7, 30.8
      * - That, with xlow 2/0.15 and a 4/0.15 enable
        - 0.853
        - 27.1, 38.3
      * - First delay chain, xlow_enable on its own inverter, xlow 5/0.15
        - 0.924
        - 27.2, 17.9
      * - The same with xlow 2/0.15 and a 4/0.15 enable
        - 0.717
        - 25.8, 29.8
      * - The same with xlow 3/0.15 and a 6/0.15 enable (kept)
        - 0.780
        - 26.2, 23.6

   The kept restorer has the first delay chain (the faster clk_late fall is not needed once xlow_enable has its own inverter, because clk_n then drives the chain alone), xlow 3/0.15 on a 6/0.15 enable, and the NAND's 0.42/0.3 PMOS with xarm at 2.24/0.15. The 0.42/0.2 PMOS released the high holder in time at ss_cold, but with it phb's rise lifted clk 30.8 mV above VDD at ff_hot, so the high holder still overlaps the start of the fall at ss_cold (design review case 43), which costs the falling edge nothing measurable under the supply steps (0.306 % against 0.306 % on pha). At ff_hot, code 63 the clock runs at a steady period with the kept sizes (successive periods differ by 0.3 ps on average, fixed-code scratch run), where the first holders ran alternating periods at the top codes at ss, 125 C, 1.62 V. The planted fault holder_through_fall.patch leaves clk at 0.97 V in its low phase at tt, so it is aimed at the row clk_swing (46 % of VDD at tt, against at least 95 %).

Restorer load on two ring nodes
   The restorer's inputs load pha and phb by about 5.4 fF each at tt, 1.3 to 1.6 fF of it Miller charge from the swinging drain. The core puts a 4.6/0.15 NMOS with its drain on VSS on each of the other five nodes, which takes the same charge, so that the seven stages stay equal. That estimate was made for one 3.5/0.15 input on each node. With the holders, pha carries xarm (2.24/0.15) and the NAND's 0.42/0.15 NMOS and 0.42/0.3 PMOS, whose gate area equals xdown's 3.5/0.15 on phb, and every one of their drains swings. xdown's drain is now fall_tail, below xdown_enable, which follows clk down during the fall. The load was not estimated again.

Pushing at the corners
   With the sinks cascoded, DC sweeps of VDD from 1.62 to 1.98 V with VRING held put the ring current's pushing at 1.4 %/V at tt (code 35), 2.8 %/V at ss_cold (code 50) and 2.0 %/V at ff_hot (code 22). At ss_cold the unit source and its cascode share about 0.29 V between 1.62 V and VRING (1.33 V), so both sit at the edge of saturation. At ff_hot the same sweep with every group on gives 1.2 %/V, so the rest comes from the switched-off groups, whose 0.15 um cascodes leak at 125 C with a drain-induced barrier lowering that follows VDD. Longer switched cascodes (0.25 and 0.35 um) cut that leakage but raise the on-groups' gate-source voltage, which pushed their sources toward triode and made tt and ss_cold worse (2.6 and 5.1 %/V at 0.25 um). At ss_cold the mirror input sink is also short of drop: VBP sits at 0.35 V and the sink's cascode has 86 mV across it (DC operating point, schematic). The three notes that follow close these faults.

Search error from whole-edge counts
   Each window counts whole ring edges, so each of the two bracketing counts can be one count off. The logic then keeps the farther code when the two counts lie within about one count of 128, for example 127 and 129 with 512 MHz between codes 16 and 17, where the lower code wins the tie. A self-checking Icarus run of the logic against an event model (2,000 random ring laws, a scratch run outside the project made before the logic bench was built) found the farther code kept in 18 % of cases and a worst error of 1.52 % of 512 MHz. An ideal search with the same one-count resolution gives 18.9 % and 1.55 %, so the error belongs to the counting and not to the logic. The plan's estimate of half a step and one count (about 1.5 %) holds within that. The read of each count after its window closes is timed in the flow (section The logic missed setup at the slow corner).

The logic missed setup at the slow corner
   The stock flow (bench flow) times the ring clock at 1.2 ns and a count's read half a reference period (15.6 ns) after its gate closes, with the kit's ss_100C_1v60 Liberty and a 5 % derate. The first logic missed setup there by 3.64 ns, for two reasons. Its counters were nine ripple stages, which took 9.6 ns from the ring clock to the sticky top bit before 4.3 ns of read logic, and its first stage toggled through an XOR that took the gate as an enable, 1.42 ns against 1.2 ns. A toggle through an inverter alone fits (0.14 ns of slack in a scratch OpenSTA run), so the gate was moved from the toggle to the stage's clock. Each counter is now a two-stage ripple prescaler and seven upper bits counted synchronously on its second stage, which settle within three flop delays of the last ring edge. With the clock gate drawn as a latch and an AND gate, the latch alone took 0.84 ns in the 0.6 ns low phase, and the worst slack was -1.52 ns. With the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1, which the flow takes through its stock OPENROAD_CLKGATE map while the simulations use rtl/diocal_clock_gate.sv) the read paths met, and only the gate's own setup missed, by 0.14 ns, because the clock tree reaches the gate 0.27 ns before the synchroniser that drives it. The synchroniser's second stage then lost its reset, since a flop without one switches about 0.18 ns sooner, and every flow row was met with 0.05 ns of setup slack at the slow corner (``signoff sim signoff/diocal.toml flow``, routed). A review then timed the same routed logic with the kit's ss_n40C_1v60 Liberty, because the logic calibrates at -40 C too and the slow cells are slower there at 1.6 V. The read of a count into the bracket decision missed its 10 ns bound by 0.63 ns, and the paths at the ring rate missed by up to 0.05 ns at 1.2 ns. The bracket decision now compares the last window's count with two bounds that the odd window's count c sets when it is read (``128 - |c - 128|`` and ``128 + |c - 128|``), in place of two distances and their comparison. The flow builds the first prescaler stage as one kit flop whose inverted output feeds its input, so its toggle carries none of the stage's load. The flow now times ss_n40C_1v60 as well, with the ring clock at 1.5 ns, because the slowest ring tops out at 598.5 MHz (code 63 at ss_cold, dac bench), and the gate and clear crossings are bound to one ring period there. In the CI run every flow row is met, with 0.035 ns of setup slack at ss_100C_1v60 and 0.010 ns at ss_n40C_1v60. The logic bench and the reset test pass with the new counters and decision.

The reference watchdog missed timing at the ring rate
   The first watchdog counted ring periods since the last reference edge in a seven-bit binary counter on clk_ring. In the flow it missed setup by 1.38 ns at ss_100C_1v60 and by 1.46 ns at ss_n40C_1v60, because a reset flop's clock-to-output delay (0.86 ns) and the carry chain do not fit in a 1.2 ns ring period. The watchdog now runs on a half-rate clock from a toggle flop built like the first prescaler stage, and a six-bit LFSR counts 32 half-rate periods, so its next state is one XOR deep. The half-rate flops then missed removal by up to 1.06 ns against the half-rate edge of the ring edge that releases their reset. That edge never comes, because the same reset holds the divider, and the check is waived in the constraints. The divider's own clear then missed removal by 0.09 ns at ss_n40C_1v60 (0.75 ns of removal time). Releasing it from the falling ring edge missed recovery by 0.15 ns instead. The divider is now released at any phase, and a second reset synchroniser on falling half-rate edges releases the watchdog, so that a divider that starts an edge early or late reaches only that synchroniser.

The vctrl preset leaked into the loop filter
   The first preset was a five-transistor follower from vcal whose tail was switched off when hold fell, with its diode pulled to VDD. The fine bench at tt then read 0.93 nA into the vctrl pin at 0.9 V and 2.1 nA at 1.5 V, against 0.1 pA without the preset. The inverting input's drain is the output, so that device kept conducting from vctrl into the floating tail node, whose only way out is the leakage of the off tail switch. The follower is now symmetric (two PMOS diodes, a PMOS mirror to the output and a PMOS and NMOS mirror that sinks from it), so vctrl touches only the drains of xpo and xno, whose gates are pulled to VDD and VSS once hold falls. Its tail, still switched off, then floated and drifted for microseconds after release, and the fine bench read 0.6 to 0.87 nA at every corner, while an operating point with hold low gave 1.3 pA. Pulling the tail to VDD fixed the reading, but at release it kicked vcal by 87 mV and vctrl by 5.9 mV (calibrate bench at tt), through the pair's gates. The tail now keeps its 20 uA after release, so the tail node stays where the search left it. The supply current at tt rises from 1.024 to 1.046 mA (calibrate bench, extracted core, a scratch run of that revision, before the restorer change), and the pin current with hold low is 1.3 pA at tt and 21.9 pA at ff_hot (fine bench, extracted core).

The vctrl preset oscillated with nothing on the pin
   With only the pin on vctrl (about 0.1 pF), the symmetric follower oscillated between 0.70 and 1.12 V at tt (preset bench), because the unity-gain frequency of its input pair on that load lay above the poles of its PMOS mirrors near 200 MHz. A 1 pF MIM from vctrl to VSS inside the bias moves the unity-gain frequency to about 40 MHz, and a 10 mV step of vcal then gives no measurable overshoot at tt, ss_cold and ff_hot (preset bench). With a 0.13 pF MIM in its place, the same bench at ff_hot gave 35 % of overshoot. The MIM counts toward the shunt capacitor of a loop filter on vctrl.

The vctrl preset could not charge a large loop filter
   The follower sourced and sank at most its 20 uA tail. A loop filter of 5 pF, then 5 kohm in series with 90 pF (R2 C2 0.45 us), charged to 0 V and released after the search settled 511 mV below vcal at tt (scratch run of the bias and decoupling, 1.92 us of hold). A boost follower now runs beside it while hold is high, with a 240 uA tail and 0.35 um mirrors (datasheet, V_control preset). The same filter then settled 22.8 mV low. That residue belongs to the filter and not to the drive, because the series branch charges through R2 with its own time constant, and even a perfect drive on the pin leaves 0.9 V times exp(-1.92 us / 0.45 us), or 12.6 mV, from 0 V. The allowed filter is therefore bounded at 0.3 us and 110 pF, and the largest such filter settles within 6.1 mV of vcal at tt, ss_cold and ff_hot (preset bench).

The preset boost had a systematic offset
   With 1:1 mirrors of 0.25 um devices, the boost held vctrl 5.2 mV below vcal at tt and 6.5 mV below at ff_hot (scratch step runs, bias and decoupling). The sink side's mirror input and its PMOS source see drains about 0.3 V farther from their sources than the output devices, whose drains sit at vctrl, so the sink carried about 8 % more than the source. The mirrors went to 0.35 um, which alone left 3.7 to 4.6 mV, and the NMOS output device is drawn 22 um wide against 24 um for its input, which leaves -1.1 to -2.2 mV (preset bench).

The preset boost's outputs leaked into the filter
   The boost's output devices (50/0.35 and 22/0.35) cannot sit at the pin with their gates at the rails, so each is joined to vctrl through a switch that opens with hold. With both switches at 0.15 um the DC current into vctrl with hold low was 99 pA at 0.3 V and -50 pA at 1.5 V at ff_hot, against 22 and 15 pA for the hold follower alone (scratch operating points, bias and decoupling). A 0.5 um NMOS switch leaked more, -270 to -320 pA. After release the switches' inner nodes are now pulled beyond vctrl by weak devices, the PMOS side's to VSS and the NMOS side's to VDD, so each switch sits at a reverse gate drive, and the same operating points give -14 to -26 pA at ff_hot.

The preset boost's tail drifted after release
   In the first boost the tail stopped at release and its node floated. The fine bench then read 0.9 to 2.8 nA at the pin at tt and 1.0 to 3.3 nA at ff_hot, while operating points with hold low gave at most 26 pA. The floating node rises logarithmically while the pair's subthreshold current charges it, about 0.14 V/us 200 ns after release, and the vctrl device's gate couples that into the pin (about 15 fF). This is the failure of the first preset (note The vctrl preset leaked into the loop filter), and a pull-up would kick vcal and vctrl as it did there. A 2/0.15 switch now joins the boost's tail node to the hold follower's tail after release, whose 20 uA keeps running. Both pairs then share that current into their pulled-up drains, so the supply current after release does not change, and the fine bench reads 2.6, 3.6 and 25.1 pA at tt, ss_cold and ff_hot (extracted core), against 1.3, 1.9 and 21.9 pA for the hold follower alone in the CI run.

The supply-step window read a pushing level
   Once both clock edges were timed, the rising edge of the tt calibration deviated by 3.23 % after the last supply step, in the period that contains the start of the first pushing level, where vdd falls 180 mV to 1.62 V. The last step's window ended at that level change and kept every period that started before it. A step's window now keeps the periods that end within it, so the period that straddles the next change is read in the window of that change, or not at all after the last step. The rising edge of the same waveform then deviates by 1.20 % at most, against 0.66 % for the falling edge.

The output stack did not fit at ss_cold
   At the calibrated code (50) at ss_cold, VRING sat at 1.34 V and left 0.28 V for the unit source (vdsat 128 mV) and its cascode (vdsat 110 mV). The cascodes had -11 mV over saturation and the sources 55 mV, and code 63 reached only 567 MHz because VRING rises with the current (headroom bench and a fixed-code run, schematic). Both devices were moved toward weak inversion. The unit source became two 12/1.1 fingers (the same gate area at twice the W/L, vdsat 92 mV), the unit cascode two 4/0.25 fingers (vdsat 75 mV), and the stage MIM went from 60 to 45 fF. A ring node then needs less current for 512 MHz, so VRING sits 40 mV lower (1.30 V at ss_cold). The mirror input became 5.5 units wide (later 11 units on twice the current), which brings the unit to 8 uA and holds the supply current. VBC comes from a 50/1 diode, and at ss_cold the source keeps 61 mV and the cascode 72 mV over saturation (headroom table above).

Switched-off groups leaked into VRING at 125 C
   An off group's cascode had its gate at VDD and its source pulled up to VDD by its idle unit source. At ff_hot the group 6 cascode still passed 8.5 uA into VRING at code 20 (fixed-code run, schematic), and that leak follows VDD. Each group now has a dump cascode of its own size from its source node to VSS, driven in antiphase to the group cascode, so that every unit conducts at every code. An off group's source node stays at its on level, about 0.3 V below the off cascode's gate, which cuts that cascode off hard. The supply current no longer depends on the code, and it is 1.03 mA at tt with every unit conducting and the bias branches of the start-up note below (calibrate bench, schematic).

Dump gates on VBC
   With the dump gates pulled to VBC, a dump with about 1.4 V across it held its group's source node 62 mV (ss_cold) to 73 mV (tt) below the on level, because drain-induced barrier lowering lowers its threshold. The dump gates also added their charge to VBC at every carry. They now have their own bias, VBD, from a 20/1 diode on a 20 uA sink (at first 10/1 on 10 uA, see the start-up note) with 4.8 pF to VDD. VBD puts an off group's source node within 15 mV of the on level at tt, ss_cold and ff_hot (fixed-code runs, schematic).

A group's source floated as the group turned on
   With one driver per gate, the dump of a group that turned on was cut off before its group cascode conducted. At ff_hot the 31 to 32 carry let x6 rise to 1.94 V, the 32-unit source fell into triode, and its gate charge lifted VBP by 21 mV. The ring fell from 594 to 459 MHz for about 10 ns, and the dac bench read steps of -2.0 and 6.1 nominal steps there. The code buffer now asks for the cascode while either the bit or a copy delayed by four slow inverters is high, and for the dump while either is low, so each device turns on before the other turns off. At the same carry the frequency now moves monotonically from code 31 to code 32 at ff_hot, and VBP moves by less than 1 mV (carry run, schematic). What remains is a VBC rise of 17 to 18 mV from the group 6 cascode gate, which recovers with a time constant of about 20 ns. At ss_cold it leaves code 32 about 1 % low for the first 20 ns.

The tail sinks had no room for a cascode
   At ss_cold the fine-path pair's sources sit at 0.20 V, and the tail sinks' cascodes had 12 mV across them against a vdsat of 102 mV. The two saturation voltages alone added up to 0.23 V, so the cascodes were removed. A single 2/1 device kept 100 mV over saturation at ss_cold, and the 4/1 device at 8 uA that replaced it with the doubled branch keeps 74 mV (headroom table). The tail node follows VCAL and V_control, not VDD, so its output resistance sets only the fine-path gain. tune_up and tune_down at ss_cold rose from 5.6 % to 7.3 % and 6.9 % (calibrate bench, schematic).

The mirror input sink was short of drop
   VBP at 0.35 V left the mirror input sink's cascode 86 mV against a vdsat of 61 mV. The bottom devices of every mirrored sink went from 2 um to 1 um long at the same width, which lowers their vdsat from 135 to 98 mV, and the wider unit sources lift VBP to 0.41 V. The input sink's cascode now keeps 105 mV over saturation at ss_cold.

The VBC sink lost its room
   The 0.25 um cascodes have a higher threshold than the 0.15 um ones, so VBC must sit lower for the same split of the stack (0.33 V at ss_cold). The VBC sink's cascode then had 19 mV across it. The VBC sink became a single 40/2 device, which keeps 209 mV over saturation at ss_cold. Its output resistance lets VBC fall behind a 100 mV supply step by 1 mV, and the source nodes move by the same amount.

Supply-step tail
   The landed circuit gave 0.59 % at tt and 1.56 % at ss_cold, and after the stack was resized (still with 0.15 um cascodes) 1.06 % and 1.42 % (calibrate bench, schematic). Fixed-code scratch runs with a settled 100 mV step of 1 ns, each with one share removed by an ideal element of the scratch deck only, split the error at ss_cold (code 44) as below.

   .. list-table:: Shares of the supply step at ss_cold, code 44, before the fix
      :header-rows: 1

      * - Share
        - Seen as
        - Test
      * - VBP against its VSS side
        - VBP falls behind VDD by 0.6 mV at once and recovers with a time constant of about 40 ns, set by the input diode and about 18 pF on VBP. The sources turn that into 1.1 % of ring current (gm/I about 19 /V).
        - 1 nF from VBP to VDD removed the slow part. The peak fell from 1.3 % to 0.9 %, and 0.14 % was left after 20 ns.
      * - VBC against its VSS side
        - VBC falls behind by 1.0 to 1.2 mV.
        - 1 nF from VBC to VDD changed neither VBP nor the frequency.
      * - VRING
        - VRING jumps by 3.9 to 4.3 mV through the cascodes' drain junctions to their wells on VDD (about 250 fF against 8 pF), worth about 0.9 % for 5 ns.
        - 8 pF more on VRING cut the jump to 1.8 mV.
      * - Stack output resistance
        - With 0.15 um cascodes, drain-induced barrier lowering let the source nodes follow only 90 % of the step. The 10 mV left on a source raised its current by 0.35 % through its output conductance, and its gate-drain charge made up part of the VBP lag.
        - Holding the base group's source node at its level took 14 % off the VBP lag and a third off that group's current change.

   The charge that VBP lacks after a step (about 9 fC per 100 mV at tt) comes from the sink drain and wires (18 %), the mirror input's drain node (13 %) and the sources' drains (about 40 %). The rest was not traced. The cascodes went to 0.25 um, which keeps the source nodes within 1.5 mV of the step, VBP got 9.6 pF of MIM instead of 3.2 pF, and VRING 16 pF instead of 8 pF. With these the step was 0.55 % at tt and 0.83 % at ss_cold (calibrate bench, schematic), before the start-up note below doubled the mirror input branch. The VBP lag is still the largest share (0.44 to 0.48 mV at ss_cold). The section Supply-step shares takes its effect back at x0 instead of adding MIM on VBP.

The ring started late from a supply ramp
   With 9.6 pF of MIM on VBP, a 40 uA mirror input sink and a 10 uA VBD sink, the startup bench gave 96 ns at tt and no clock at all within 200 ns at ss_cold. While VDD ramps at 1.62 V/us, VBP and VBD follow it through their decaps, and a sink must carry the displacement current (about 37 uA for VBP) before it can pull its node down. The reference current ramps with the supply, so the 40 uA sink won only at the end of the ramp, and VBP then took about 200 ns to reach its level with the unit sources still off. The mirror input sink was doubled to 80 uA, the tails and the V_control pair with it (40 kohm degeneration), and the mirror input went to 11 units wide to keep the 8 uA unit. The VBD sink went to 20 uA. At ss_cold VBP now reaches its level during the ramp and the ring runs before the ramp ends (startup scratch run, schematic).

   Doubling the branch also doubled the sink's drain and the V_control pair's drains, which sit on VBP and on the mirror input's drain node, and the supply step at ss_cold rose from 0.83 % to 1.16 % (calibrate bench, schematic). The sink's cascode went back to 40 um and the pair to 10 um, which brought the step to 0.62 % at tt and 0.92 % at ss_cold with start-up still inside the ramp (calibrate and startup benches, schematic).

The forced code reached the search
   In the first cut of the modes, the search's next-code terms still read the logic's code output, which the force_en select now drives. force_code and force_en then reached the search registers, and the stock flow reported negative slack on those paths (``bash flow/run.sh``, a scratch run, figure not kept). The search now reads its own code (code_search) and only the outputs see the select, and the flow meets every slack (README, Logic flow).

The duty cycle was read at the whole run's threshold
   The calibrate bench read the duty cycle of clk at the middle of clk's levels over the whole run, and clk swings to 1.98 V on the pushing level at tt and at ss_cold. The calibrated window at tt was therefore read at 0.98 V on a 1.8 V clock, and at ss_cold at 0.99 V on a 1.62 V clock, and the pushing levels all at one threshold, so that the duty cycle's change with vdd came mostly from where the threshold sat in each swing. ``make calibrate``, which stops before the pushing levels, read 51.79 % at tt against 50.95 % in the CI run of revision 7acc4f5, which showed it. The duty cycle is now read at the middle of clk's own swing in each window (diocal.measure, with a known-answer test of a clock whose swing changes). The CI run of revision 3f42301 gives 51.80, 51.96 and 52.51 % at tt, ss_cold and ff_hot against 50.95, 50.53 and 52.51 %, and a change of 0.04, -0.16 and -0.13 points for 100 mV of vdd against 0.53, 0.25 and 0.59. ff_hot did not move, because its own supply is the run's highest level.

CI ran over its time aim
   The CI run of revision 7942380 (clean clone, empty HOME, 8 cores) took 2991 s against an aim of 25 minutes, with two scratch ngspice runs beside it for part of its time, and the CI runs of revisions 7acc4f5 and 3f42301 took 2248 s and 2081 s alone. The CI run of revision 4812e73 had taken 1796 s. In the 3f42301 run the benches' simulation time summed to about 226 minutes, of which the dac bench took 77, the calibrate bench 54 and the fine bench 31 (README, Use). The row pass kept eight runs busy for most of its 25 minutes, so the total sets the time. Runs are slower beside one another on this machine: the fine bench at tt took 180 s alone and about 280 s in the CI run of revision 7942380 (167 s in that of 3f42301), and a startup run took 89 s alone and 272 to 314 s beside the first of those runs. The following were tried in scratch runs of the CI decks at tt, and none was taken.

   - The calibrate bench was to be split, its tuning, supply-step and pushing windows into a bench of their own at the code that the logic leaves. The rows tune_up, tune_down, pushing, supply_step and idd read the figures calibrate.tune_up_pct, calibrate.tune_down_pct, calibrate.push_pct_per_v, calibrate.step_dev_pct and calibrate.idd_ma in the locked limits, so they must come from a bench named calibrate, and a bench of their own could not feed them. A bench that reran the search beside the first would also add CPU time, and the row pass is bound by the total. ``make calibrate`` stops after the calibrated read instead (targets/diocal_read.toml) and prints the calibrated frequency after about 7 minutes.
   - KLU in place of ngspice's sparse solver gave the same figures to six digits on the fine bench at tt, 194 s against 209 s (both with the .spiceinit that signoff writes, side by side). [spice] options reach every simulation, and KLU breaks .noise, which the model bench's jitter estimate uses, so it was not set.
   - A largest time step of 50 or 100 ps in place of 25 ps took the dac bench at tt from 457 s to 344 and 367 s (six runs side by side), and moved its smallest step from 0.846 to 0.771 and 0.797 nominal steps, with settle_steps (the two halves of a read window) from 0.07 to 0.22 and 0.32 nominal steps. The fine bench took 238 and 260 s against 298 s, and its hold-release step moved from 0.002 to 0.023 % at 50 ps. These runs were made without the .spiceinit that signoff writes (which sets ngbehavior=hsa), so they compare time steps with one another only: in that mode the fine bench read 506.63 MHz at code 32 against 503.86 MHz in CI. The dac bench's reads need the 25 ps step, and the gain was small, because the longer steps took more iterations each.
   - Halving the dac bench's read windows would cut about a quarter of its time, but the design notes (Settled reads) show why each code lasts 40 ns and each carry 80 ns, and that was not tried again.

   The rows and their samples stand. CI therefore stays above 25 minutes, and the project's aim is unmet; the README gives the time of each bench.

Crossings
---------

Each block's short benches (startup, fine, preset, coupling, dac) and the whole calibration were run at the eight crossings of the specification's ranges, with ``make -j8 crossings`` (``signoff sim crossings/diocal_crossings.toml BENCH --corner NAME``, extracted core, other blocks schematic) on the revision that CI then ran (209aa03). The 48 runs took about 45 minutes on 8 cores. They were not rerun after the start-up logic gained its modes, which changed no circuit but tie four more logic inputs low in the calibrate deck. The supply step and the coupling figures are read on both edges of clk. Every row holds at every crossing. The supply step on the worse edge is at most 0.75 % (ff, 125 C, 1.98 V with high R and C), and the thinnest margin is clk_overshoot at ss, -40 C, 1.62 V with low R and C, 28.7 mV against 30 mV. The loop filter on vctrl starts at 0.3 V in the calibrations, and nothing but the IP drives it before the calibrated read has closed.

.. list-table:: Crossings, extracted core
   :header-rows: 1

   * - Crossing
     - startup (ns)
     - DAC span (MHz)
     - DAC steps
     - fine tune up / down (%)
     - vctrl leakage (pA)
     - preset offset, settle low / high (mV)
     - coupling worst rise / fall (%)
     - coupling moved rise / fall (%)
     - overshoot, excursion (mV)
     - cal_freq (MHz, code)
     - tune up / down (%)
     - pushing (%/V)
     - supply_step rise / fall (%)
     - duty (%)
     - vctrl over the read (mV)
   * - ff, 125 C, 1.62 V
     - 23.7
     - 334 to 713
     - 0.83 to 1.23
     - 6.56 / 6.76
     - 31.1
     - -1.33, -5.8 / 2.2
     - 0.39 / 1.22
     - 7.6 / 11.4
     - 18.1, 62
     - 513.04 (27)
     - 6.86 / 6.64
     - 0.40
     - 0.66 / 0.44
     - 50.0
     - -3.3
   * - ss, 125 C, 1.62 V
     - 24.7
     - 304 to 645
     - 0.81 to 1.26
     - 6.52 / 6.48
     - 18.9
     - 0.16, -4.5 / 3.8
     - 0.44 / 1.08
     - 12.0 / 11.4
     - 18.8, 64
     - 514.20 (36)
     - 6.54 / 6.39
     - 0.62
     - 0.72 / 0.27
     - 50.1
     - -3.0
   * - ff, -40 C, 1.98 V
     - 24.3
     - 305 to 700
     - 0.88 to 1.16
     - 7.99 / 7.48
     - 4.0
     - -3.02, -6.3 / 1.2
     - 0.39 / 0.96
     - 4.5 / 9.0
     - 19.9, 67
     - 512.42 (31)
     - 8.18 / 7.33
     - 0.59
     - 0.47 / 0.47
     - 52.4
     - -3.4
   * - ss, -40 C, 1.62 V, R and C low
     - 26.3
     - 288 to 655
     - 0.82 to 1.18
     - 7.88 / 7.13
     - 2.8
     - -1.11, -5.3 / 1.9
     - 0.31 / 0.74
     - 9.5 / 12.0
     - 28.7, 94
     - 510.34 (36)
     - 7.92 / 6.99
     - 1.00
     - 0.69 / 0.30
     - 50.8
     - -5.6
   * - ff, 125 C, 1.98 V, R and C high
     - 24.3
     - 320 to 684
     - 0.83 to 1.25
     - 6.18 / 6.72
     - 25.7
     - -2.13, -6.2 / 3.1
     - 0.47 / 1.30
     - 7.3 / 10.2
     - 23.4, 105
     - 509.82 (30)
     - 6.28 / 6.68
     - 0.36
     - 0.75 / 0.68
     - 51.3
     - -2.9
   * - sf, -40 C, 1.98 V
     - 20.5
     - 276 to 641
     - 0.83 to 1.20
     - 8.17 / 7.68
     - 3.8
     - -3.52, -6.8 / 0.8
     - 0.23 / 0.76
     - 6.7 / 11.0
     - 18.3, 71
     - 512.26 (39)
     - 8.24 / 7.42
     - 1.00
     - 0.42 / 0.30
     - 52.6
     - -4.8
   * - fs, -40 C, 1.62 V
     - 28.6
     - 296 to 667
     - 0.86 to 1.17
     - 7.60 / 6.88
     - 2.9
     - -0.10, -4.2 / 2.9
     - 0.37 / 0.98
     - 10.6 / 11.7
     - 21.3, 80
     - 510.20 (34)
     - 7.62 / 6.81
     - 0.53
     - 0.71 / 0.46
     - 49.5
     - -3.1
   * - tt, 27 C, VDD 1.98 V, VDIG 1.62 V
     - 23.9
     - 304 to 669
     - 0.85 to 1.21
     - 7.30 / 6.99
     - 3.7
     - -2.13, -5.7 / 2.5
     - 0.26 / 0.88
     - 8.2 / 10.5
     - 21.9, 70
     - 509.01 (33)
     - 7.51 / 6.78
     - 0.50
     - 0.51 / 0.53
     - 52.0
     - -3.9



Settled reads
-------------

The first calibrate and dac benches read several figures before the bias nodes had settled. The dac bench read each code over its first 20 ns, while the 31 to 32 carry decays for about 50 ns, and the calibrate bench read pushing from levels that it entered together with a V_control step. Both benches were rebuilt (design review cases 18 to 21). Each dac code then lasted 36 ns, or 80 ns where the 8-unit group or a larger one switches, and was read over its last 16 ns. With the drawn core and the landed DAC, code 0 at ss_cold ran at 224 MHz (dac bench, extracted core), where a 16 ns window holds too few periods to be sure of a figure, so each code now lasts 40 ns and is read over its last 20 ns (carries still 80 ns). The calibrate bench reads the calibrated frequency within 64 reference cycles of reset release, holds V_control settled before the supply moves, and fits pushing over three supply levels of 400 ns, each read over its last 100 ns. The table compares the landed netlists under the old and the mended benches (calibrate bench, schematic).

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

The seven stages stand in one row at a 10.4 um pitch in the order 1 7 2 6 3 5 4. Stages 5 to 7 are mirrored, so the signal runs from left to right on a metal2 track above the row and returns on a track below it. In each stage the PMOS (six 5 um fingers, with its guard ring and well on VRING) is placed over the NMOS (two 4 um fingers), and the 4.2 um MIM lies over both, centred on the stage. A stage's input and output are metal3 spines at its two sides, 4.7 um from its centre. They keep the 1.34 um that the kit's rules ask between a MIM and unrelated metal3, and both stand about 1.2 um clear of the MIM's bottom plate. Each spine runs only between its outermost contacts, so it never crosses a track that it does not use. Every stage connection is 11.4 um long between its spines. The two connections between neighbouring stages (4 to 5 and 7 to 1) dip 0.5 um below their track to reach that length, with their legs halfway between two spines.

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

The table was extracted with the 4.75 um stage MIM of one intermediate revision. With the final 4.2 um MIM the same extraction gives 20.9 fF on pha and phb, 21.9 fF on n3, 21.6 fF on n4 to n6 and 21.1 fF on n7.

The MIM and device models are the same in the schematic and in the extracted netlist, so the schematic's estimate for a ring node is the 45 fF MIM, 10 fF of wire and the devices, and the drawn node carries 11.6 to 12.6 fF more. Part of it belongs to the MIM itself, because Magic gives its top plate wiring capacitance to VSS beside the device (3.8 fF with the earlier 5.5 um MIM, shown by an extraction with the top plate left unconnected). The rest comes from the spines, the track and the gate and drain straps of each node.

An extraction of the earlier wiring (full-height spines, the MIM 0.37 um off centre and the n3 dummy on stage 3) with the 4.75 um MIM gives 23.0 to 24.1 fF per node. Trimming the spines, centring the MIM and moving the n3 dummy take a further 1.1 to 1.7 fF off each node, most of it coupling between the spines of different nodes (4.8 fF to 3.5 fF on pha). The nodes differ by at most 0.96 fF. pha and phb carry no dummy and are the lowest. The restorer's wiring will add to them in the whole circuit. n4, n5 and n6, the inputs of the mirrored stages, couple about 0.45 fF less to VRING than the others.

The frequency shift that the drawing causes was measured on one intermediate revision of the circuit (the steering DAC with 45 fF stage MIMs), with the dac bench at tt on the schematic and with the extracted core. The ring nodes are no longer dominated by their MIM: each carries the 45 fF MIM, about 22 fF of extracted wiring and the devices' own charge, against 10 fF of wiring in the schematic's estimate.

.. list-table:: Frequency shift from the drawn core, one revision, dac bench at tt
   :header-rows: 1

   * - Figure
     - Schematic (10 fF wiring estimate)
     - Extracted core
     - Shift
   * - Code 0 (MHz)
     - 340.4
     - 280.8
     - -17.5 %
   * - Code 63 (MHz)
     - 745.5
     - 618.8
     - -17.0 %

At that revision code 63 reached 547 MHz at ss_cold on the extracted core, short of the 563.2 MHz that the reach row asks. The stage MIM was therefore sized on the extracted core and cut from 45 to 35 fF (4.2 um square), which gives 262 to 598 MHz at ss_cold, 303 to 667 MHz at tt and 347 to 742 MHz at ff_hot (dac bench, extracted core). On the final revision the shift is the same: the dac bench at tt gives 371.6 to 812.3 MHz on the schematic (``signoff sim signoff/diocal.toml dac --corner tt --schematic``) against 303.1 to 667.2 MHz with the extracted core (CI run), 18.4 % and 17.9 % slower. The plan expected a shift of a few percent from a MIM-dominated node. At the current density that 512 MHz needs, the MIM is about a third of the node, so the drawing's wiring moves the frequency by about a sixth.

Magic extracts every finger of a drawn device as a device of its own, so the extracted core held 259 transistors where the schematic has 26, and a dac run at tt took about 14 minutes against under 4 on the schematic. ``make layout`` therefore merges the fingers of each device in Magic's netlist (layout/merge_fingers.py), summing widths and junctions and keeping every extracted capacitor, and the whole-circuit configuration simulates that netlist. The dac bench at tt gave the same span from both netlists (280.78 to 618.85 MHz merged, 280.78 to 618.82 MHz unmerged, one intermediate revision) in about a quarter of the time.

The planted layout fault (stage 6's MIM drawn 3.95 um square instead of 4.2 um) builds only the GDS, with ``make build/layout/core.gds``. With ``make layout`` as its build, the fault failed to build at all, because that target also extracts the core and the extraction's own match refuses the faulty MIM, which signoff counts as no catch.

The core bench (bench/core.sp) feeds the drawn core alone at the code-0 operating point of the whole circuit at tt (281 uA into x0), with the restorer as its load, and ramps the supply in 100 ns. Its source values at x0 to x6 come from an operating point of the landed bias and DAC at code 0 (the base source's 55 uS and 568 fF, and 139 uS for each unit of an off group). The earlier DAC's values (26 uS, 96 fF and 108 uS) gave 42.5, 69.9 and 24.7 ns. The eighth full-swing edge of clk comes 47.5 ns after the supply settles at tt, 76.9 ns at ss_cold and 25.2 ns at ff_hot (``signoff run signoff/diocal_core.toml``, extracted, CI run).

Model
-----

The model (diocal/model.py) composes the oscillator from three block runs that the model bench (diocal/model_bench.py, bench model) makes at each corner with the same netlists as the other benches, the drawn core included:

- The bias and the DAC, with the code inputs held, drive the core's own group cascodes (taken from netlist/core.sp) into a source held at VRING. DC sweeps give the load current at codes 0, 1, 2, 4, 8, 16, 32, 63, 31 and 33, each at VRING of 0.7, 1.0 and 1.3 V. A least-squares fit gives the base current and the six group currents, and a common slope against VRING. Because every unit conducts at every code, the group currents add. The fit misses the runs' currents by at most 0.05 % at each corner's own supply and temperature, and by 0.13 % at 1.62 V and 125 C with the ff process.
- The same deck sweeps V_control from 0.3 to 1.5 V with hold low, at code 32, and the ratio to the held current is the fine path's law (monotone cubic between the 25 mV points). An ac run from V_control to the load current gives the fine path's bandwidth.
- The core with the restorer and the clock load is fed a staircase of seven currents from code 0 at 0.3 V to code 63 at 1.5 V, with 10 % to spare at both ends. Each level lasts 150 ns and is read over its last 50 ns. The two halves of each read agree within 0.013 %. The ring law is f = I / (7 C V_RING), with V_RING = a0 + a1 sqrt(I) + a2 I and C a quadratic in V_RING, fitted to the seven levels within 0.046 %.

The model's current settles V_RING and the DAC's current against each other, and its frequency is the ring law at that current. Supply and temperature enter through the same runs at the ends of the ranges: at the corner's supply over -40, 27 and 125 C, and at the corner's temperature over 1.62, 1.8 and 1.98 V, five sets in all. The model takes a quadratic through the three temperatures at the corner's supply, and scales it by the supply's quadratic ratio at the corner's temperature. The mixed term of supply and temperature is therefore not modelled. The bench takes about 2 CPU minutes at each corner.

The bench chooses the code with the logic's own search (the reference search of the logic bench) on the model's counts. A window at a random phase counts f times 250 ns on average, so the model takes the nearest whole number. It then runs the whole circuit at that code with hold high for 400 ns and reads the last 150 ns. The model and the transistors agree within 0.012, 0.018 and 0.007 % at tt, ss_cold and ff_hot, against the 1 % of the specification (CI run, extracted core). The model's codes, 33, 45 and 23, are those that the calibrate bench selects. A first version counted the whole periods that fit, half a count low on average, and leaned to the upper code of a bracket (34 at tt and 24 at ff_hot). A review showed that the logic keeps 23 at ff_hot in 85 % of random phases.

The plan expected 15 to 20 % of drift after a 27 C calibration, from V_RING following the PMOS threshold. The model gives 2.4 to 3.0 % at its worst end, under the 5 % stretch row. At the calibrated code's current, V_RING falls by 0.12 to 0.13 V from -40 to 125 C, which alone would raise the frequency by about 11 %, but the effective node capacitance rises by 5 to 7 % over the same range (129 to 137 fF at tt). The frequency therefore rises by 4.7 to 5.7 % across the whole range. The reference current was held constant, so a reference with its own temperature coefficient adds to this.

The jitter estimate is described in the datasheet (Period jitter). Its stage part rests on choices that can each move it by a factor of about two. The white noise current of a ring node is read where the ring's DC equilibrium holds every stage at its switching point on a seventh of the ring current, between 5 and 50 GHz, where the node's own noise dominates (about 4e-23 A2/Hz at tt). At that equilibrium V_RING is 1.55 V at tt against 1.15 V while the ring runs, and the effect of that difference was not measured. The density is scaled linearly to the mean ring current, although a device's thermal noise grows more slowly than its current in strong inversion, and integrated over the two stage delays in which that current gives a node its charge. The first version charged a node with twice the current over one stage delay, which gives half the stage figure (0.63 to 0.84 ps), and a review showed that this was the smaller of the two choices, so the larger is now kept. The current part counts flicker noise from 1 kHz. The restorer's own noise is in neither part. The noise run lists the thermal noise of each of the three res_high_po resistors (the reference, the pair's and the replica's degeneration) as a nonzero contribution, and the bench fails if one is missing or zero.

The planted model fault (tests/faults/fine_tail_width.patch) draws both tail sinks of the fine path at half their width. It halves the tail current, and the model's own rows catch it: the model then tunes by 3.75 to 3.97 % up and 3.26 to 3.60 % down at its code at the three corners, against at least 5 % (fault pass of the CI run).
