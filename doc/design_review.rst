=============================
nilgai-shift design review
=============================

1 Scope
=======

The plan of the RTPS with OBT was reviewed before any circuit was drawn, and again later from the plan and the specification alone. This document keeps the project's record of both reviews. Each finding names the case that fails, its severity, the change to the plan and the test or run that must show the change. The last column says whether that test or run exists in this repository now. Findings whose test does not exist yet stand as rows of signoff/pending.

No finding eased a limit of the specification.

2 First review
==============

The first review was made by three reviewers who had no part in the plan. They worked concrete cases by hand and with short ngspice runs on the kit's models. Their findings R1 to R12 are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 22 8

   * - id
     - failing case
     - severity
     - change to the plan
     - test or run that covers it
     - exists
   * - R1
     - The OBT tank was budgeted with the RF ports open (400 to 600 ohm) but benched with 50 ohm on rf_in and rf_out. The lowest-band tank then falls to 100 to 180 ohm, and the margin to 0.6 to 1.1 at tt.
     - critical
     - Test mode is off-line, rf_in and rf_out unconnected beyond the DC blocks. An on-line figure with 50 ohm is printed for information only.
     - negres and startup benches that state their termination, and a test that the test-mode bench has no port termination
     - partly: the tank bench leaves rf_in and rf_out open beyond their DC blocks, with the test test_the_bench_leaves_both_ports_unterminated in tests/obt/test_tank.py; the negres and startup benches remain (plan:bench:negres, plan:bench:startup)
   * - R2
     - The lowest Im(Y) = 0 point is the series resonance of a feed stub with its cold-end capacitor (about 3.2 GHz), a pole of Y. margin_min would read 0.03 at every code.
     - major
     - The band is the lowest parallel resonance (Im(Y) rising through zero) above the stub resonance, in the figure and in the band check.
     - band-finder tests with a series resonance below the band, in both orders
     - yes: obt/band.py takes the lowest parallel resonance (Im(Y) rising through zero) and never a series one, wherever it lies, with the tests test_series_resonance_below_the_band and test_series_resonance_above_a_first_parallel_one (both orders), test_a_series_resonance_alone_is_not_a_band and test_the_first_parallel_resonance_below_a_series_one_is_the_band in tests/obt/test_band.py. On the drawn block the tank shows no stub series resonance (the cold end is a 0.1 ohm rsil) but a series resonance near 14 GHz between two parallel ones; the band finder takes the one at 8.0 to 9.0 GHz (OBT tank study, sections 2.2 and 3)
   * - R3
     - Feed stubs wired to vdd short rf_in, rf_out and both strips to vdd in LVS. DC-coupled S-parameter ports draw about 23 mA each through the stubs. A strip capacitance compared as strip-to-ground is off by 2 through the floating fingers.
     - critical
     - Series cap_cmim DC blocks at rf_in, rf_out and the vga_trim input, an rppd at each stub's cold end, labelled nets rf_a and rf_b. Magic's strip-to-finger coupling is compared with the model's C_S.
     - rtps60 LVS in signoff, and the strip-capacitance comparison
     - no
   * - R4
     - The collector swing rides on V_RF, so the varactor gate reaches 1.43 V at tt and about 1.55 V at ff_cold against the 1.5 V lv MOS maximum. vce_peak never binds in a DC-coupled pair.
     - major
     - Binding row mos_stress in the locked specification. The oscillation amplitude is sized against it.
     - startup bench at every code and corner
     - no
   * - R5
     - The kit's cross-section file has no permittivities or sheet resistances, so the model would fail or retype data.
     - minor
     - BEOL data come from the kit's interconnect technology file, with heights cross-checked against the cross-section file.
     - stack reader tests with a missing and a garbled file
     - yes: the stack reader takes every height, thickness, permittivity and sheet resistance from the interconnect file and cross-checks the heights with the cross-section file (Coupler and lines, section 2). Tests in tests/lines/test_stack.py, among them test_missing_itf, test_garbled_itf_line, test_xs_garbled_number and the cross-check cases that change a thickness or a gap of the cross-section file
   * - R6
     - 90 deg and 8 dB cannot both be met on the ideal-ratio budget. With the RF model's Q a ratio of 6 gives 84 to 92 deg and 7.8 to 8.8 dB.
     - critical
     - The budget is rebuilt on the lossy load, and the load study comes before the RTPS bench and searches the design space. Rows go to pending with their best figures if no point exists.
     - load study report and sparam bench
     - yes, without the OBT: the load study rebuilt the budget on the lossy load and recorded three attempts (Load study: varactor, series line and code, sections 3, 5 and 6). The margin pass searched the load, the buildable series line and the coupler together with the analytic four-port (make study-margin, tests in tests/load/test_margin.py), and the sign-off run of its point meets both rows at tt, ss_hot and ff_cold with least range 105.3 deg and worst loss 6.62 dB at ss_hot (rtps60: the phase shifter at 60 GHz, section 3), and the five crossings with at least 104.6 deg and at most 6.64 dB (make crossings). With the OBT attached and off (the tank study's switched far ends, the OBT lines and feed stubs on their drawn, folded paths), the sign-off run of commit 8f555b5 gives 105.1 deg and 6.67 dB at ss_hot, and the crossings at least 104.8 deg and at most 6.69 dB (rtps60: the phase shifter at 60 GHz, section 3)
   * - R7
     - The pair's -G is 55 to 81 % of g_m/2, and an rppd-referenced mirror gives 0.7 of the tt tail at ss_hot, so the margin at ss_hot is 1.45 to 1.9. A -g_m/2 hand figure would be too loose to catch a factor of 2.
     - critical
     - -G comes from the pair's own .ac run, with a degenerated g_m hand figure within 20 %. Sizing at ss_hot in the worst code, current and stress checked at ff_cold.
     - negres bench and the degenerated-g_m test
     - no
   * - R8
     - The CI estimate of 40 minutes was made for 8 cores. On 2 cores the same work takes 100 to 130 minutes against 60.
     - major
     - Budget on 2 cores: pulse-started start-up runs, mismatch on the one-port load bench, narrow fault builds.
     - each issue measures .ci/run on a clean clone and states the time
     - yes, for the load alone
   * - R9
     - The loss rows pass or fail on netlist form. rfmode=0 gives Q 16 to 29 at 60 GHz, one 20-finger rfmode=1 instance Q 1.4 to 2.2, ten 2-finger instances Q 4.7 to 8.4.
     - major
     - rfmode=1 and instances of one or two fingers in schematic, layout and extraction. rtps_load C and Q are compared between schematic and extracted netlist.
     - load bench at schematic and extracted level (rtps_load: reflective load of the RTPS, sections 4 and 5.1), the comparison of extracted and schematic C and Q in make check-load, the test test_schematic_has_every_varactor_in_rf_form, and the load study's choice among one-finger instances (Load study: varactor, series line and code, section 2.4) The sparam bench runs the same one-finger rfmode=1 instances, extracted, at three corners (rtps60: the phase shifter at 60 GHz, section 3).
     - yes
   * - R10
     - idd_ma read at one VDD source includes 46 mA of port current. Read at obt_core's pin it misses the tail current that enters through the stubs.
     - major
     - DC blocks (R3), and idd_ma as the total VDD current with en high less en low.
     - negres bench, with a hand sum of tail, reference and buffer currents
     - no
   * - R11
     - A frequency map built at tt and applied at ss_hot on absolute frequency errs by about 40 deg, since the pair capacitance moves about 1.3 fF.
     - major
     - The residual is defined on steps relative to code 0, the absolute map is printed for information, and the frequency is measured over at least 20 periods after settling.
     - calibration bench at three corners
     - no
   * - R12
     - A linear code-to-voltage map puts the whole tuning into codes 8 to 11, because the C-V step is steep.
     - minor
     - The sizing step writes a code table with equal phase steps at tt.
     - load study
     - yes: nilgai-shift size writes the equal-phase table into the build (Load study: varactor, series line and code, section 4), with the tests test_code_table_gives_equal_phase_steps and test_code_table_rejected

3 Second review
===============

The second review read the plan and the specification and simulated nothing. Its five cases are listed below with the project's reading of each. None of the parts they concern is built yet, so each case is a rule for that part and a row of signoff/pending. The rows start with plan:case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - case
     - failing case, in short
     - rule for the part
     - status
   * - 1 (R13)
     - rf_out is wired to vga_trim with no switch, but every OBT bench leaves rf_out open. One input near 50 ohm adds about 5 mS to a tank of about 1 mS, so at ss_hot with 1 mA of tail the margin falls to 0.8 to 1.1, and the frequency follows the trim state.
     - The negres, startup and calibration benches attach the extracted vga_trim at rf_out. vga_trim gets a test state under en that keeps the margin at 2 or more.
     - holds for the plan; partly built: the tank bench holds a model of vga_trim's test state at rf_out (a cap_cmim, an off 4-emitter npn13G2 and an rppd), listed as plan:case:vga_trim_test_state until vga_trim is drawn
   * - 2 (R14)
     - Each stub has its own cold-end rppd. With about 320 ohm and g_m near 19 mS the DC loop gain of the cross-coupled pair is about 6, so a latched state exists, which a matched .op and a kicked start-up run never reach.
     - g_m times each stub's own rppd stays below 1 at ff_cold. A larger drop goes into one resistor shared by both stubs. Start-up runs add pair mismatch and a slow en edge.
     - holds for the plan; not built yet, listed
   * - 3 (R15)
     - A load or port on the wrong end of a coupler strip is the same net in LVS and the same geometry to readback, so a coupler with swapped ends passes every check while the chip takes its output from the coupled port.
     - Readback finds where each series line, DC block, feed stub and OBT line meets its strip. lines.spice is built from that, and the geometry check fails on any difference from the intended connection.
     - holds for the plan; not built yet, listed
   * - 4 (R16)
     - The coupler's L and R have no independent check. An L matrix twice too large still passes every check that shares the same matrices, and the real coupler lands near 35 ohm and a quarter wave near 85 GHz.
     - L is compared with mu0 eps0 times the inverse of a separately computed air-filled capacitance matrix, and R with a skin-depth hand calculation, each within 20 %.
     - built: make check-lines compares the even- and odd-mode L of the model with mu0 eps0 inv(C_air) from the two-dimensional field solver of the same bars in air, with no shield (1.6 % and 7.1 % on the synthesised coupler, Coupler and lines, section 7). Tests: test_coupler_l_and_r_meet_their_second_computation, test_scaled_coupler_l_fails (halved and doubled L fail), test_swapped_mutual_l_fails, and the field solver's own tests against closed forms
   * - 5 (R17)
     - The accumulation-mode load needs its RF node near 0 V, while the same node feeds the pair's collectors and bases near VDD. No sizing resolves this, and a DC block added late lowers the ratio that won the study.
     - The accumulation-mode load is defined with its own series DC block and gate bias near 0 V, and the load study counts their loss and ratio penalty.
     - holds for the plan; not built yet, listed

4 Third review
==============

A third reviewer with no part in the change worked concrete cases through the accumulation-mode rule, the feed node, vga_trim's test state, the readback of strip ends and the coupler's L and R checks, with short ngspice runs on the kit's models. Its findings R18 to R20 are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 22 8

   * - id
     - failing case
     - severity
     - change to the plan
     - test or run that covers it
     - exists
   * - R18
     - A shared feed resistor that drops about the oscillation amplitude in test mode shifts V_RF by 0.15 to 0.28 V between corners. The calibration map is built at tt, so a 30 to 70 mV difference from tt gives 5.1 to 11.5 deg RMS against 5 deg.
     - critical
     - V_RF equal in both modes within 10 mV at every corner. No drop that follows the tail current. The feed node is tied to vdd through the small stub resistors, or held by a regulated feed that acts in both modes. The calibration bench prints V_RF in test mode less V_RF in normal mode, and the amplitude.
     - calibration bench at three corners
     - no: the feed node, obt_core and the calibration bench are not built (pending rows plan:bench:calibration and plan:case:pair_latch)
   * - R19
     - The same drop takes the tail's headroom. The common emitter falls from 0.27 to 0.17 V at ss_hot and to 0.09 V at the slow-cold crossing, and the tail current by 13 to 21 %, so the margin sized at ss_hot falls.
     - major
     - Headroom stated without any test-mode drop. Mirror and enable switch sized for it. The mirror's V_DS printed at ss_hot and at the slow-cold crossing.
     - startup bench and the crossing study
     - no: obt_core, the startup bench and the crossing study are not built (pending rows plan:bench:startup and plan:study:crossing_corners)
   * - R20
     - A perimeter skin-depth figure for the coupler's R leaves out edge crowding and the ground return, so a correct model is about 2.2 times it and fails, while a model with R halved by a bug passes within 9 %.
     - major
     - R is checked with Wheeler's incremental-inductance rule on the separately computed air-filled inductance, with the walls receded by half a skin depth, within 20 %. A halved and a doubled R must both fail.
     - model tests
     - yes: make check-lines compares the even- and odd-mode R of the mesh with Wheeler's rule on the field solver's air-filled inductance (-5.5 % and -7.3 % on the synthesised coupler, Coupler and lines, section 7). Tests: test_coupler_l_and_r_meet_their_second_computation, test_scaled_coupler_r_fails (R halved and doubled both fail), test_scaled_microstrip_r_fails, and the field solver's Wheeler tests against wide parallel plates

The reviewer also found sound the rule that g_m times each stub's own resistor stays below 1, the inductance check against mu0 eps0 times the inverse air capacitance (internal inductance about 3 % at 60 GHz), and the readback of strip ends.

5 Review of the changes in step 3
=================================

Step 3 (the coupler model, its synthesis and the line netlists) changed the plan in five places: no CPL version of the coupler, lines.spice written from the synthesised geometry until readback exists, the ground width synthesised with the strip width and gap, single lines as TopMetal2 microstrips over a Metal1 plane (which cannot reach the load study's 100 ohm), and the ladder's R held at 60 GHz. One reviewer with no part in the change was given only the specification and the changed plan. It built its own cases at the worst corner (a varactor bank in ngspice at ss_hot, its own two-dimensional Laplace solve of the microstrip, its own CPL and ladder decks, and a cross-coupled npn13G2 pair with a 15 GHz tank) and reported the findings below. The figures in the second column are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - response
     - where it stands
   * - F1
     - The buildable 2.0 um strip at 8 deg carries 30.1 pH against 36.9 pH for 100 ohm at 8 deg, and costs about 5 deg of phase range at every corner (90.6 to 85.6 deg at ss_hot in the reviewer's bench). A longer line with the same inductance recovers only part, because it adds shunt C, and full recovery breaks the line rule at ff_cold. The load bench still uses the 100 ohm line, so the loss stays hidden.
     - major
     - Accepted. The reviewer took the strip at 81.5 ohm, the model's figure before F2 was mended; with the mended model the strip gives 92.4 ohm, so the cost is smaller but not zero. The load bench and the line are moved together onto the buildable line in step 4, with line and varactor sized again under the line rule.
     - pending row plan:case:series_line_impedance
   * - F2
     - The microstrip figures implied an effective permittivity of 4.53, above the oxide's 4.1. The reviewer's layered Laplace solve gave 2.9 to 3.5 and put C about 20 % high, so the stubs and OBT lines came out near 81 and 77 deg instead of 90 and 85 deg.
     - major
     - Accepted and mended: the microstrip C came from a finite-difference solve of the kit's layers, with an effective permittivity of 3.5, and the lines were sized again. Since the margin step it comes from a closed form in the same layers, and the finite-difference solve and the method of moments serve only as its second computations (Coupler and lines, section 5; review M3). The coupler's capacitances are also compared with the layered solve (-8.4 % even, +1.1 % odd).
     - built; tests in tests/lines/test_layered.py and tests/lines/test_linecheck.py
   * - F3
     - The plan's own R figures mean the ladder's R is 2.4 times too high at 10 GHz and 1.7 times at 20 GHz. In the reviewer's toy pair a tank Q of 2.3 instead of 5.5 gave an amplitude of 0.53 V instead of 0.91 V, so vce_peak and mos_stress read low, which is not conservative. The 60 GHz L also misses about 20 nH/m of internal inductance at 10 GHz.
     - major
     - Accepted as a rule for step 6: the OBT benches take R and L at the oscillation frequency, or a fitted R(f) network, and the stress rows are read with them.
     - partly built: the tank bench and the ring-down take R and L at the band's middle, 8.6 GHz (lines_band.spice from lines.models.lines_at, tests in tests/lines/test_lines_band.py); the start-up .tran remains with plan:case:line_r_at_obt
   * - F4
     - lines.spice from synthesis and from readback share one path with no mark of which it is, so a sign-off run could use synthesised geometry without slits, bends or tees.
     - major
     - Accepted in part: lines.spice now states its geometry source and a digest of the geometry. The benches that refuse a synthesised source come with readback in step 5.
     - third comment line of lines.spice; pending row plan:case:lines_provenance
   * - F5
     - k_L of 0.694 against abs(k_C) of 0.747 gives 25.7 dB of isolation, which the formula 2 abs(Gamma) abs(S21) abs(S31) leaves out. In the reviewer's full four-port with loads the phase range moved by -3.8 to +6.9 deg and the worst loss by -0.25 to +0.31 dB against an equal-velocity coupler.
     - minor
     - Accepted: the S-parameter bench of step 4 takes the coupler as the ladder, a full four-port, so the rows include it. A stronger weight on equal velocities is limited by the ground width, which already sits at the project's 30 um limit.
     - step 4 (plan:bench:sparam)
   * - F6
     - A solid Metal1 plane breaks the slit rule for plates over 35 x 35 um and weighs on the Metal1 density.
     - minor
     - Accepted for step 5: the plane is drawn with slits, read back and modelled.
     - pending row plan:case:line_plane_slits
   * - F7
     - The coupler is 63 um longer than the 420 um of the area budget, and the four long lines (2.3 mm) put the core-area row at risk.
     - minor
     - Noted for the rtps60 layout of step 5, where lines are folded and the core-area row is first judged.
     - met: the drawn rtps60 is 0.2492 mm2 (section 6)
   * - F8
     - The 10 GHz .tran check of the ladder uses the same R on both sides, so it tests only the discretisation, and at 20 GHz with a 2 ps step the ladder errs by 0.8 %.
     - minor
     - Accepted for step 6: the ladder is checked at 15 and 20 GHz with the start-up bench's own time step and against R(f).
     - pending row plan:case:ladder_tran_check

The reviewer found sound: dropping the CPL (its own CPL decks gave 1.12 V out for 0.5 V in at a 0.5 ps step and 1.5e80 V at 0.1 ps, and held only with R divided by 1000); k = 0.72 on its own (the imbalance costs 0.003 dB); the spacing and slit rules for the synthesised geometry; the line rule with the assumed line (0.846 at ff_cold); and a line Q near 16 by hand. The coupler figures quoted in F5 are those of the plan as reviewed; the mended model gives k_L 0.679 and abs(k_C) 0.758 (Coupler and lines, section 7).

6 Review of the rtps60 floorplan (step 5)
=========================================

Drawing rtps60 added to the plan what the architecture leaves open: where the
lines run, how the two OBT lines reach one core while rf_in and rf_out reach the
cell edge (one crossing at each end, a TopMetal1 underpass under a TopMetal2
line), the junction pads, the Metal1 plane with its slots and reach, how the
coupler's grounds meet the plane, and where the pins come out (rtps60 laid out
whole, sections 1 to 3 and 5). One reviewer with no part in the layout was given
only the specification, the architecture and that plan. It built a stand-in
phase shifter fitted to the sign-off figures at ss_hot (93.6 deg, 6.75 dB) in its
own nodal solver, with line impedances and couplings from its own
two-dimensional finite-difference solve of the kit's stack, and reported the
findings below. The figures in the second column are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - response
     - where it stands
   * - L1
     - Read as TopMetal2 over TopMetal1 like the strips, each 24 um junction pad is a line of about 33 ohm, 4.4 fF of shunt C at each loaded port, and takes 3.6 deg of phase range at ss_hot, the whole margin. A pad of 50 ohm costs +0.06 deg.
     - major
     - The plan did not say which metals the pads use. The emitter draws them on TopMetal2 alone, about 50 ohm over the plane, which the plan now states. The pads enter the bench with the readback.
     - drawn on TopMetal2 alone; pending row plan:case:drawn_extras
   * - L2
     - With the coupler's grounds tied to the plane at its four corners only, the ports share a ground-return inductance of about 15 to 25 pH by hand; 10, 20 and 40 pH cost 0.8, 1.8 and 4.9 deg of range. The two ground strips, joined through about 175 um of plane at each end, may carry a differential ground mode near 64 GHz.
     - major
     - Accepted and mended: a fence of tabs, 12 um square at no more than 50 um pitch (eleven along each edge), ties each ground strip through via stacks to a Metal1 strip under its outer edge, which joins the bands' planes. The ground mode needs an EM solve, which this machine has not got.
     - built (tests: test_the_ground_strips_are_tied_along_their_length); pending row plan:case:ground_mode
   * - L3
     - The crossings with the pads beside the port paths couple each load net to an RF port by about 4 to 5 fF, which moves the range by +0.7 to +2.3 deg and the isolation to 19.6 to 25 dB. The two ends differ, because an OBT line crosses at one and a feed stub at the other.
     - minor
     - Accepted in part. Which line crosses follows from the topology (one OBT line must cross, and the other end's crossing line must reach the other band). The TopMetal1 under each crossing now narrows so that both overlap by 16 um2. Magic's extraction of rtps60 (capacitance only, on commit 5ce897b) gives 35.28 fF from rf_a to rf_b against 31.53 fF for the coupler alone, so 1.9 fF at each end, down from 2.7 fF before the narrowing. The crossings enter the bench as lumped C with the readback.
     - built (tests: test_both_crossings_overlap_alike); pending row plan:case:drawn_extras
   * - L4
     - A readback by label and layer would measure the loaded strips with their pads (521.56 um against 497.56 um) and fail the geometry check, and the extra parts would still be left out of the bench.
     - major
     - Accepted as a rule for the readback: the coupler is its own cell, rtps60_coupler, and is measured there (make report-layout already reads its geometry back from the GDS and finds it equal to the synthesis), while the pads, port paths, crossings and fence become lines and lumped elements of lines.spice.
     - pending rows plan:step:readback and plan:case:drawn_extras
   * - L5
     - obt_core, en and obt_out are missing, and the core's pins have no route out of the bottom band.
     - major
     - obt_core is drawn in steps 6 and 7. The plan now keeps the space between the core area and the cell's bottom edge free, so that its pins leave downwards.
     - pending row plan:cell:rtps60_obt
   * - L6
     - With the two stub resistors joined only by the level above, the feed node is not inside rtps60. At ff_cold about 1 mA per side flows in test mode only, and a 700 um Metal2 join fed from one side drops 12 mV, more than the 10 mV the architecture allows between modes, and unequally for the two sides.
     - major
     - Accepted and mended: the far ends of both stub resistors rise to TopMetal1 and are joined by one 3 um route along the top edge, the feed node, with the vdd pin in its middle. Each half is about 115 squares at 18 mohm per square (the kit's TopMetal1), 2.1 ohm, so 1 mA drops about 2 mV, the same on both sides. vdd is one pin.
     - built (tests: test_the_feed_node_is_one_net_with_one_pin)

The reviewer found sound: the plane's reach of 13 um either side of each line
(impedance up by 0.3 to 1.6 %, +0.4 deg) and its slots; the port paths (+0.4 deg,
+0.1 dB, return loss 17.4 to 16.9 dB); a worst loss increase of 0.12 dB in every
case; the DC blocks' orientation; the turned left end; the stubs' cold ends
(5 to 8 deg of detuning adds about 4 fF); the checks before Magic; and the core
area of 0.020 mm2. It could not check the real load network, the OBT's off
state, the ground mode, the crossing C beyond about 30 %, the obt_core leads and
the OBT frequency. Its estimate that the area would be marginal held: the drawn
cell is 0.2492 mm2 against 0.25.

7 Review of the margin step, the OBT's off state, the phase steps and the grouped package
=========================================================================================

After the first whole phase shifter was measured (93.6 deg and 6.70 dB at ss_hot
without the OBT, 93.3 deg at the worst crossing), the plan gained a margin step
(step 4b), a rule for the OBT lines in normal mode, phase-step figures and a
package grouped by structure. One reviewer with no part in the change worked
cases through it by hand. Its findings M1 to M6 are listed below in the
project's words, with where each stands in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - M1
     - The drawn stub resistor (rppd 4 um by 2 um, about 147 ohm at tt) gives g_m R of about 6.7 at ff_cold with 1 mA a side, so the DC latch of R14 returns, and V_RF moves 80 to 134 mV between the modes against 10 mV. The 60 GHz benches cannot see it, because the stub capacitor shorts the cold end.
     - critical
     - Each stub's resistor at most about 8 ohm (a wide, short rppd or an rsil), and the sizing step refuses a resistor with g_m R of 1 or more at ff_cold or more than 10 mV of drop a side.
     - built: the cold end is an rsil of 40 by 0.5 um (0.24 to 0.38 ohm); the sizing step refuses a cold end that drops more than 10 mV a side in its whole DC path, that has g_m R of 1 or more, or whose resistor lies within a factor of 5 of the cold-end capacitor's reactance at the OBT band (tests in tests/lines/test_cold_end.py, among them test_a_drop_just_past_the_limit_is_refused and test_a_loop_gain_of_one_is_refused, and the refusals in tests/test_flow.py); the operating point of the negres bench remains with plan:bench:negres
   * - M2
     - With the fixed tt code table, code 15 alone takes 47 deg at ff_cold, so flatness_db at ff_cold comes to about 1.5 dB against 1.0 dB.
     - major
     - flatness_db is taken over phase states set by each corner's per-die code table and trimmed with the tt trim table, with the fixed-table figure printed beside it.
     - pending rows plan:bench:calibration and plan:bench:trim
   * - M3
     - A finite-difference solve of the section along a strip takes the strip as infinitely wide and leaves out the fringe of the 9.8 um tall stacked strip, so a correct model would read 0.57 to 0.75 of it and fail.
     - major
     - The deciding strip-to-shield figure is Magic's extraction of a copy with the fingers merged into a plane, times a closed-form grating factor, within 15 %. No model that feeds ngspice uses a field solver.
     - partly built: the single lines take their capacitance from a closed form of a thick strip in the kit's layered dielectric (lines/closedform.py), with the finite-difference solve and the method of moments only as its second computations in make check-lines (tests in tests/lines/test_closedform.py); the merged-plane strip-to-shield check stays on the pending list (plan:check:strip_plane)
   * - M4
     - An 85 deg OBT line shows a high impedance at its strip only with about 0.5 pF at its far end, which would stay in the test-mode tank at 17 to 50 times the pair's capacitance.
     - minor
     - The far end is an RF short in normal mode that en opens, or the line is about 180 deg less the core's off-state angle. A fixed 0.5 pF is not used.
     - built: the OBT line ends in a switched RF short that en releases (a cap_cmim and a 400 um sg13_lv_nmos in obt_core), and the sparam bench carries it with the pair off; the phase shifter keeps 105.1 deg and 6.67 dB at ss_hot and obt_off_loss_db is 0.33 to 0.37 dB in the sign-off run of commit 8f555b5, with the lines on their drawn paths (rtps60: the phase shifter at 60 GHz, section 3). The devices stand in the bench until obt_core is drawn (plan:cell:obt_core)
   * - M5
     - With a regulated feed, a control voltage referred to VDD shifts V_GS by VDD less V_RF, and code 0 would need -0.12 V at 1.08 V.
     - minor
     - The control voltage is referred to the feed node, and the clipped end of the range at low supply is stated.
     - built: the code table holds V_GS per code and every bench drives vctrl as V(feed) less V_GS, clipped at 0 V and the supply; the sparam bench prints step_max_deg and step_min_deg at each corner as rows of our own (tests test_control_of_the_bench_follows_the_feed_and_clips_at_0_v, test_largest_and_smallest_step_in_either_order and test_step_figures_against_the_touchstone_files in tests/rtps/test_sparam.py; the clipped end at low supply is stated in rtps60: the phase shifter at 60 GHz, section 4)
   * - M6
     - If the ngspice and Magic runners and the kit reader sit with the flow at the top of the package, the groups that run them import back up.
     - minor
     - The runners and readers form a base that the groups import, and the base imports neither a group nor the flow.
     - built: the package is grouped into lines, layout, rtps and load over a base (description, kit, ngspice, magic, spec, spice, buildfiles), and tests/test_imports.py fails on an import up or across the groups and on a cycle

The reviewer found sound the -j6.6 ohm of the open OBT line, Magic's 66 % and
94 % ratios for the strip-to-shield capacitance, the 2.9 um strip height, the
102 deg and 7.0 dB targets of the margin step, the 15 dB of return loss to
spare and the tt step of 6.7 deg.

8 Held-out probes of the test-mode tank and the control reference
=================================================================

At the same review, held-out ngspice runs on the first whole phase shifter (its
sign-off decks with the extracted loads, the 85 deg OBT lines added from each
strip, rf_in and rf_out open beyond their DC blocks, no core) measured the
test-mode tank before the OBT was designed, once with the line R of lines.spice
and once with it halved as the skin effect gives near 15 GHz. Their findings are
listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - H1
     - The test-mode band lies at 14.1 to 15.7 GHz with a differential tank of 150 to 340 ohm (line R halved), not the 0.9 to 1.2 kohm of the first OBT budget.
     - critical
     - The OBT budget is rebuilt on the measured tank, with the tail window, the reference spread, the feed options and the stub resistor at the chosen current, and a tank study comes before the core.
     - built: the tank study measured 256 to 392 ohm at 8.0 to 9.0 GHz on the margin step's block with the chosen lines (make tank), and the tail window from it (OBT tank study, section 5); the negres bench remains with plan:bench:negres
   * - H2
     - With the 60 GHz line R the band frequency is nearly flat over the upper codes and the tt map misses by 14 to 31 deg RMS; the line R at the band decides the figure.
     - critical
     - The OBT lines and their far end are chosen for the off state and for the predicted residual, and the OBT benches use the line R and L at the band.
     - partly built: the tank bench prints the band per code, the least sensitivity and the predicted residual at three corners (make tank) and the five crossings (make tank-crossings), with the line R at the band. The chosen lines, drawn folded, predict 11.6 and 13.4 deg RMS at ss_hot and ff_cold (make all of commit 8f555b5), which misses; the study's candidates and levers are in the OBT tank study, section 4, and the miss is on the pending list (plan:case:tank_residual)
   * - H3
     - With the control referred to ground, code 0 is a different V_GS at each corner and the steps spread from 0.4 to 47 deg.
     - major
     - The control voltage is referred to the feed node.
     - built (see M5): on the margin-step design the sign-off run gives steps of 6.1 to 8.1 deg at ss_hot and 3.5 to 9.6 deg at ff_cold (rtps60: the phase shifter at 60 GHz, section 3)

9 Review of the OBT tank plan
=============================

The changes after the held-out probes went to one reviewer with no part in them.
Its findings are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - N1
     - A cold-end resistor of 2 to 8 ohm beside the 1.35 pF cold-end capacitor (7.9 ohm at 15 GHz) is the lossiest choice and lowers the tank to 82 to 147 ohm.
     - critical
     - The resistor is well below or well above the capacitor's reactance at the band, and the sizing step refuses one near it.
     - built: the rule is the third of the cold-end rules (factor 5 either way), with its tests test_the_resistor_must_clear_the_reactance_by_the_factor, test_the_refusal_names_both_bounds and test_the_reactance_is_judged_at_the_worst_corner_in_either_order in tests/lines/test_cold_end.py; the rsil of 0.24 to 0.38 ohm clears a ceiling of 1.36 to 1.66 ohm. The tank bench with the chosen resistor remains with plan:study:obt_tank
   * - N2
     - The off-state rule fitted only lines near 90 deg or longer, while the line that met the test-mode duty is about 42 deg.
     - critical
     - For any length the far end shows +j Z0 cot(theta) at 60 GHz, and the length and far end are chosen together.
     - built: the study ran both duties for each candidate (make study-tank, OBT tank study, section 4); only the switched far end keeps the phase row, and the short-line and junction-switch arrangements are recorded with their figures
   * - N3
     - A least sensitivity of 5 MHz per degree admits a residual over the row.
     - major
     - The lines are chosen on the residual predicted from .ac, at most 3 deg RMS; the sensitivity is printed only.
     - built as a rule: the lines were judged on the residual from .ac at three corners and the crossings, the sensitivity printed only; no candidate that keeps the phase row reaches 3 deg, which stays on the pending list (plan:case:tank_residual)
   * - N4
     - The tail window was stated from middle tank values.
     - major
     - The window is stated for each feed option from the tank extremes.
     - built: make tank states the window from the tank's extremes for each feed option, 1.24 to 1.51 mA tied and 1.24 to 2.81 mA regulated, with tests in tests/obt/test_window.py and tests/obt/test_tail.py; the review of the study found the top about a quarter lower with a real tail node (section 11, T1), and the regulated feed was chosen (plan:case:regulated_feed, plan:case:tail_window_top)
   * - N5
     - The 10 mV rule counted only the resistor, and a regulated feed had no port and no place in idd_ma.
     - minor
     - The rule covers the whole DC path, and a regulated feed becomes the port vfeed with its current in idd_ma.
     - partly built: the sizing step counts the stub's own metal, its vias and the resistor, and the layout step judges the drawn path to the vdd pin (tests in tests/lines/test_cold_end.py); the vfeed port and idd_ma remain with plan:bench:negres
   * - N6
     - The order of work put step 6a after the readback, and the new figures had no second computation.
     - minor
     - Order reordered; ring-down in .tran, a hand case of the residual and the per-die table chosen again added as second computations.
     - built: the ring-down of one code in .tran against the band finder on the same circuit's .ac (make check-ringdown, +0.18 % at tt, code 8; tests in tests/obt/test_ringdown.py), and the residual against hand cases (tests/obt/test_residual.py); the per-die table chosen again waits for the start-up runs (plan:bench:calibration)

10 Review of the varactor fault after the margin step
=====================================================

On the margin-step design a halved varactor width no longer fails the phase row:
the halved load lies nearer the coupler's centred impedance, so the sign-off run
of the fault gave 120.8, 111.6 and 124.5 deg at tt, ss_hot and ff_cold, and 8.36,
8.40 and 8.30 dB, with the 6 um landing that the review was given. With the 7 um
landing that was drawn after the review it gives 119.6, 110.5 and 123.4 deg and
8.24, 8.29 and 8.19 dB. The plan's fault row was changed to fail spec:insertion_loss.
Before it was built, one reviewer with no part in it was given the specification
and the changed plan alone. It ran the kit's varactor in ngspice into a simple
phase shifter of its own and reported the findings below, listed in the project's
words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - V1
     - The fault fails the loss row by only 0.30 dB at ff_cold. In the reviewer's own model the halved load loses 7.86 to 7.94 dB and passes every row, and 5 % less varactor resistance cuts its loss by 0.23 to 0.31 dB, so the catch lies within the model's uncertainty.
     - major
     - Keep the row with its margin stated, and add a fault that fails the phase row.
     - built as planned: the fault fails spec:insertion_loss at every corner in the flow's own sign-off run (by 0.19 to 0.29 dB with the 7 um landing), a margin stated here; a fault on the phase row is pending (plan:fault:varactor_phase)
   * - V2
     - The phase row has no varactor fault. A doubled width fails it in the reviewer's model (78 to 84 deg), but its series-line rule product is about 1.9, so the sizing step refuses it before sign-off and it cannot be planted as a sign-off fault as the flow stands.
     - major
     - A varactor fault that fails spec:phase_range and builds.
     - pending row plan:fault:varactor_phase
   * - V3
     - A fault planted in the description changes schematic and layout together, so it cannot show that sign-off uses the drawn and extracted varactor and not the schematic.
     - major
     - A direct check of the extracted load against the margin step's figures at both code ends and each corner, and a fault that substitutes the schematic varactor.
     - partly built: make check-load compares the extracted load with its schematic at both ends of the code table at tt within 10 % in C (+8.6 % at C_min, -1.6 % at C_max); the check at each corner against the margin step and its fault are pending (plan:check:extracted_load)
   * - V4
     - The centred impedance does not double when the width halves: C_max falls to 0.59 of itself and C_min to 0.64 in the kit, because the finger-end fringe and the wiring stay, so the centre rises to about 30 to 40 ohm, not 48 ohm.
     - minor
     - State the centre as about 30 to 40 ohm, or on the load seen through the line.
     - taken: the sign-off configuration says only that the halved load lies nearer the coupler's centred impedance
   * - V5
     - The series-line rule product of the chosen point is 0.96 on the extracted C_max at ff_cold, a margin of 3.6 %, and no sign-off row checks it on the extracted load.
     - minor
     - Check the rule on the extracted C_max at each corner, or state the margin.
     - partly built: the margin search keeps every point under 1 on each load's largest extracted C over its sweep and the corners (test_lines_past_the_rule_are_left_out), and the sizing step refuses a product of 1 or more on the schematic load; a check on the signed-off extraction is pending (plan:check:extracted_load)

The reviewer found sound the rule product of 0.964, the centred-impedance
arithmetic as stated, the largest C_max at ff_cold, the figures of the fault run
against the rows, and the one-ended gate contact against the kit's ngcon=2.

11 Review of the OBT tank study's choice
========================================

Before the OBT lines were redrawn, the changed plan (the chosen lines and switched
far end, the test-mode tank and its residual, the tail window and the feed node,
with the figures of held-out runs) went to one reviewer with no part in it, given
the specification and the changed plan alone. It worked cases by hand and in
ngspice on the kit's models, with idealised tanks of its own where it lacked the
block. Its findings are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - T1
     - The (2/pi) I R amplitude is not an upper bound once the tail node carries capacitance: on an idealised ff_cold tank of 391 ohm with a 1.15 V feed and 2.8 mA, the amplitude rose from the predicted 0.697 V to 0.881 V with a 400 um mirror (+26 %) and the node peak passed 1.5 V, so the window's top is about 2.3 mA, not 2.8 mA.
     - major
     - The window's top is stated from the bound and marked as about a quarter high; the start-up runs with the real mirror set it.
     - taken: OBT tank study, section 5, and architecture, section 5.2; pending row plan:case:tail_window_top
   * - T2
     - The plan scaled the pair's -G linearly with the tail; it grows more slowly, so a margin of 2 needs about 1.3 mA, not 1.5 mA, and the stated reason for the regulated feed did not hold as written.
     - minor
     - The window's low end comes from the pair's own .ac over its tail, and the reason for the regulated feed is restated with T1.
     - built: make tank gives 1.24 mA for a margin of 2 and 2.08 mA for 3 at ss_hot (tests in tests/obt/test_tail.py and tests/obt/test_window.py); the regulated feed is chosen because the tied window closes once T1 is counted
   * - T3
     - The residual and the tank were given at a 2.5 mA tail, outside the window, and the pair's capacitance moves by about 6 fF between 1.5 and 2.5 mA at ss_hot, more than the 4.4 fF of the HBT corner.
     - major
     - The bench runs at the description's planned tail of 2 mA, and the study reports the residual at 1.5 and 2.5 mA.
     - built: 11.6 deg at 2 mA, 11.3 at 1.5 mA and 11.8 at 2.5 mA at ss_hot (make study-tank, OBT tank study, section 4); a tail that differs between corners enters the core step (plan:case:tank_residual)
   * - T4
     - The far end was chosen on the rows that pass while the failing residual row was left out of the choice; the released 240 um switch of the reviewed plan added 118 to 125 fF at col in test mode, and narrower switches or a biased drain would lower it.
     - major
     - The residual joins the criteria, and the study runs every candidate on both benches.
     - built: make study-tank runs eleven candidates; the switch width and line length move the residual by less than 1 deg, and only the candidates with the core at the strips reach 1.5 to 4 deg, at the cost of the phase row (OBT tank study, section 4)
   * - T5
     - A change of the worst-state loss (0.073 dB) does not bound the loss that the OBT adds in other states; the line's own 60 GHz loss dominates the shunt at the strip.
     - minor
     - obt_off_loss_db is the largest per-code increase, as the specification defines it.
     - built: the sparam bench prints it per code against the same phase shifter without the OBT, 0.33 to 0.37 dB in the sign-off run of commit 8f555b5
   * - T6
     - The regulated feed is chosen, but every figure comes from benches with the feed tied to VDD, and the regulator's output at tt is not stated.
     - minor
     - State it, and run the benches again when the regulator is built.
     - listed: OBT tank study, section 6, and plan:case:regulated_feed
   * - T7
     - The stress estimate takes the varactor gate at the col voltage, while the 676 um line between col and strip can step the voltage up or down at the band.
     - minor
     - mos_vmax_v is read at the varactor gates in the start-up runs, as the specification defines it.
     - listed with plan:bench:startup

The reviewer found sound the switched far end's impedance at the strip (630 to
1260 ohm at ss_hot over its swept line loss), the 91 deg length, the switch's
terminal voltages in both modes, its node s at DC and at the en edge, the
released switch's small loss in test mode, the stress-formula algebra, the
margin of 3.3 at 2.5 mA against 247 ohm, V_CE of the pair, saturation and the
tail's headroom with a 400 um mirror.

12 Review of the band rule, the ring-down and the study's candidates
====================================================================

The second part of the change (the band rule, the ring-down, the study's
candidates and what sets the residual) went to a second reviewer with no part in
it, given the specification, the changed plan and the first review alone. It
fitted a lumped tank to the plan's figures and ran start-up, ring-down and pair
runs of its own on the kit's models. Its findings are listed below in the
project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - U1
     - The next parallel resonance near 18 GHz holds an oscillation of its own. In the reviewer's model at tt and 2 mA, a code with 11 % more strip capacitance started there from a plain 10 uA kick (18.31 GHz), and a burst at 18 GHz kept a code that starts in the band at 18.67 GHz; states_oscillating and margin_min would both pass such a code.
     - critical
     - The core step holds the margin at the next resonance up at 0.7 or less at every code and corner by design, and the start-up runs start each code from the en edge and from a burst at that frequency; states_oscillating counts only codes that settle inside the .ac band (architecture, sections 1.4, 2.1 and 3.4).
     - listed: make tank prints the next resonance and its largest margin per corner (3.15 to 6.14 today), with the tests test_the_strongest_next_band_in_either_order and test_the_crossings_are_recorded_in_frequency_order; the rule and the runs are plan:case:second_band
   * - U2
     - The ring-down at 0.4 mA is another circuit from the band at 2 mA (about 1.5 % apart, 10 fF of pair capacitance), and 2 % of 8.8 GHz is about 76 deg of 60 GHz phase at the least sensitivity, while the residual needs about 12 MHz.
     - major
     - The ring-down is stated as a check of the band finder on one circuit; the band steps from .ac are to be compared with the settled .tran frequencies at the design tail at every code within about 1 MHz.
     - taken: OBT tank study, section 2.5; the step comparison is plan:case:band_steps_tran
   * - U3
     - In the reviewer's model a 1 mA kick drove the 0.4 mA pair into compression, and the 18 GHz resonance, which grows at that tail, moved the count from +2.25 % to +15.9 % with the kick's size.
     - major
     - Run at a tail where both resonances decay, with two small kicks that must agree, and keep the next resonance out of the count.
     - built: the ring-down runs at 0.3 mA, refuses a next resonance whose Re(Y) is not above 0, sets the kick's flat width so that its spectrum has its first null on that resonance (from the same circuit's .ac, run first), and requires kicks of 0.1 and 0.3 mA to agree within 0.5 % (tests in tests/obt/test_ringdown.py). On the block, 0.4 mA had made both resonances grow, which the first +0.18 % did not show
   * - U4
     - The changed rule takes the lowest parallel resonance; a feed path of 0.3 nH against the cold-end capacitors could add one near 6 GHz below the stubs' own series resonance (7.45 GHz with a floating cold end) once the regulated feed has its own impedance.
     - minor
     - Check the band finder's choice again with the regulator's impedance.
     - listed with plan:case:regulated_feed (architecture, section 1.2)
   * - U5
     - The plan read the switch width's effect as under 1 deg while its own figures at ff_cold move 12.9 to 10.7 deg, and the pair's size was not tried; a 2-emitter pair halves the capacitance shift between HBT corners (4.67 to 2.71 fF) and keeps a margin of 2.32 at 2 mA.
     - major
     - Add 2- and 1-emitter pairs to the study, and run the tank at corners of one changed part.
     - built: make study-tank gives 11.0 and 11.9 deg at ss_hot and ff_cold with a 2-emitter pair (margin 2.40) and 10.5 and 10.9 deg with a 1-emitter pair (margin 1.72, under the row), against 11.6 and 13.4 deg with 4; make tank-crossings shows typical MOS devices lowering the residual at ss_hot to 5.9 deg and typical HBTs to 8.3 deg, so the varactor's process carries most of it (OBT tank study, section 4; runs on commit 8f555b5). The switch's effect at ff_cold is now stated as up to 2.3 deg
   * - U6
     - The study's tank runs at 2 mA with the feed tied to VDD, outside the tied window (1.51 mA, about 1.2 mA corrected) and near the top of the corrected regulated one (about 2.2 mA).
     - major
     - State the corrected window.
     - taken: OBT tank study, section 5; the benches run again with the regulator (plan:case:regulated_feed)
   * - U7
     - The switch grew from 240 to 400 um without a note, and the off loss's definition was not stated in the second part.
     - minor
     - Say so.
     - taken: the study gives the 400 um switch's reason (the off loss of the narrower switches) and obt_off_loss_db as the largest per-code increase

The reviewer found sound the slope rule for parallel and series resonances, the
margins at 1.5, 2 and 2.5 mA against its own pair conductance, the pair's
conductance at 18 GHz against 8.5 GHz, the ring-down idea when the next
resonance is damped (within 0.15 % in its model), V_CE of the pair in both
modes, and the phase, loss and off-loss figures.

13 Review of the folded lines
=============================

The plan's sections 3.2, 4.1, 4.4 and 6.2 were changed so that the feed stubs
and OBT lines are modelled on their drawn, folded paths with their runs
coupled, drawn at the length at which each fold has the straight sized line's
input susceptance at 60 GHz, and rendered after the layout. The change was
built and run on the sign-off's rows before the review, not after it. The
changed plan and the specification alone then went to one reviewer with no
part in it, who worked cases by hand, with its own two-dimensional solves of the
kit's stack and in ngspice on the kit's models at tt and ss_hot. Its findings
are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - change to the plan
     - where it stands
   * - W1
     - C = c K^-1 takes one dielectric, while the kit's stack is layered: neighbouring runs couple by about 0.14 in L and 0.10 in C. On the reviewer's 846 um fold the resonance moved from 59.1 to 57.5 GHz and the admittance at 60 GHz by about +j0.5 mS per line.
     - major
     - Take C from a layered solve of the same runs.
     - built: C_n is the Maxwell matrix of the runs by finite differences in the kit's layers over one run's (lines/meander.py); test_the_layered_capacitance_solver_meets_the_one_dielectric_solve and test_the_kits_layers_couple_the_runs_less_by_capacitance_than_by_inductance. The EM solve of one fold it proposed is not run (no EM solver runs in this flow)
   * - W2
     - Keeping each run's R leaves out the mutual R (about 8 % of the run's own) of the shared return and of proximity; with opposite currents the fold's R is about 9 % lower, so the model understated the tank's Q.
     - major
     - Take the fold's R matrix from the quasi-static mesh at 60 GHz and at the OBT band.
     - built: R_n and L_n from the partial-inductance mesh of the single line, at the frequency of each line file (lines.spice, lines_band.spice); test_neighbouring_runs_share_their_return
   * - W3
     - No second computation could see a swapped sense of a run or a doubled coupling: the exact fold and the ladder share K and path, and the K check shares the geometry.
     - major
     - A closed-form hairpin from even and odd modes; K against an independent solve with a tolerance.
     - built: test_the_fold_meets_the_hairpin_of_even_and_odd_modes (0.1 % at 8.6 to 70 GHz) and test_the_inductive_coupling_meets_the_perfect_conductor_solve (5 %) in tests/lines/test_meander.py; plan section 3.1 reworded
   * - W4
     - A failed layout keeps an old plan, so render could run the benches on a plan of another sizing.
     - major
     - Stamp the sizing's digest into the plan and refuse a mismatch.
     - built: the plan carries the sizing.json digest and render refuses another (test_render_refuses_a_layout_plan_of_another_sizing, test_render_refuses_a_plan_without_its_digest in tests/test_flow.py). Separate line files for plan and readback are left to the readback step
   * - W5
     - A stub held short of its coupled length is not bounded, and "never shorter than sized" contradicts "held"; held short, a stub can move the range and loss by much in a toy phase shifter.
     - major
     - Refuse or bound the shortfall, and keep both strips' stubs alike.
     - partly: the plan records each held stub's susceptance (A -0.80 mS, B -0.30 mS against +0.01 mS, make all of commit 8f555b5) and the benches carry the stubs as drawn, so their cost is in the signed-off rows; no bound is set and the stubs differ (plan:case:stub_fold_length)
   * - W6
     - The rule matches a shorted far end. For the chosen switched cap_cmim it holds (the reviewer's ngspice: susceptance within 0.05 mS at tt and ss_hot), but not for a far end of another kind.
     - minor
     - Match with the real far end, or say when the rule holds.
     - taken: plan section 3.2 says the rule assumes an RF short at the far end
   * - W7
     - The fold's extra conductance at equal susceptance is not budgeted.
     - minor
     - Carry it into the budgets.
     - taken: it is in obt_off_loss_db and the worst loss of the sign-off run, on which the OBT line's length was chosen (plan section 3.2)
   * - W8
     - A run of another line one pitch away couples as strongly as the fold's own neighbour, and the model leaves it out.
     - minor
     - Apply the rule across lines, or set a keep-out and check it.
     - open: plan:case:fold_model
   * - W9
     - The DC drop, the area and the fold check are not judged at the drawn length, and the fold check covers 50 to 70 GHz only.
     - minor
     - Judge them at the drawn length and extend the check to the OBT band.
     - taken: the layout's feed rules and sign-off's core_area judge the drawn plan; the ladder test runs at 8 to 16 GHz as well

The reviewer found sound the rule's reactance at the OBT band (within about
1 %), the stub with its cold end at 60 GHz, the ladder's 10 um sections, the
rule's small change over corners, and a geometry check against the layout plan.

14 Faults found in the built design
===================================

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 20 22

   * - id
     - failing case
     - severity
     - change
     - where it stands
   * - D1
     - Folded OBT lines, modelled straight: coupled runs made them electrically short; off loss 0.93 to 0.97 dB.
     - major
     - Model folds as drawn; draw them at coupled length.
     - built: tests/lines/test_meander.py; make all of 8f555b5
