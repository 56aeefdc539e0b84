Design notes
============

These notes keep each design failure met while the blocks were sized, with its cause and its fix. Figures are from schematic runs of ngspice 45 on the kit's combined models.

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

The DAC was sized from these runs. The unit is 8.8 uA (44 uA of mirror input over five units), so code 0 is 317 uA and code 63 is 871 uA. 512 MHz then falls near code 33 at tt, code 48 at ss_cold and code 16 at ff_hot (dac bench at each corner).

Failures and fixes
------------------

VBC bias starved the cascodes
   The first VBC diode (1/4 um) gave VBC of 0.1 V at tt, so every cascode source sat near 1.0 V and the unit sources' cascodes were in triode with VRING at 1.2 V. The diode was widened to 20/1 um, which puts the unit sources' drains about 0.3 V below VDD at tt and 0.25 V at ss_cold.

Major-carry steps read low after a code change
   In the first mismatch run the step at code 31 to 32 was 0.14 nominal steps in one sample, and the next step was 1.68, at codes where the nominal run was smooth. Switching a 32-unit group on pulls its cascode gates from VDD down to VBC, and that charge (about 0.5 pC) landed on a 3.2 pF VBC node fed by a 10 uA diode. VBC rose by about 150 mV and took tens of nanoseconds to recover, so the sources lost their margin for most of the 20 ns that a code lasts. The unit cascode was halved to one 4/0.15 finger, VBC got 8 pF to VDD, and the VBC branch was doubled to 20 uA. With that, the eight mismatch samples at tt gave steps from 0.59 to 1.36 nominal steps (dac bench, schematic).
