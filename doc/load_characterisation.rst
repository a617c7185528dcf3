=======================================
rtps_load: reflective load of the RTPS
=======================================

1 Design
========

rtps_load terminates the direct and the coupled port of the 3-dB coupler. It is an array of sg13_lv_nmos varactors in the I-MOS connection of the thesis Design of mm-wave Reflection-Type Phase Shifters with Oscillation-Based Test capabilities (section II.2.2). The gates form the RF node, the tied sources and drains form the control node, and the body is the substrate. The control node is fed from vctrl through an rppd resistor and held to ground at RF by a cap_cmim capacitor, so the RF current of the varactors returns through that capacitor.

The DC level of the rf node is set outside the cell. In the phase shifter the feed stubs hold it at the feed node's voltage V_RF, which equals VDD while the feed node is tied to vdd. The code table gives the gate-to-channel voltage V_GS of each code, from 1.2 V down to 0 V, and the control DAC gives vctrl = V_RF - V_GS, clipped at 0 V and at VDD, so each code keeps its V_GS at every corner.

The sizes below are those of design/rtps60.toml, chosen by the margin pass of the load study (Load study: varactor, series line and code, section 6). The series line in front of the rf port is the sized TopMetal2 microstrip over Metal1, 6.87 um wide and 59.97 um long (69.9 ohm and 8.0 deg at 60 GHz), which meets the description's 70 ohm (Coupler and lines, section 5). It is drawn in rtps60, not in this cell, and the testbench holds a model of it.

.. list-table::
   :header-rows: 1

   * - element
     - device
     - size
   * - varactor
     - sg13_lv_nmos, rfmode=1
     - 26 instances of one finger, W = 1.0 um, L = 0.7 um, each gate contacted at one end
   * - bias resistor
     - rppd, bar 0
     - W = 0.5 um, L = 20 um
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
     - control voltage, V_RF less the code's V_GS, within 0 V and VDD
   * - gnd
     - supply
     - Metal5
     - bottom plate of the decoupling capacitor, tied to the substrate tap ring

2 Layout
========

Magic wrote the layout, with the kit's magicrc and Magic's SG13G2 device generators for the varactors, the rppd and the cap_cmim. The emitter (src/nilgai_shift/layout/rtps_load.py) paints the wires and the via areas itself, and Magic's GDS writer fills each via area with cuts at the kit's array spacing. The KLayout writer was not needed, because Magic's SG13G2 technology loaded.

The drawing is laid out for the least wiring capacitance at the rf node. The decoupling capacitor holds the control node at RF ground, so every femtofarad between rf and the control node adds to the load as much as one to gnd, and it lands on C_min, where it narrows the ratio most.

2.1 Varactor array
------------------

Each varactor is its own one-finger instance. The generator contacts its gate on Metal1 only (viagate 0), so no Via1 or Metal2 of the rf node stands beside the Metal2 of the source and drain. The description's key load.varactor.gate_contacts sets whether each gate is contacted at one end or at both. With one end, the generator draws two device cells, varactor_up with its gate contact at the top and varactor_down with its contact at the bottom. With both ends, one cell serves both names.

The varactors stand in rows, as many as make the array about as high as it is wide, with the last row the shortest. Rows alternate between varactor_up and varactor_down, so that neighbouring rows face each other with their gate heads. The two facing contacts are placed one contact space (0.18 um) apart, their poly heads are joined, and one Metal1 gate bus runs over both. One bus therefore serves the heads of two rows, and no head is drawn that a bus does not need. The poly joint is drawn only in the columns where both rows hold a device, and each bus reaches the last device of the longer of its two rows.

How the buses fall depends on the contacts, as the table below shows.

.. list-table::
   :header-rows: 1

   * - gate_contacts
     - rows
     - gate buses
   * - 1
     - in pairs facing each other, each pair 0.3 um from the next
     - one for each pair, between its two rows
   * - 2
     - each row facing the next
     - one at each boundary between rows, and one outside the first and the last row

