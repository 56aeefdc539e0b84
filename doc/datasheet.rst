Diocal datasheet
================

Diocal is a self-calibrating 512 MHz current-controlled ring oscillator for SKY130. A reference current sets the ring current through a cascoded PMOS mirror and a 6-bit current DAC, and the ring draws its supply only through that cascoded source, so the supply reaches the ring only through the source's output impedance. At reset release the start-up logic counts ring edges against a 32 MHz reference, searches the DAC code nearest 512 MHz and holds it. A degenerated NMOS transconductor on V_control then moves the frequency by about 7 % either way for a PLL. The clock output is a full-swing 1.8 V clock from a cross-coupled level restorer, whose rising and falling edges are each started from a ring phase by an NMOS. While the search runs, the IP holds V_control at the calibration reference, so that a loop filter on the pin starts there.

Block diagram
-------------

::

   VCTRL ---[Gm pair]--+      +--[replica pair, both on VCAL]   (hold selects which pair gets the tails)
   VCAL  --------------+------+
                       | fine current into the mirror input
   IREF --[NMOS sinks]--[PMOS input: source, cascode]--VBP,VBC,VBD--[decap to VDD]
                                                     |VBP          |VBC,VBD
   code[5:0] --[buffers]--> [dac: base + 6 groups, dumps] --x0..x6--> [core: group cascodes, 7 stages, MIM, VRING decap]
                                                                                 | two adjacent phases
   CLK_REF, RST_N --> [start-up logic] <-- clk --[restorer]<-------------------'
                         |--> code[5:0], hold, done

The DAC has a base of 36 units and binary groups of 1 to 32 units of 8 uA. Every unit conducts at every code, and a group that is off is steered into a dump, so the bias sees the same load at every code. Each group's cascode in the core is also its switch. The ring has seven current-fed stages, each loaded by a 35 fF MIM, and VRING is decoupled by 16 pF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - vdig
     - supply
     - 1.62 to 1.98 V
     - logic supply, for the start-up logic and its boundary buffers
   * - vss
     - ground
     -
     -
   * - iref
     - in
     - 20 uA into the pin
     - reference current; the pin sits near 1.0 V
   * - vcal
     - in
     - 0.9 V
     - calibration reference of the fine path
   * - vctrl
     - in
     - 0.3 to 1.5 V
     - fine control, from the PLL's loop filter
   * - clk_ref
     - in
     - 32 MHz
     - calibration reference
   * - rst_n
     - in
     - active low
     - starts a calibration on its rising edge
   * - pd
     - in
     - logic level
     - power-down request to the logic: code and done are kept and hold is raised (the analog power-down is not built yet, see Modes)
   * - cal_req
     - in
     - logic level
     - a rising edge starts a new calibration without a reset
   * - force_en
     - in
     - logic level
     - applies force_code in place of the calibrated code
   * - force_code[5:0]
     - in
     - logic level
     - the code applied while force_en is high
   * - clk
     - out
     - full swing on vdd
     - oscillator output, both edges timed
   * - done
     - out
     - logic level
     - high once the code is held
   * - code[5:0]
     - out
     - logic level
     - the held DAC code
   * - ref_lost
     - out
     - logic level
     - high while clk_ref has stopped, from the ring clock's watchdog
   * - range_low
     - out
     - logic level
     - the kept code is 0 and still ran above 512 MHz
   * - range_high
     - out
     - logic level
     - the kept code is 63 and still ran below 512 MHz

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, vdig
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - iref
     -
     - 20
     -
     - uA
   * - vcal
     -
     - 0.9
     -
     - V
   * - vctrl
     - 0.3
     -
     - 1.5
     - V
   * - clk_ref frequency
     -
     - 32
     -
     - MHz
   * - Load on clk
     -
     - one sky130_fd_sc_hd__clkbuf_4 input and 20 fF
     -
     -
   * - vdd and vdig rise time, from 0 V
     - 1
     -
     -
     - us
   * - rst_n low time
     - 100
     -
     -
     - ns

rst_n must stay low for at least 100 ns, the time that every bench gives it. When hold rises, the preset's boost tail gate is connected to the reference's gate node and takes charge from it, which disturbs the bias for about 90 ns at ss_cold, and a shorter reset would open the first window of the search on that disturbance.

