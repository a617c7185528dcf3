=======================================
rtps_load: reflective load of the RTPS
=======================================

1 Design
========

rtps_load terminates the direct and the coupled port of the 3-dB coupler. It is an array of sg13_lv_nmos varactors in the I-MOS connection of the thesis Design of mm-wave Reflection-Type Phase Shifters with Oscillation-Based Test capabilities (section II.2.2). The gates form the RF node, the tied sources and drains form the control node, and the body is the substrate. The control node is fed from vctrl through an rppd resistor and held to ground at RF by a cap_cmim capacitor, so the RF current of the varactors returns through that capacitor.

The DC level of the rf node is set outside the cell. In the phase shifter the feed stubs hold it near VDD, so the gate-to-channel voltage runs from VDD down to VDD less 1.2 V over the code table.

The sizes below are those of design/rtps60.toml. They give a capacitance ratio above 3 at 60 GHz on the extracted netlist at every corner (section 4). The load study chooses the final point.

.. list-table::
   :header-rows: 1

   * - element
     - device
     - size
   * - varactor
     - sg13_lv_nmos, rfmode=1
     - 8 instances of one finger, W = 3 um, L = 0.30 um
   * - bias resistor
     - rppd, bar 0
     - W = 0.5 um, L = 10 um (about 5.2 kohm)
   * - decoupling capacitor
     - cap_cmim
     - 30 um by 30 um (about 1.37 pF)

Each varactor instance has one finger. Magic extracts a drawn multi-finger device finger by finger, and the kit counts the gate resistance once per instance, so one-finger instances keep the schematic and the extracted netlist in the same form.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer of the label
     - function
   * - rf
     - inout
     - TopMetal2
     - varactor gates, landing of the series line
   * - vctrl
     - input
     - Metal2
     - control voltage from the code table, 0 to 1.2 V
   * - gnd
     - supply
     - Metal5
     - substrate taps and bottom plate of the decoupling capacitor

2 Layout
========

Magic wrote the layout, with the kit's magicrc and Magic's SG13G2 device generators for the varactors, the rppd, the cap_cmim and the via stacks. The KLayout writer was not needed, because Magic's SG13G2 technology loaded. The varactors stand in one row inside a single substrate tap ring. Their gates are contacted at both ends and joined by Metal2 buses above and below the row, which meet at a riser to TopMetal2 on the left. The sources and drains are joined by a Metal3 bus through the middle of the row that runs right to the resistor and to a stack up to TopMetal1 on the capacitor's top plate. The Metal3 bus stays clear of the gate buses, because their overlap would add to the varactor capacitance.

A Via1 to Via4 cut extracts at about 9 ohm in Magic's default extraction style, so the RF and control stacks carry 6 by 6 cuts from Metal2 or Metal3 up to Metal5. The Metal2 gate buses run out past the gate contacts for the same reason.

Magic leaves the EXTBlock marker out of its GDS for rppd. The flow adds it over the resistor's salicide block, as the kit's own rppd cell draws it (`nilgai-shift markers`).

The cell measures 57.0 um by 31.2 um (1777 um2), most of it the decoupling capacitor. `signoff run signoff/rtps60.toml` passes DRC, LVS and extraction for rtps_load. Extraction includes wire resistance (parasitics = "rc") and gives 23.1 fF of wiring capacitance.

3 Testbench
===========

The load bench (templates/benches/load.sp.j2, rendered into build/rtps60/benches/load.sp) holds the rf node at the corner's VDD through an ideal choke and drives it with a 1 A AC current, so v(rf) is the load impedance. For each of the 16 codes it sets vctrl and runs one .ac point at 60 GHz. The equivalent capacitance and Q follow the thesis, section II.2.3 (equations II-1 and II-2).

.. math::

   C_{eq} = \frac{-1}{\omega \, \Im(Z)} \qquad Q = \frac{-\Im(Z)}{\Re(Z)}

The bench prints C and Q at every code, C_max, C_min, their ratio and the least Q. The ratio and the least Q are two stretch rows of the project's own configuration (load_ratio, at least 3, and load_q, with no limit). They gate nothing, but they make signoff run the bench at every corner on the extracted netlist. The code table is still linear from 0 to 1.2 V.

4 Results
=========