With both ends contacted, each gate is fed from two buses and its gate resistance is lower. With one end contacted, each gate has one head instead of two and the array has fewer buses, which lowers the wiring capacitance. At the design point (26 instances, one contact per gate) the array has five rows, of six, six, six, six and two. The first four rows form two facing pairs with one bus each, and the fifth row has a bus of its own that reaches its second device. The rows are those of build/rtps60/layout/rtps_load.tcl, written by `make all` on 2026-12-21 on commit 22d3020.

2.2 rf feed
-----------

The buses end on the left on one column from Metal1 to Metal5, 4.5 um wide and as high as the buses span, but never lower than it is wide, so that the single bus of a one-row array still holds the column's cut areas. At the design point the column is 7.04 um high. The column is kept 1 um from the array and 1 um from the substrate tap ring, which encloses the column and the array, so that its side walls add little capacitance to the source-drain metal and to gnd. The series line of rtps60 arrives on a TopMetal2 landing 7 um square, on Metal5 and TopMetal1 below it, with TopVia1 and TopVia2 arrays over the whole square. Commit 22d3020 widened the landing from 6 um, which lowered the phase shifter's worst insertion loss by about 0.09 dB for about 1 deg of its range (Load study: varactor, series line and code, section 6.1). The landing is centred on the column and ends where the column ends towards the array. It hangs out over the tap ring, so that it forms the cell's left edge, where the series line meets it. The rf port is labelled on TopMetal2 over the landing.

2.3 Control node
----------------

The generator's Via1 and Metal2 land on the source and drain of each device (viasrc 100, viadrn 100), and a Metal3 landing with Via2 and Via3 stands on each of them. A Metal4 band along the middle of each row joins the landings and runs right, out of the ring, to a trunk 3 um wide that steps from Metal3 up to TopMetal1. The bands lie over the devices and between the gate buses, never over a bus, and they are three metal levels above them. The trunk continues on TopMetal1 onto the capacitor's top plate. The resistor stands between the trunk and the capacitor, with its low end tied to the trunk on Metal3. The control input vctrl is labelled on Metal2 at the resistor's high end.

The gnd port is labelled on the capacitor's bottom plate, where the RF current of the load returns. A Metal5 strap ties the plate to a stack down to the tap ring.

Magic leaves the EXTBlock marker out of its GDS for rppd. The flow adds it over the resistor's salicide block, as the kit's own rppd cell draws it (`nilgai-shift markers`).

2.4 Drawable region
-------------------

The emitter draws gate lengths from 0.3 to 1.2 um, finger widths from 0.8 to 3.0 um, 2 to 64 one-finger instances and one or two gate contacts. From 0.8 um of finger width up, the device's own Metal2 landings hold the least Metal2 area (M2.d), so the bands can land on them. The emitter refuses any other point before Magic runs. A point with one contact per gate whose array comes out as a single row (2 instances at the design's gate length and finger width) has one bus, and its feed column is drawn as high as it is wide (section 2.2). Before commit 7fec793 that point was refused, because a column one bus high cannot hold a Via1 area. Since that commit, tests/layout/test_rtps_load_layout.py holds it among the emitted points and no longer as a listed miss.

The sign-off run of `make all` on 2026-12-21 on commit 22d3020 passed DRC and LVS for rtps_load at the design point (gate_contacts = 1, 28 devices and 3 ports). The same point with gate_contacts = 2 was not run through DRC and LVS. The earlier point of 18 instances of 0.6 um passed both with gate_contacts set to 2 and to 1, from `make gds` and `signoff run signoff/rtps60.toml --only drc,lvs`, each after `nilgai-shift size` and `nilgai-shift layout` on commit 038cd46 (2026-12-21).

3 Testbench
===========

The load bench (templates/benches/load.sp.j2, rendered into build/rtps60/benches/load.sp) holds the input of the series line at the corner's VDD through an ideal choke and drives it with a 1 A AC current, so v(in) is the impedance that the coupler sees. A 0 V source at the rf port reads the load's own current. The series line is an ngspice LTRA of the sized microstrip's R, L and C at 60 GHz (Q of 21.2). For each of the 16 codes of the table that `nilgai-shift size` wrote, the bench sets the code's V_GS on an ideal source, a behavioural source gives vctrl = V(feed) - V_GS clipped at 0 V and at vdd, and the bench runs one .ac point at 60 GHz. The equivalent capacitance and Q of the load follow the thesis, section II.2.3 (equations II-1 and II-2).