At power-up, vdd and vdig must rise in 1 us or longer, as in the startup bench, and rst_n must stay low for at least 100 ns after they have reached their final value. VBP is decoupled to vdd, so a faster rise carries it up with vdd and the ring starts late. A search released before the ring runs reads a wrong first bit, and a 10 ns rise with rst_n released 100 ns after it calibrates outside +-3 % at ff_hot (scratch run of the whole circuit with the extracted core and the logic in the loop, not kept in the project).

The figures below were simulated with iref from a source of 5 Mohm and 0.5 pF, vcal through 10 kohm, vctrl on a loop filter that nothing but the IP drives during the calibration (and through 10 kohm in the fine bench), and clk_ref and rst_n from kit buffers with 1 ns edges.

Calibration
-----------

While rst_n is low, the code is 32, hold gives the fine path's tails to the replica pair on vcal (so the frequency is that of vctrl = 0.9 V) and the ring runs. On the rising edge of rst_n the logic counts ring edges over windows of eight reference periods (250 ns, 128 counts at 512 MHz). It decides one code bit per window, from bit 5 down, then measures the other code of the final bracket and keeps the code whose count is nearer 128, the lower one on a tie. It then releases hold and raises done.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles from the rising edge of rst_n
   * - two-stage reset synchroniser
     - 2
   * - first window, code 32
     - 8
   * - five windows for bits 4 to 0 and one for the other bracket, each starting when its code is applied
     - 6 x 8.5
   * - done rises, hold is released
     - 61.5 (61.63 in the calibrate bench, at most 62.49 over the logic bench's phases)

One count is 0.78 % of 512 MHz. Each window's count can lie up to one count from the ring's own, so the kept code can lie up to about two counts (1.6 % of 512 MHz) farther from 512 MHz than the best code. Over the logic bench's 74 cases the kept code was never more than 0.28 % of 512 MHz worse than the best one (logic bench, CI run). A ring that never starts gives code 63. Asserting rst_n again restarts the search, and so does a rising edge of cal_req without a reset (Modes).

V_control preset
----------------

While hold is high (rst_n low, the search, and a search stopped by a lost reference) the bias drives vctrl to vcal, so that a loop filter on vctrl, which nobody else drives during the search, starts from the calibration point when hold falls at done. Once hold falls the drive lets go. A pass gate from vcal cannot serve, because at ss_cold neither of its devices conducts at 0.9 V with a 1.62 V gate drive.

The drive is two followers in parallel, each a symmetric amplifier in unity gain. The hold follower has an NMOS pair (10/0.5) on vcal and vctrl with a 20 uA tail from the reference, two PMOS diodes, a PMOS mirror that sources into vctrl and a PMOS and NMOS mirror that sinks from it. It sources or sinks up to 20 uA. The boost follower runs only while hold is high. It has the same structure with a 240 uA tail (12 times the reference), an NMOS pair of 40/0.25 and mirrors of 0.35 um devices, whose poles lie above 1 GHz, and it drives the pin through two output switches. Its NMOS output device is drawn 22 um wide against 24 um for its mirror input, which cancels most of the offset that the unequal drain voltages of the two sides would leave. While both run, the boost sets the pin.

When hold falls, the output gates of both followers are pulled to vdd and vss, the boost's tail gate is pulled to vss and its output switches open. The inner node of each switch is then pulled beyond vctrl by a weak device (the PMOS switch's to vss, the NMOS switch's to vdd), so both switches are held off with a reverse gate drive. The hold follower's tail keeps its 20 uA after release and the boost's tail node joins it, because a tail node that moves or floats couples into vctrl and vcal through the pairs' gates. The boost adds about 0.45 mA to the supply current while hold is high and nothing after release. A 1 pF MIM from vctrl to vss inside the IP keeps the drive stable with nothing else on the pin. It counts toward the filter's shunt capacitor C1.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - Current sourced into a pin held at 0.3 V (0 V within 1 %), hold high
     - 212
     - 172
     - 238
     - uA
     - scratch operating points, bias and decoupling schematic
   * - Current sunk from a pin held at 1.5 V (vdd within 3 %), hold high
     - 247
     - 222
     - 268
     - uA
     - scratch operating points, bias and decoupling schematic
   * - vctrl against vcal while driven, nothing on the pin
     - -1.89
     - -1.11
     - -2.11
     - mV
     - preset bench, CI
   * - Overshoot on a 10 mV step of vcal, nothing on the pin
     - 5.2
     - 3.5
     - 6.2
     - %
     - preset bench, CI
   * - Overshoot on a 10 mV step of vcal, largest allowed filter
     - 0.06
     - 0.06
     - 0.06
     - %
     - preset bench, CI
   * - Largest allowed filter from 0 V: vctrl against vcal once settled after release
     - -5.7
     - -5.3
     - -6.1
     - mV
     - preset bench, CI
   * - Largest allowed filter from vdd: vctrl against vcal once settled after release
     - 2.0
     - 1.9
     - 3.1
     - mV
     - preset bench, CI
   * - vctrl against vcal just before release, bench filter from 0.3 V
     - -2.1
     - not run
     - not run
     - mV
     - calibrate bench, extracted core, scratch run of an earlier revision
   * - vctrl step at hold release (charge injection), bench filter
     - 9.0
     - 5.0
     - 9.4
     - mV
     - calibrate bench, extracted core, CI
   * - vctrl against vcal over the calibrated read, bench filter from 0.3 V
     - -3.9
     - -5.5
     - -3.3
     - mV
     - calibrate bench, extracted core, CI
   * - Current into vctrl with hold low, largest over 0.3 to 1.5 V
     - 2.6
     - 3.5
     - 25.1
     - pA
     - fine bench, extracted core, CI

CI is the CI run of revision 3f42301 (Electrical characteristics, Sources). The source and sink currents come from scratch operating points, and vctrl just before release from a scratch calibrate run at tt of the revision before the holders; neither was rerun at ss_cold or ff_hot. The preset bench simulates the bias and decoupling from their schematics, and the fine and calibrate benches the core from its extraction and every other block from its schematic. The preset bench drives each copy of the bias from its own 10 kohm vcal source and releases hold 1.92 us after time zero, the search alone, with no reset time counted. Its settling figure is vctrl against vcal averaged from 300 to 400 ns after release, when the filter has shared its charge. The calibrate bench's filter is 60 kohm in series with 10 pF, and 1 pF across, charged to 0.3 V at time zero (1.5 V in ``make calibrate-vctrl-high``). Its step at release is the line through vctrl from 3 to 8 ns after done, taken back to done, against vctrl from 3 to 1 ns before it, so that the filter's own relaxation is not counted. The step comes from the channel charge of the boost's output switches and from the boost's tail node, which rises to the hold follower's tail and couples through the vctrl device's gate, together about 18 fC on the pin's 2 pF. It was 1.9 mV with the hold follower alone (CI run of revision 339614e, before the boost). Shared over the bench filter's 12 pF it is about 1.5 mV, and over the largest allowed filter about 0.2 mV. The current with hold low comes from the held-off output devices and switches, and a PLL's charge pump of some microamperes cancels 25 pA with a static phase error of a few ppm of a reference period.

Allowed loop filter
~~~~~~~~~~~~~~~~~~~

The filter is C1 from vctrl to vss beside R2 in series with C2. The drive holds the pin itself, but the series branch charges through R2 with its own time constant, and after release the pin relaxes to the charge average of the capacitors. A branch that starts a swing V away from vcal therefore leaves V times C2 / (C1 + C2) times exp(-T / (R2 C2)) even with a perfect drive, where T is the time that hold is high (61.5 reference cycles, 1.92 us, after a short reset). From 0 V (a swing of 0.9 V) that is up to 12.6 mV at 0.45 us and 1.5 mV at 0.3 us, and from 1.98 V 15.2 mV and 1.8 mV. The drive first slews the filter's whole charge at up to about 240 uA, which takes about 0.5 us of the search at 110 pF from 1.98 V. A filter within both bounds below settles within 10 mV of vcal from 0 V and from vdd at every corner.

.. list-table::
   :header-rows: 1

   * - Bound
     - Limit
   * - R2 C2
     - at most 0.3 us
   * - C1 + C2, the charge (C1 + C2) times the swing
     - at most 110 pF, 119 pC from vdd at 1.98 V and 99 pC from 0 V

The largest allowed filter, 10 pF beside 3 kohm in series with 100 pF, settles within 6.1 mV of vcal from 0 V and from vdd at tt, ss_cold and ff_hot (preset bench, CI, bias and decoupling schematic, own rows preset_settle_low and preset_settle_high, within +-10 mV), and the pin is within 10 mV of vcal 0.80 to 1.06 us after the start. Filters at the corners of the bounds stay closer (scratch runs with 1.92 us of hold, bias and decoupling schematic): 5 pF through 60 kohm with no C1 from 1.98 V at ff_hot settles 1.8 mV above vcal, 100 pF beside 30 kohm in series with 10 pF from 0 V at ss_cold 1.4 mV below, and 110 pF through 1 kohm 2.0 mV below from 1.98 V at ff_hot and 1.0 mV below from 0 V at ss_cold. With 10 pF beside 2 kohm in series with 150 pF (R2 C2 0.3 us, 160 pF) the error from 1.98 V at ff_hot reached 9.7 mV (scratch run, before the change to the boost's tail at release), which sets the charge bound with some margin. ``make calibrate-filter-large`` runs the calibration at tt, until the calibrated read closes, with the largest allowed filter discharged to 0 V. In a run of the whole calibrate bench with that filter (a scratch run of the revision before the holders) the calibration keeps code 33 and reads 508.29 MHz, vctrl sits 2.4 mV below vcal just before release, steps by 1.7 mV at release and reads 6.2 mV below vcal over the calibrated read, and idd is 1.110 mA (calibrate bench, extracted core). The calibrate bench's own filter (0.6 us) lies outside the bound. By the residue above it settles about 18 mV below vcal from 0.3 V, but the calibrated read closes 83 ns after done, before the pin has relaxed, and sees -3.9 mV at tt (CI). A longer reset before the search gives the branch more time.

vcal draws no DC current, since it drives only gates (the fine pair, its replica and the two followers). At release the followers' diode nodes rise to vdd and the boost's tail node moves to the hold follower's tail, which kicks vcal through the pairs' gate capacitance by 52 to 70 mV for a few nanoseconds (preset bench, 10 kohm source) and by 73 mV in a calibrate run at tt of an earlier revision (scratch run), and vcal settles through its source impedance. The hold follower alone gave 34 to 55 mV (calibrate bench, CI run of revision 339614e, before the boost). With a 100 kohm source at tt, vctrl read 16 mV below vcal over the calibrated read, against 8.7 mV with 10 kohm (calibrate bench at tt with ``--at vcal_r=100k`` and without it, scratch runs on the revision before the restorer change and before the boost).

Lost reference
--------------

A watchdog on the ring clock watches clk_ref. It samples clk_ref at half the ring rate through a two-flop synchroniser, and every change of the sampled level, on either edge of clk_ref, restarts its count. When 64 ring periods pass with no change, ref_lost rises, so a reference stuck high and one stuck low are both caught. Sampling and synchronisation put the rise 64 to 70 ring periods after the last reference edge. The bound is set by the fastest ring, which runs 742 MHz at code 63 at ff_hot. Even at 900 MHz a ring runs no more than 14 periods in half a reference period, so a running reference never trips the watchdog. At the slowest ring (262 MHz at code 0, ss_cold) the bound lasts about 245 ns.

.. list-table::
   :header-rows: 1

   * - clk_ref stops
     - code
     - hold
     - done
     - ref_lost
   * - before the release of rst_n
     - 32
     - high
     - low
     - high from about 70 ring periods after the release
   * - during a search
     - 32
     - high
     - low
     - high
   * - after done
     - the held code
     - low
     - high
     - high

During a search, ref_lost resets the reference side of the logic asynchronously, as rst_n low does, because a stopped clk_ref cannot clock it. The code returns to 32, hold stays high (the fine path stays on its replica pair and the frequency is that of vctrl = 0.9 V) and done stays low. When clk_ref returns, ref_lost falls within six ring periods of its first edge, and the search restarts from code 32 through the reset synchroniser, as after a reset release. rst_n does not need to be asserted. After done, the held code, hold and done do not move. ref_lost still rises as a flag for the chip and falls when clk_ref returns. rst_n low clears ref_lost. A ring that never starts leaves the watchdog without a clock, so ref_lost then stays low.

Modes
-----

The start-up logic serves four modes beside the calibration from reset: power-down, a new calibration on request, a forced code, and the range flags. pd and cal_req pass two-flop synchronisers on clk_ref, so they act only while clk_ref runs. force_en acts on the outputs at once and needs no clk_ref edge, so that a production tester can set a code with no reference. force is a keyword of SystemVerilog, so the input is named force_en.

.. list-table:: Outputs of the start-up logic in each mode (cycles are reference cycles)
   :header-rows: 1

   * - Mode
     - code
     - hold
     - done
     - range_low, range_high
   * - rst_n low (force_en low)
     - 32
     - high
     - low
     - low
   * - search
     - the search's codes
     - high
     - low
     - low
   * - calibrated
     - kept code
     - low
     - high
     - from the kept code
   * - pd high after done
     - kept code
     - high from 2.5 to 3.5 cycles after pd rises
     - high
     - kept
   * - after pd falls, done high
     - kept code
     - high until 64.5 to 65.5 cycles after pd falls
     - high
     - kept
   * - pd high during a search
     - 32, the search held in reset
     - high
     - low
     - low
   * - force_en high
     - force_code
     - high
     - low
     - low
   * - cal_req rising, pd and force_en low
     - 32, then a new search
     - high within 3 cycles
     - low within 3 cycles
     - low

After a power-down the logic keeps hold high for 64 more cycles, about as long as a search, so that the V_control preset brings a loop filter that drooped in sleep back to vcal before the PLL takes over, as after a calibration. The PLL must keep its charge pump off while hold is high. A search interrupted by pd or force_en restarts from code 32 once both are low. A force_en that ends after done returns the kept code, done and range flags at once, and hold falls with it, since the preset has run throughout. A cal_req that arrives while pd or force_en is high is kept and served once both are low. One that arrives while a search is held by pd or force_en is dropped, because that search restarts anyway. A cal_req held high through the release of rst_n is not taken for a request. rst_n low clears every flag and a kept request, and force_en still selects force_code while rst_n is low.

range_low is raised when the kept code is 0 and its count was above 128, so even the slowest code runs above 512 MHz. range_high is raised when the kept code is 63 and both of its counts (the search measures code 63 twice) were below 128. A count of exactly 128 raises neither. The flags are set with done and cleared when a new search starts.

The watchdog runs on the ring clock, so ref_lost keeps its value while the ring is stopped. The analog blocks have no power-down yet: pd reaches the logic only, and the ring keeps running and drawing its supply while pd is high. The analog power-down (every branch off, clk held low with no runt pulse on entry or exit), its bench and the behaviour of the iref, vcal and vctrl pins in power-down are listed as not built in signoff/pending. The logic bench checks each mode and their overlaps against its own model of the logic (README, Start-up logic).

Clock output
------------

Each edge of clk is started by one NMOS on a ring phase: pha pulls the pull-up's gate down for the rise, and phb pulls clk down for the fall, each through an enable that the restorer's own delay chain switches three or four inverter delays after the previous edge. No stage on vdd lies in either timed path, so both edges follow the ring and not the supply. Between its edges clk is driven by a holder. A 4/0.15 PMOS holds it high from two inverter delays after the rise until pha falls, a ring stage before the fall, and a 3/0.15 NMOS stack holds it low from the fall until pha starts the next rise. Charge that neighbouring logic couples onto clk therefore drains within about 100 ps, and the drivers' own channel charge does not leave clk beyond the rails.

A logic net coupled onto clk still moves an edge when its own edge lands during one of clk's edges, which take up to 280 ps at ss_cold (90 to 10 %). A static kit inverter that drives the same load with edges of the same rate is moved as much. The coupling bench runs the whole circuit at code 45 with a kit buf_2 on vdig driven by a 97.3 MHz square with 100 ps edges and coupled onto clk through 5 fF, and compares each single period with the quiet clock's.

.. list-table:: Clock output, whole circuit, extracted core
   :header-rows: 1
   :widths: 44 9 9 9 8 21

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - Worst single period on the rising edge with the logic net coupled, against the quiet period
     - 0.35
     - 0.32
     - 0.48
     - %
     - coupling bench, CI
   * - Worst single period on the falling edge with the logic net coupled
     - 0.89
     - 0.69
     - 1.42
     - %
     - coupling bench, CI
   * - Periods moved by more than 0.1 %, rising edge
     - 7.0
     - 9.9
     - 7.3
     - %
     - coupling bench, CI
   * - Periods moved by more than 0.1 %, falling edge
     - 9.3
     - 11.8
     - 13.5
     - %
     - coupling bench, CI
   * - clk beyond vdd or vss in steady running, the larger
     - 19.7
     - 26.2
     - 23.6
     - mV
     - coupling bench, CI
   * - clk beyond vdd or vss while the logic net switches, the larger
     - 72.2
     - 66.3
     - 97.5
     - mV
     - coupling bench, CI
   * - Swing of clk, lowest to highest sample, in % of vdd
     - 101.9
     - 102.4
     - 102.3
     - %
     - coupling bench, CI
   * - Duty cycle of clk (high time at the middle of its swing), calibrated
     - 51.8
     - 52.0
     - 52.5
     - %
     - calibrate bench, CI
   * - Change of the duty cycle for 100 mV of vdd
     - 0.04
     - -0.16
     - -0.13
     - points
     - calibrate bench, CI
   * - Largest period deviation after a 100 mV vdd step, rising edge
     - 0.46
     - 0.80
     - 0.57
     - %
     - calibrate bench, CI
   * - Largest period deviation after a 100 mV vdd step, falling edge
     - 0.46
     - 0.33
     - 0.72
     - %
     - calibrate bench, CI

The limits of the own coupling rows (at most 1.7 % for a single period and 18 % of periods moved, on each edge) and of clk_overshoot (30 mV) come from a static kit inv_4 that drives the same load from 200 ps ramps, which the coupling bench's aggressor moves by up to 1.67 % and 17.6 % at ss_cold and leaves up to 47 mV beyond the rails (scratch decks, design notes). The coupling bench runs code 45 at every corner, which puts the ring at 512 MHz at ss_cold and above it at tt and ff_hot, so its figures at tt and ff_hot are taken above 512 MHz. The duty cycle and the supply steps are read from the calibrate bench at the calibrated code.

Electrical characteristics
--------------------------

Minimum, typical and maximum over the three sign-off corners: tt (1.8 V, 27 C, nominal passives), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). The typical figure is the tt corner's. The source column names the run and its view.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Calibrated frequency
     - 509.96
     - 509.96
     - 511.99
     - MHz
     - calibrate bench, extracted core, CI
   * - Calibration time, rst_n to done
     - 61.63
     - 61.63
     - 61.63
     - cycles of clk_ref
     - calibrate bench, extracted core, CI
   * - Selected code
     - 23
     - 33
     - 45
     -
     - calibrate bench, extracted core, CI
   * - Frequency at code 0
     - 262.6
     - 303.9
     - 348.3
     - MHz
     - dac bench, extracted core, CI
   * - Frequency at code 63
     - 599.3
     - 668.3
     - 743.0
     - MHz
     - dac bench, extracted core, CI
   * - Mean code step (tt), in % of 512 MHz
     -
     - 1.13
     -
     - %
     - dac bench, extracted core, CI
   * - Smallest and largest code step, in mean steps
     - 0.83
     -
     - 1.21
     -
     - dac bench, extracted core, CI
   * - Smallest and largest code step, 8 mismatch samples at tt, in mean steps
     - 0.81
     -
     - 1.31
     -
     - dac bench, extracted core, CI
   * - Frequency rise at vctrl = 1.5 V
     - 7.02
     - 7.24
     - 7.55
     - %
     - calibrate bench, extracted core, CI
   * - Frequency fall at vctrl = 0.3 V
     - 6.71
     - 7.04
     - 7.04
     - %
     - calibrate bench, extracted core, CI
   * - Kvco at vctrl = 0.9 V
     - 74.7
     - 77.4
     - 81.2
     - MHz/V
     - model, CI
   * - Fine-path bandwidth, vctrl through 10 kohm to ring current
     - 5.68
     - 5.95
     - 6.12
     - MHz
     - model (ac run of the bias and DAC), CI
   * - Static supply pushing, 1.62 to 1.98 V
     - 0.49
     - 0.51
     - 0.90
     - %/V
     - calibrate bench, extracted core, CI
   * - Largest period deviation after a 100 mV vdd step, 1 ns edges, the worse of the two edges
     - 0.46
     - 0.46
     - 0.80
     - %
     - calibrate bench, extracted core, CI
   * - Largest period deviation after a 100 mV vdd step, rising edge
     - 0.46
     - 0.46
     - 0.80
     - %
     - calibrate bench, extracted core, CI
   * - Largest period deviation after a 100 mV vdd step, falling edge
     - 0.33
     - 0.46
     - 0.72
     - %
     - calibrate bench, extracted core, CI
   * - Change of the duty cycle for 100 mV of vdd
     - -0.16
     - 0.04
     - 0.04
     - points
     - calibrate bench, extracted core, CI
   * - Duty cycle of clk, at the middle of its swing
     - 51.8
     - 51.8
     - 52.5
     - %
     - calibrate bench, extracted core, CI
   * - Analog supply current (tt only)
     -
     - 1.153
     -
     - mA
     - calibrate bench, extracted core, CI
   * - Start-up, supply final to the 8th clock edge, code 0, from a 1 us ramp of vdd, vdig and iref
     - 23.6
     - 24.1
     - 37.8
     - ns
     - startup bench, extracted core, CI
   * - Period jitter, rms (an estimate)
     - 1.80
     - 1.92
     - 2.05
     - ps
     - model, from .noise, CI
   * - Frequency drift over -40 to 125 C after a 27 C calibration
     - 2.40
     - 2.97
     - 2.97
     - %
     - model, CI

Every row of the specification is met at every corner in the CI run, and at the eight crossings of the ranges (``make crossings`` on revision 209aa03, before the logic's modes, design notes, Crossings). In the CI run the thinnest margin of a locked row is the supply step at ss_cold, 0.80 % on the rising edge against 1 %, and idd at tt, 1.153 mA against 1.2 mA. At the crossings the supply step reads at most 0.75 % on the worse edge.

Sources: CI is ``bash .ci/run`` on a clean clone of revision 3f42301 with an empty HOME, whose ``signoff run signoff/diocal.toml`` simulates the whole circuit in ngspice with the core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. Later commits change only documents and signoff/pending. The model figures in this table come from the CI run's model bench, whose fit uses block runs with the same netlists, and which agrees with a run of the whole circuit at the model's code within 0.03 % at every corner. The records behind the curves below (records/, ``make records``) were written on the revision before the V_control preset, the two-edge restorer and the 12.8 pF on VBP, and were not regenerated. On revision 3f42301 the model bench picks the same codes as those records.


Frequency against code
----------------------

.. image:: f_code.png

The step between codes is 0.84 to 1.22 mean steps at every corner, and the frequency rises at every code (model, ``make records``, records/linearity.csv). The curve bows because the frequency goes roughly as the ring current to the power 0.8. The largest deviation from the straight line through codes 0 and 63 is 2.3 to 2.9 mean steps. The DAC reaches at least 10 % beyond 512 MHz at both ends at every corner, so a reference current about 10 % off still calibrates.

Fine control
------------

.. image:: f_vctrl.png

The frequency against vctrl at the calibrated code, with Kvco dashed, comes from the model (``make records``, records/f_vctrl.csv). Kvco is 75 to 81 MHz/V at vcal and stays between 58 and 81 MHz/V from vcal up to 1.3 V. Below vcal it rises to a peak of 99 to 156 MHz/V between 0.65 and 0.75 V and then falls to almost nothing below 0.5 V, where the vctrl pair carries the whole tail current. The fall of 6.9 to 7.0 % at 0.3 V in the model is therefore reached by about 0.5 V. The 3 dB bandwidth from vctrl to the ring current, set mainly by the mirror input and the VBP decoupling, is 5.79 to 6.31 MHz with vctrl driven through 10 kohm against the IP's own 1 pF on the pin (model bench, ac run of the bias and DAC, CI run). The earlier revision, without that MIM and with 9.6 pF on VBP, gave 7.35 to 8.82 MHz. A PLL closed around vctrl must allow for both the gain's shape and this pole.

Frequency against temperature
-----------------------------

.. image:: f_temp.png

After a calibration at 27 C and the corner's supply, the code is held and the temperature swept from -40 to 125 C (model, ``make records``, records/f_temp.csv). The frequency rises with temperature by 4.7 to 5.7 % over the range, or 2.4 to 3.0 % from the 27 C value at its worst end. The reference current is taken as constant over temperature. A reference current with its own temperature coefficient adds its share in proportion.

Supply step
-----------

.. image:: supply_step.png

The period of each cycle on either edge of clk around the first 100 mV step of vdd (1 ns edges, 1.62 to 1.72 V and back 60 ns later) at ss_cold, against the mean period of that edge before the first step (calibrate bench, extracted core, the waveform of the CI run of revision 3f42301, plotted by ``python3 -m diocal.plots``). Measured as the row measures it, against the 16 periods before each step, the step up moves the period by at most 0.46 % on the rising edge and 0.26 % on the falling edge, and the step back by 0.80 % and 0.31 %. The bench steps vdd up and back four times, so that its eight edges land at spread phases of the ring, and the largest deviation over all of them is 0.80 %, on the rising edge. Both edges follow the ring, which sees the step mainly through the lag of VBP behind vdd and through the charge that the cascodes' drain junctions put on VRING. A capacitor network on x0 in the DAC takes both back: a 0.46 pF MIM from x0 to VSS takes the coupled charge out of the base group's current within the edge, and a 1.5 pF MIM behind 20 kohm takes back the sources' extra current over about 30 ns. The rising edge reads more than the falling edge because the restorer's rise still shifts with vdd (design notes, The holders' final sizes), and the bench's 25 ps time step reads it 0.04 to 0.05 % high against 2 ps (design notes, Supply-step shares). After the first period the network takes back slightly more than the step puts in, and from 10 to 50 ns the period moves against the step by up to about 0.25 % (plot).

Period jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is an estimate from two .noise runs, made by the model bench at each corner. The first takes the noise of the ring current at the selected code from the bias and the DAC (the reference sinks, the mirror, the unit sources, the fine path and its poly resistors), weights its spectrum by one period's averaging and carries it to period jitter through the ring's df/dI. Flicker noise is counted down to 1 kHz, which stands for an observation of 1 ms. The second takes the white noise current of a ring node at the ring's DC equilibrium, where every stage sits at its switching point, scales it to the mean ring current, which gives each node its charge over two stage delays, and integrates it over that time for each of the 14 transitions of a period. Charging with twice the current over one stage delay would give half the stage figure, so the larger is kept. The estimate is 1.80 to 2.05 ps rms, of which 1.16 to 1.30 ps comes from the ring current and 1.25 to 1.70 ps from the stages (model bench, CI run of revision 3f42301). The restorer's own noise is not included. The same runs show thermal noise from each of the three res_high_po resistors of the bias.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - Core (group cascodes, VRING MIM, ring), drawn
     - 13466
     - layout/core.tcl, 158.8 by 84.8 um
   * - Decoupling (VBP, VBC, VBD), estimated
     - 23361
     - netlist/decap.sp
   * - DAC sources, dumps, code buffers and the x0 network, estimated
     - 6946
     - netlist/dac.sp
   * - Bias with the V_control preset and its boost, estimated
     - 2634
     - netlist/bias.sp
   * - Restorer, estimated
     - 83
     - netlist/restorer.sp
   * - Analog part, estimated
     - 46490
     -
   * - Start-up logic, routed
     - 14749
     - stock OpenROAD flow, 121.4 by 121.4 um, 596 cells and 6556 um2 of them (CI run)

``python3 -m diocal.area 158.8 84.8`` estimates the blocks that are not drawn from their netlists. Each transistor finger counts its gate and one contacted diffusion strip (0.29 um past its length) over its width plus 0.5 um, and each MIM its plate plus 1.34 um of spacing. The sum is then scaled by the drawn core's ratio of layout area to the same count (1.40). The start-up logic's area is its routed die from the stock OpenROAD flow on sky130hd (``signoff sim signoff/diocal.toml flow``), and the IP with its logic comes to about 0.06 mm2.

Layout
------

.. image:: core_layout.png

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and is clean in DRC and LVS (``signoff run signoff/diocal_core.toml``). The seven stages stand in one row in the order 1 7 2 6 3 5 4, every stage connection is routed at the same length, and each stage's MIM lies over its own stage. The VRING MIM array lies over the group cascodes. Extracted with capacitance only (``signoff extract signoff/diocal_core.toml core``), each ring node carries 21 to 22 fF of wiring, and the ring starts within 25.2 to 76.9 ns of the supply reaching its final value at the lowest code (core bench, extracted core, ``signoff run signoff/diocal_core.toml``).