The table below gives C and Q at codes 0 (vctrl = 0 V) and 15 (vctrl = 1.2 V) at 60 GHz. Each figure comes from `signoff sim signoff/rtps60.toml load --corner CORNER`, on Magic's extracted netlist (extracted) or, with `--schematic`, on the rendered schematic, run on 2026-12-20 on the design point of this commit.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - C code 0 (fF)
     - Q code 0
     - C code 15 (fF)
     - Q code 15
     - C_max / C_min
     - least Q
   * - tt
     - extracted
     - 99.39
     - 2.13
     - 31.49
     - 6.77
     - 3.16
     - 1.79
   * - tt
     - schematic
     - 105.64
     - 2.72
     - 30.63
     - 5.99
     - 3.45
     - 1.91
   * - ss_hot
     - extracted
     - 94.74
     - 2.12
     - 30.69
     - 6.82
     - 3.09
     - 1.81
   * - ss_hot
     - schematic
     - 100.53
     - 2.61
     - 29.45
     - 5.96
     - 3.41
     - 1.88
   * - ff_cold
     - extracted
     - 103.63
     - 2.12
     - 32.46
     - 6.68
     - 3.19
     - 1.73
   * - ff_cold
     - schematic
     - 110.31
     - 2.77
     - 32.03
     - 5.99
     - 3.44
     - 1.86

The least Q lies near code 8, where the channel forms, and not at either end of the table. With the linear table the capacitance falls from 78 fF at code 8 to 40 fF at code 10 at tt (extracted), so three codes hold most of the tuning, as finding R12 of the design review predicts.

5 Second computations
=====================

5.1 Schematic against extracted netlist
---------------------------------------

The extracted C differs from the schematic C by less than 10 % at both codes and every corner. At code 0 the extracted C is 5.8 to 6.1 % lower. The extracted devices carry pre_layout=0, which removes the model's own allowance for gate fringe and contact capacitance that the extraction is then meant to add. At code 15 the extracted C is 1.3 to 4.2 % higher, because the wiring adds a few femtofarads to the rf node, which the depleted varactor does not swamp.

Q falls from 2.6 to 2.8 in the schematic to 2.1 in the extracted netlist at code 0. At tt the series resistance Re(Z) is 9.2 ohm in the schematic and 12.5 ohm extracted, so the wiring, the vias and the contacts add about 3.3 ohm. At code 15 the extracted Q is higher than the schematic's, because the added wiring capacitance has a far higher Q than the depleted varactor.

5.2 Hand estimate of C_max
--------------------------

The hand estimate is the oxide capacitance of the gate area plus the overlap and outer fringe capacitances, computed by src/nilgai_shift/hand.py from the parameters of the kit's PSP model card for sg13_lv_nmos with rfmode=1, read from the kit's files at run time. The oxide is 2.24 nm thick (15.4 fF/um2), and in rfmode the model widens each finger by 0.47 um. The test test_hand_estimate_against_simulation compares it with C_gg of the bare varactor array at V_GS = 1.2 V from an ngspice .ac run at 100 MHz.

.. list-table::
   :header-rows: 1

   * - part
     - array of 8 (fF)
   * - oxide
     - 108.5
   * - overlap, both sides
     - 25.3
   * - outer fringe, both sides
     - 2.2
   * - hand C_max
     - 136.0
   * - simulated C_gg at 1.2 V
     - 114.9
   * - simulated C_gg at 0 V
     - 36.4

The simulated C_gg is 0.845 of the hand figure. The hand figure is the oxide limit. Poly depletion and the depth of the inversion charge below the interface, which the model holds, lower the inversion capacitance of a 2.24 nm oxide by about that much. The test requires the ratio to lie between 0.7 and 1.0, which fails on a factor of 2 either way.

The 60 GHz figure at code 0 agrees with this. In series with the 1.37 pF decoupling capacitor, 114.9 fF gives 106.1 fF against the 105.6 fF of the schematic bench at tt.

6 Open points
=============

The ratio of 3.09 to 3.19 on the extracted netlist is far from the effective ratio of 6 to 10 that the phase range needs (design review R6). The series line and the load study must supply the rest, and the phase and loss rows stay on signoff/pending until then.

Q at C_max is about 2.1 on the extracted netlist. Wider gate buses, more gate contacts and a split of the array into two rows fed from the middle would lower the wiring resistance, at some cost in wiring capacitance and so in ratio. The load study weighs these against each other.

The accumulation-mode connection has not been characterised. It stays a row of signoff/pending.

Antenna rules are not run by signoff, and none were run here. In the phase shifter the gates hang on long TopMetal2 lines.