.. math::

   C_{eq} = \frac{-1}{\omega \, \Im(Z)} \qquad Q = \frac{-\Im(Z)}{\Re(Z)}

From v(in) the bench forms the reflection against 50 ohm and prints its phase, unwrapped across the codes, and its loss. Through an ideal 3-dB coupler S21 is -j times this reflection (thesis equation III-19), so the range of the phase is the phase shifter's range on that basis. The estimated insertion loss adds an assumed 1.5 dB for the coupler and 0.8 dB for the DC blocks and the OBT's off-state loading to the worst reflection loss.

The bench prints C, Q, phase and loss at every code, and C_max, C_min, their ratio, the least Q, the figure of merit (least Q times the ratio, thesis equation II-4), the phase range, the worst reflection loss and the estimated insertion loss. Five stretch rows of the project's own configuration take the ratio (load_ratio, at least 3), the least Q and the figure of merit (load_q and load_fom, no limit), the phase range (load_phase_estimate, at least 90 deg) and the estimated insertion loss (load_loss_estimate, at most 8 dB). They gate nothing, but they make signoff run the bench at every corner on the extracted netlist and print whether the estimate meets the specification's values.

4 Results
=========

The tables below give the load at each code and corner at 60 GHz on Magic's extracted netlist. They were written by `nilgai-shift report-load` from the load bench of `signoff run signoff/rtps60.toml`, run by `make all` on 2026-12-21 on commit 22d3020. The phase is given as the step from code 0.

.. include:: load_extracted.rst

On this basis the phase range is 72.1 deg at ss_hot, 17.9 deg short of the specification's 90 deg, and the estimated insertion loss is at most 6.37 dB. The load_phase_estimate row is therefore missed and the load_loss_estimate row is met. The bench takes the reflection against 50 ohm through an ideal coupler, while the margin pass sized the load, the 70 ohm series line and a 40 ohm coupler at k 0.74 together on the phase shifter's own figures (Load study: varactor, series line and code, section 6). The bench's estimate is not the phase shifter's range. The phase shifter's own bench, with the coupler and line models in place of these assumptions, meets both rows at all three corners with the OBT attached and off, with 105.1 deg and 6.67 dB at ss_hot in the sign-off run of `make all` on commit 8f555b5 (rtps60: the phase shifter at 60 GHz, section 3). The load study gives the estimate of the earlier load as the first of its three attempts, with its analysis (Load study: varactor, series line and code, section 5).

The code table divides the phase range into equal steps at tt. On the extracted netlist the steps at tt run from 4.4 to 5.6 deg about their mean of 5.0 deg. Each code keeps its V_GS at every corner, so only the rest of the corner (process, temperature and passives) spreads the steps: from 4.0 to 6.3 deg at ss_hot and from 3.2 to 6.2 deg at ff_cold. At ss_hot code 0 is clipped at 0 V, where its V_GS is 1.08 V instead of 1.2 V. With the tt voltages applied unchanged at every corner, the earlier basis, the same bench had given 0.35 to 16.2 deg at ss_hot and 2.1 to 40.7 deg at ff_cold on the earlier load of 18 instances (`make all` of 2026-12-21 on commit 477feac).

5 Second computations
=====================

5.1 Schematic against extracted netlist
---------------------------------------

`make check-load` extracts rtps_load with `signoff extract`, runs the load bench at tt on the schematic and on the extracted netlist, and compares C and Q at code 0 and at the last code. C must agree within 10 % and Q within 30 %, so a factor of 2 in either fails. The table below gives both netlists at tt from build/rtps60/compare_load.json, written by `make check-load` within `make all` on 2026-12-21 on commit 22d3020. The extracted netlist at ss_hot and ff_cold is given in section 4. The schematic was run at those two corners only by the loss split of section 6.3.

