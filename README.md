# Diocal

Diocal is a self-calibrating 512 MHz ring oscillator on SKY130 for the clock generator of a motor-control and automotive body chip. A bench reference current sets the ring current through a cascoded PMOS mirror and a 6-bit current DAC, and the ring draws its supply only through that cascoded source. At reset release the start-up logic counts ring edges against a 32 MHz reference, searches the DAC code nearest 512 MHz and holds it. A degenerated transconductor on V_control then moves the frequency for a PLL. Every analog block is a hand-written transistor netlist, and the whole circuit calibrates in ngspice with the logic in the loop through d_cosim and Verilator. The circuit is a first cut at the schematic level. The core is not drawn yet, and the model, the logic bench, the reset test and the logic's flow are not built yet. signoff/pending lists every open item.

```
 VCTRL ---[Gm pair]--+      +--[replica pair, both on VCAL]   (hold selects which pair gets the tails)
 VCAL  --------------+------+
                     | I_fine into x_in
 IREF --[wide-swing cascoded sinks]--[PMOS input: source, cascode]--VBP,VBC--[decap to VDD]
                                                   |VBP          |VBC
 code[5:0] --[buffers]--> [dac: base + 6 groups of sources] --x0..x6--> [core: group cascodes, 7 stages, MIM, VRING decap]
                                                                               | two adjacent phases
 CLK_REF, RST_N --> [start-up logic] <-- clk --[restorer]<---------------------'
                       |--> code[5:0], hold, done
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | netlist/bias.sp | wide-swing cascoded NMOS sinks from the iref pin, PMOS mirror input (five DAC units and their cascode), VBC diode, the V_control pair and its replica on VCAL with the tails steered by hold |
| dac | netlist/dac.sp | PMOS unit sources on VBP (a base of 36 units and groups of 1 to 32), code buffers that drive each group's cascode gate to VBC or VDD |
| core | netlist/core.sp | group cascodes into VRING, 8 pF VRING decoupling, seven current-fed stages with 60 fF MIM loads |
| restorer | netlist/restorer.sp | cross-coupled level restorer from two adjacent ring phases to a full-swing clock, and its buffer |
| decap | netlist/decap.sp | 8 pF MIM from VBP and from VBC to VDD |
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

RESULTS

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45, Verilator, and Python 3 with numpy, scipy and pytest. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

The whole circuit calibrating at typical, with its frequency printed:

    make calibrate

The tests:

    make test

`bash .ci/run` installs what it uses, builds the logic, runs the tests and then `signoff run` on each configuration in signoff/.

CPU

## Documents

doc/design_review.rst holds the findings of the plan's review and the test or run that covers each one. doc/design_notes.rst holds the design failures met while sizing, with their causes and fixes.
