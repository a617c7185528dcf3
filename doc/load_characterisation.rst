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

Magic wrote the layout, with the kit's magicrc and Magic's SG13G2 device generators for the varactors, the rppd and the cap_cmim. The emitter (src/nilgai_shift/layout/rtps_load.py) paints the wires and the via areas itself, and Magic's GDS writer fills each via area with cuts at the kit's array spacing. The KLayout writer was not needed, because Magic's SG13G2 technology loaded.

The varactors stand in rows, as many as make the array about as high as it is wide, with the last row the shortest. The design point of this commit gives two rows of four. Each varactor is its own one-finger instance with its gate contacted at both ends. A Metal2 gate bus runs between each pair of rows and takes the gate contacts of both, and a narrower bus runs outside the first and the last row. The buses meet on the left at the rf feed, a Metal2 to Metal5 stack 1.5 um wide and as high as the array. Its TopMetal1 and TopMetal2 pad reaches about 2.7 um further out, where it adds little capacitance, so that it holds more of the top vias. One substrate tap ring encloses the feed and the array.

A finger 0.8 um wide or wider keeps the generator's Via1 and Metal2 on its source and drain, and a Via2 and Via3 stack stands on each of those landings. A narrower finger's own Metal2 landing would fall under the least Metal2 area (M2.d), and growing it would bring it close to the gate buses. Its source and drain therefore stay on Metal1 and join a Metal1 to Metal3 island in the gap to the next device. In both cases a Metal4 band along the middle of each row joins the landings and runs right, out of the ring, to a trunk that steps up to TopMetal1. The trunk continues on TopMetal1 onto the capacitor's top plate. The resistor stands between the trunk and the capacitor, with its low end tied to the trunk on Metal3.

The decoupling capacitor holds the control node at RF ground, so every femtofarad between rf and the control node adds to the load as much as one to gnd. The gate buses therefore overlap the gate landings by no more than 0.1 um and keep at least 0.24 um from the source-drain landings, and the control bands sit two metal levels above the gate buses.

The gnd port is labelled on the capacitor's bottom plate, where the RF current of the load returns. A Metal5 strap ties the plate to a stack down to the tap ring.

Magic leaves the EXTBlock marker out of its GDS for rppd. The flow adds it over the resistor's salicide block, as the kit's own rppd cell draws it (`nilgai-shift markers`).

At the design point of this commit the cell measures 47.6 um by 31.2 um (1485 um2), most of it the decoupling capacitor. `signoff run signoff/rtps60.toml` passes DRC, LVS and extraction for rtps_load. Extraction includes wire resistance (parasitics = "rc") and gives 25.7 fF of wiring capacitance.

The emitter draws gate lengths from 0.3 to 1.2 um, finger widths from 0.3 to 3.0 um and 2 to 64 one-finger instances. It refuses any other point, and any point with more than one finger per instance, before Magic runs. The eight corners of that region and twelve other points in it passed DRC, LVS and extraction in `signoff run signoff/rtps60.toml`, each through `make all` with a copy of design/rtps60.toml set to the point.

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
     - 100.91
     - 2.58
     - 32.84
     - 7.78
     - 3.07
     - 2.02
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
     - 96.27
     - 2.53
     - 32.04
     - 7.83
     - 3.00
     - 2.04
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
     - 105.14
     - 2.58
     - 33.79
     - 7.71
     - 3.11
     - 1.95
   * - ff_cold
     - schematic
     - 110.31
     - 2.77
     - 32.03
     - 5.99
     - 3.44
     - 1.86

The least Q lies near code 8, where the channel forms, and not at either end of the table. With the linear table the capacitance falls from 80 fF at code 8 to 42 fF at code 10 at tt (extracted), so three codes hold most of the tuning, as finding R12 of the design review predicts.

The load study now favours narrow, long fingers. The emitter draws such a point in six rows of four. The table below gives the same figures for 24 instances of one finger with L = 1.0 um and W = 0.5 um, the rest of the design point unchanged, from the same commands run on the same day with design/rtps60.toml set to that point. That cell measures 50.9 um by 31.2 um (1588 um2) and has 34.7 fF of wiring capacitance.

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
     - 152.13
     - 1.31
     - 37.29
     - 4.47
     - 4.08
     - 1.31
   * - tt
     - schematic
     - 150.39
     - 1.35
     - 26.42
     - 3.05
     - 5.69
     - 1.35
   * - ss_hot
     - extracted
     - 126.82
     - 1.49
     - 36.64
     - 4.35
     - 3.46
     - 1.49
   * - ss_hot
     - schematic
     - 122.90
     - 1.48
     - 25.53
     - 2.90
     - 4.81
     - 1.48
   * - ff_cold
     - extracted
     - 182.53
     - 1.21
     - 38.06
     - 4.59
     - 4.80
     - 1.21
   * - ff_cold
     - schematic
     - 182.66
     - 1.31
     - 27.49
     - 3.22
     - 6.64
     - 1.31

5 Second computations
=====================

5.1 Schematic against extracted netlist
---------------------------------------

At the design point of this commit the extracted C differs from the schematic C by less than 10 % at both codes and every corner. At code 0 the extracted C is 4.2 to 4.7 % lower. The extracted devices carry pre_layout=0, which removes the model's own allowance for gate fringe and contact capacitance that the extraction is then meant to add. At code 15 the extracted C is 5.5 to 8.8 % higher, because the wiring adds a few femtofarads to the rf node, which the depleted varactor does not swamp.

Q at code 0 is 2.5 to 2.6 in the extracted netlist against 2.6 to 2.8 in the schematic. At tt the series resistance Re(Z) is 9.2 ohm in the schematic and 10.2 ohm extracted, so the wiring, the vias and the contacts add about 1.0 ohm. At code 15 the extracted Q is higher than the schematic's, because the added wiring capacitance has a far higher Q than the depleted varactor.

At the narrow point the extracted C at code 0 is within 3.2 % of the schematic's and Q at code 0 is 93 to 100 % of the schematic's, but C at code 15 is 38 to 44 % higher. The gate heads set most of that excess. Magic's extraction of one narrow varactor cell alone gives 0.46 fF from gate to substrate and 0.02 fF from gate to source and drain, 11.5 fF for 24 instances. The model's pre_layout allowance is only 6.5 fF at code 15, the difference between the schematic with pre_layout=1 (26.4 fF) and with pre_layout=0 (19.9 fF) at tt. No wiring brings C at code 15 within 10 % for fingers this narrow and contacted at both ends, which the model's two gate contacts (ngcon=2) call for.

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

The ratio of 3.00 to 3.11 on the extracted netlist at the design point of this commit, and 3.46 to 4.80 at the narrow point, is far from the effective ratio of 6 to 10 that the phase range needs (design review R6). The series line and the load study must supply the rest, and the phase and loss rows stay on signoff/pending until then.

At the narrow point the extracted parasitics cost more in ratio than in Q. The extracted ratio is 4.08 at tt against 5.69 in the schematic, while Q at code 0 keeps 97 % of the schematic's. The load study should count the extracted gate parasitics of each candidate finger, since they grow with the number of instances rather than with the total gate width.

The accumulation-mode connection has not been characterised. It stays a row of signoff/pending.

Antenna rules are not run by signoff, and none were run here. In the phase shifter the gates hang on long TopMetal2 lines.