.. list-table::
   :header-rows: 1

   * - netlist at tt
     - C code 0 (fF)
     - Q code 0
     - C code 15 (fF)
     - Q code 15
     - C_max / C_min
     - phase range (deg)
   * - extracted
     - 241.8
     - 1.36
     - 50.2
     - 3.86
     - 4.81
     - 75.1
   * - schematic
     - 246.1
     - 1.55
     - 45.9
     - 3.28
     - 5.37
     - 82.5
   * - extracted against schematic
     - -1.7 %
     - -12.2 %
     - +9.5 %
     - +17.9 %
     -
     -

At code 0 the extracted C is 1.7 % below the schematic's and Q is 12.2 % lower, from the wiring and via resistance of the gate and source-drain access (section 6). At code 15 the extracted C is 9.5 % higher. The extracted devices carry pre_layout=0, which removes the model's own allowance for the gate's fringe and contacts, and Magic then adds the gate heads over field oxide, the gate buses and the rf feed, which come to more than that allowance. The added capacitance has a high Q, so Q at code 15 rises by 17.9 %, and the ratio falls from 5.37 to 4.81. This costs 7.4 deg of phase range behind the line at tt (82.5 against 75.1 deg). The 7 um landing holds 0.4 fF more at code 15 than the 6 um landing of commit 7fec793 (49.8 fF, +8.6 %), so C at code 15 now lies 0.5 % inside the check's 10 % limit. The earlier load of 18 instances of 0.6 um, contacted at both ends and drawn with Metal2 gate buses, had 19 to 21 % more C at code 15 on the extracted netlist and lost 12 to 14 deg of range over the corners (`signoff sim signoff/rtps60.toml load --corner CORNER`, with and without `--schematic`, on 2026-12-21 on commit 6c63ea6).

5.2 Hand estimate of C_max
--------------------------

The hand estimate is the oxide capacitance of the gate area plus the overlap and outer fringe capacitances, computed by src/nilgai_shift/load/hand.py from the parameters of the kit's PSP model card for sg13_lv_nmos with rfmode=1, read from the kit's files at run time. The oxide is 2.24 nm thick (15.4 fF/um2), and in rfmode the model widens each finger by 0.47 um. The test test_hand_estimate_against_simulation compares it with C_gg of the bare varactor array at V_GS = 1.2 V from an ngspice .ac run at 100 MHz.

The figures below come from hand.maximum_capacitance and the ngspice deck of that test (ngspice 45, one thread), run outside the test suite on 2026-12-21 on the description of commit 7fec793. The same run repeats the figures of the earlier point, 18 instances of 0.6 um, which the test's run of 2026-12-20 had given. Commits 22d3020 and 533f9e2 left design/rtps60.toml unchanged, so the design point of the final run has the same varactor array.

.. list-table::
   :header-rows: 1

   * - part
     - design point, 26 of 0.7 um (fF)
     - earlier point, 18 of 0.6 um (fF)
   * - oxide
     - 389.5
     - 228.3
   * - overlap, both sides
     - 35.2
     - 24.3
   * - outer fringe, both sides
     - 3.0
     - 2.1
   * - hand C_max
     - 427.7
     - 254.7
   * - simulated C_gg at 1.2 V, 100 MHz
     - 354.9
     - 211.9
   * - simulated C_gg at 0 V, 100 MHz
     - 75.7
     - 48.2

The simulated C_gg is 0.83 of the hand figure at both points. The hand figure is the oxide limit, and poly depletion and the depth of the inversion charge below the interface, which the model holds, lower the inversion capacitance of a 2.24 nm oxide by about that much. The test requires the ratio to lie between 0.7 and 1.0, which fails on a factor of 2 either way.

In series with the 1.37 pF decoupling capacitor, 354.9 fF gives 282.0 fF. The schematic bench reads 246.1 fF at code 0 at 60 GHz (section 5.1), 0.87 of that, because the channel of a 0.7 um gate charges only partly within a period at 60 GHz (Load study: varactor, series line and code, section 2.3). At the earlier point the same ratio was 0.91 (167.5 fF against 183.5 fF, with the 0.6 um gate).

5.3 Series line of the bench
----------------------------

The phase and loss that the bench prints come from the LTRA in ngspice. The package computes the same line in closed form (src/nilgai_shift/rtps/analysis.py), and the test test_line_in_ngspice_matches_the_python_line applies it to the load impedance that the bench reads at each code. The two agree within 0.05 deg and 0.01 dB at every code.

6 Gate access and the split of the loss
=======================================

6.1 Gate resistance of the model
--------------------------------

With rfmode=1 the kit's sg13_lv_nmos subcircuit (sg13g2_moslv_mod.lib) instantiates the PSP 103.6 card sg13g2_lv_nmos_psp_rf of sg13g2_moslv_parm.lib, with ngcon=2 on its device line. PSP 103 places one gate resistor RG between the gate terminal and the intrinsic gate. The kit's PSP source (libs.tech/verilog-a/psp103/PSP103_module.include, at RG_p) sets it per instance as

.. math::

   R_G = \frac{R_{SHG} \left( W_f / (3 N_{GCON}) + X_{GWE} \right)}{N_{GCON} \, L_{slif}}
         + \frac{R_{INT} + R_{VPOLY}}{W_f \, L_f} + N_F \, R_{GO}

The card sets RSHG to 3 ohm/sq, RGO to 40 ohm and RINT to 1.3025e-11 ohm m2 (the first two multiplied by rfmode) and leaves RVPOLY and DLSIL at 0. XGW is set nowhere in the kit, so the PSP default of 0.1 um applies. No corner file of the kit changes these parameters, and PSP 103 does not scale RG with temperature, so RG is the same at every corner. The table below gives each term for the load's varactor (W = 1 um, L = 0.7 um, one finger). `nilgai-shift loss-split` computes them from the kit's files at run time, and ngspice reports the same total as the operating-point value rg of one instance (test test_gate_resistance_against_simulator).

.. list-table::
   :header-rows: 1

   * - term of RG
     - parameters
     - per instance (ohm)
     - 26 in parallel (ohm)
   * - poly over the channel, distributed
     - RSHG, NGCON = 2
     - 0.36
     - 0.014
   * - poly from the contact to the channel edge
     - RSHG, XGW = 0.1 um
     - 0.21
     - 0.008
   * - interface between silicide and poly
     - RINT, RVPOLY = 0
     - 18.61
     - 0.716
   * - fixed offset
     - RGO, NF = 1
     - 40.00
     - 1.538
   * - RG
     -
     - 59.18
     - 2.276

The formula, the values and a one-line description of each parameter are documented in the kit's files. The PSP source describes RGO only as "Gate resistance", RINT as the contact resistance between silicide and poly, XGW as the distance from the gate contact to the channel edge and NGCON as the number of gate contacts. The three PDF documents in libs.doc/doc (SG13G2_os_process_spec.pdf, SG13G2_os_layout_rules.pdf and EM_Simulation_Overview.pdf) could not be read, because no PDF reader is installed. Decompressing their page streams gave figure labels of the layout rules and no text from the other two, so whatever they say about gate resistance or RF test structures is not known here. No file on this machine names the structures to which the rfmode=1 card was fitted or the reference plane of their measurement.

What RGO stands for is therefore inferred. It is a fixed 40 ohm per finger, independent of width, length and contacting, and it appears only with rfmode=1. The kit's own RF transistor cell (rfnmos, in libs.tech/klayout/python/sg13g2_pycell_lib/ihp/rfmosfet_base_code.py) contacts each finger at both ends through a 0.3 um poly stripe, which holds three contacts a side for this device, and joins both stripes with a Metal1 gate ring. At Magic's 15 ohm per contact those six contacts come to 2.5 ohm, far below 40 ohm. RGO is read here as a fitted term that holds the gate access of the measured structures (contacts, stripes, ring and whatever part of the feed the de-embedding left in) together with any gate loss that the distributed and interface terms miss. No file states this. RINT and RGO make up 99 % of RG, and neither depends on how the layout contacts the gate. Every ohm that the drawn access adds therefore comes on top of the model's RG, and the part of it that resembles what RGO may already hold (the contacts and the first metal) is then counted twice.

6.2 Drawn gate access
---------------------

The layout keeps the extracted gate access small in two ways.

- The gate contacts stay on Metal1. The device generator draws no Via1 on them (viagate=0), and the Metal1 gate buses carry the current to the rf feed column, whose Via1 to Via4 areas hold many cuts in parallel. A Via1 on each gate would put 9 ohm per cut in series with it.
- The facing gate heads of neighbouring rows are joined in poly and in Metal1. Magic counts no poly sheet resistance, so both contacts of a joint serve both gates, and one bus serves two rows.

Each gate is contacted at one end (gate_contacts = 1). This halves the heads against a gate contacted at both ends and lowers the wiring capacitance, at the cost of more gate access (section 6.3).

The generator's gate contact is 0.46 um by 0.16 um and holds one cut. At the design point the array has 26 poly contacts, one per gate (0.58 ohm in parallel at 15 ohm each). The rest of the extracted gate access is the Metal1 buses, the via column and the top vias of the landing. In section 6.3 the extraction adds 1.05 ohm to the array at tt, which is 27.2 ohm per instance on top of the model's 59.2 ohm (46 %). The schematic and the extracted devices both keep NGCON = 2 from the kit's device line. For a gate contacted at one end PSP would give 1.29 ohm more per instance (NGCON = 1), which the figures leave out.

6.3 The split of the loss
-------------------------

`make loss-split` extracts rtps_load with `signoff extract signoff/rtps60.toml rtps_load`, which the split leaves as sign-off makes it, and runs `nilgai-shift loss-split`. The step runs the load bench of section 3 at tt, ss_hot and ff_cold on six netlists. These are the extracted netlist, the same with the Rw resistors of the rf net shorted, with those of the control net shorted, with both shorted, with every Cw capacitor that touches the rf net removed, and the schematic. The rf net is every node joined to the rf port by Rw resistors, and the control net every node joined to the varactors' sources and drains. A shorted net has its nodes merged into one, because setting each of its Rw to 1 mohm left ngspice's operating point NaN at one code. The step fails on a netlist without Rw resistors, on a garbled Rw or Cw line, on a net without Rw and on a netlist older than the GDS, rather than report a share of zero. It writes build/rtps60/loss_split.json.

Each corner is run with its own models, temperature and supply (1.08 V at ss_hot, 1.32 V at ff_cold), as in the sign-off run of section 4, so the split's figures of the extracted netlist equal those of section 4 (at ss_hot, 211.1 fF at code 0, where code 0 is clipped). Commit 533f9e2 brought the corner's supply into the split.

The series resistance of the load at code 0 follows from the bench's C and Q as R = 1/(ωCQ). The gate access is what shorting the rf net's Rw removes from it, the source-drain access is what shorting the control net's Rw removes, and the rest is what remains with both shorted. The rest is the model's own gate and channel resistance, with the 55 mohm that the kit's cap_cmim subcircuit puts in series with the decoupling capacitor. The three parts add up to the extracted resistance within 1 mohm. The loss is split the same way, on the load's worst reflection loss over the codes (load_loss_db, which is il_estimate_db less the assumed 2.3 dB), where the parts add up within 0.001 dB. The wiring capacitance is lossless and is given by what it changes, because removing it moves C and with it the loss at every code. Note that the netlist without Cw also lacks the model's allowance for the gate's fringe (pre_layout=0), so it holds less capacitance than any drawn load.

The figures below come from `make loss-split` on 2026-12-21 on commit 533f9e2, run after `make all` on commit 22d3020, with design/rtps60.toml as committed (26 instances of 0.7 um, gate_contacts = 1). The first table gives the bench's figures at tt.

.. list-table::
   :header-rows: 1

   * - netlist
     - C code 0 (fF)
     - Q code 0
     - C code 15 (fF)
     - Q code 15
     - R code 0 (ohm)
     - IL estimate (dB)
     - phase range (deg)
   * - extracted
     - 241.8
     - 1.36
     - 50.2
     - 3.86
     - 8.05
     - 6.35
     - 75.1
   * - rf Rw shorted
     - 243.8
     - 1.55
     - 50.3
     - 4.04
     - 7.00
     - 6.05
     - 75.1
   * - control Rw shorted
     - 242.7
     - 1.45
     - 50.2
     - 3.92
     - 7.52
     - 6.21
     - 75.3
   * - both Rw shorted
     - 244.5
     - 1.68
     - 50.3
     - 4.10
     - 6.47
     - 5.91
     - 75.2
   * - rf Cw removed
     - 236.0
     - 1.22
     - 34.7
     - 2.47
     - 9.22
     - 7.50
     - 101.2
   * - schematic
     - 246.1
     - 1.55
     - 45.9
     - 3.28
     - 6.95
     - 6.29
     - 82.5

The second table gives the share of each part at every corner, first of the series resistance at code 0 and then of the load's worst reflection loss. The model's RG of the array (2.276 ohm) is given as a share of the extracted resistance at code 0.

.. list-table::
   :header-rows: 1

   * - corner
     - R code 0 (ohm)
     - gate access
     - source-drain access
     - rest
     - model RG
     - load loss (dB)
     - gate access
     - source-drain access
     - rest
   * - tt
     - 8.05
     - 13.0 %
     - 6.6 %
     - 80.4 %
     - 28.3 %
     - 4.05
     - 7.4 %
     - 3.4 %
     - 89.2 %
   * - ss_hot
     - 9.54
     - 10.8 %
     - 5.3 %
     - 83.9 %
     - 23.9 %
     - 4.07
     - 7.3 %
     - 3.4 %
     - 89.3 %
   * - ff_cold
     - 7.06
     - 15.0 %
     - 7.7 %
     - 77.3 %
     - 32.3 %
     - 4.02
     - 7.6 %
     - 3.4 %
     - 89.0 %

The third table gives what the wiring capacitance on the rf net (17.6 fF in the extracted netlist) adds to the load at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - C code 0 (fF)
     - C code 15 (fF)
     - load loss (dB)
     - phase range (deg)
   * - tt
     - +5.8
     - +15.6
     - -1.15
     - -26.1
   * - ss_hot
     - +5.2
     - +15.5
     - -1.17
     - -26.2
   * - ff_cold
     - +6.8
     - +15.6
     - -1.12
     - -25.7

The drawn gate access takes 11 to 15 % of the series resistance at code 0 and 7.3 to 7.6 % of the load's loss, and the source-drain access 5 to 8 % and 3.4 %. The rest, the model's own part, takes 77.3 to 83.9 % and 89 %. The model's RG alone is 24 to 32 % of the series resistance at code 0. Its fixed offset RGO is 1.54 ohm of the array's 2.28 ohm, and by the inference of section 6.1 the drawn access partly repeats it. The wiring capacitance on the rf net costs 25.7 to 26.2 deg of phase range behind the line and lowers the load's loss by 1.1 to 1.2 dB. It remains the larger lever on the phase range, while the drawn gate access is the larger part of the loss that the layout adds.

The choice of one contact per gate was weighed on the earlier point of 18 instances of 0.6 um, with `make loss-split` of 2026-12-21 on commit 02453c5, run once with gate_contacts = 2 and once with gate_contacts = 1. One contact in place of two nearly doubled the drawn gate access at tt, from 0.96 to 1.77 ohm, and raised the estimated insertion loss by 0.6 dB at every corner. The single contact drew half the heads, which took 4.0 fF off the wiring capacitance at code 15 and gave 6.8 to 6.9 deg more phase range at every corner. The margin pass then chose the form on the phase shifter's own figures (Load study: varactor, series line and code, section 6).

7 Open points
=============

The gate heads, the gate buses and the rf feed add 4.4 fF to the load at code 15 at tt beyond the model's own allowance, which costs 7.4 deg of phase range behind the line (section 5.1). The gates are already contacted at one end. Fewer and wider instances, with less head per femtofarad, would lower it further, and the layout must keep the extracted Q, which the drawn gate access lowers (section 6.3).

What the model's fixed gate resistance RGO holds is inferred, not documented (section 6.1). Whether the drawn gate access repeats part of it stays open until the kit's documentation or its RF test structures can be read.

Antenna rules are not run by signoff, and none were run here. In the phase shifter the gates hang on long TopMetal2 lines.

The accumulation-mode load is not drawn. The load study shows it worse at 60 GHz on the kit's RF model (Load study: varactor, series line and code, section 3.3).
