========================================
rtps60: the phase shifter at 60 GHz
========================================

1 Design
========

The phase shifter is simulated whole between two 50 ohm ports: the cap_cmim
DC blocks at rf_in and rf_out, the coupler as the ladder of lines.spice, a
series line and an rtps_load on each of the coupler's through and coupled
strips, and on each strip a feed stub with its cold-end cap_cmim and rsil to
the feed node. The netlists come from `nilgai-shift render` (the sparam bench)
and from the line models of `nilgai-shift size` (Coupler and lines).

The OBT is attached and off, as the specification's phase and loss rows are
defined. Each strip carries its OBT line (92 ohm, 94.5 deg as a straight line,
drawn folded and longer) to col_a or col_b,
where the line ends in the far end that the OBT tank study chose: a cap_cmim to
an sg13_lv_nmos switch to gnd, which en low turns on, so that the line shows a
high impedance at its strip (OBT tank study, section 1). The pair's two npn13G2
sit at col_a and col_b with their common emitter on an off sg13_lv_nmos, a
stand-in for the tail mirror until obt_core is drawn. An 85 deg line ended open
would show about -j6.6 ohm at its strip instead, and the thesis measured 10 deg
of range and 0.8 dB of loss with its own OBT (section IV.3.2.5).

The feed node is tied to vdd until the regulated feed that the tank study
chose is built, and the bench ties it to an ideal source. The DC blocks, stub capacitors and stub
resistors are drawn in rtps60 (rtps60 laid out whole), and the bench holds them
as the kit's devices without their drawn landings, leads and feed route. Each
DC block has its top plate on the strip side, as drawn.

1.1 Cold end of the feed stubs
------------------------------

Each feed stub ends in a cap_cmim of 30 um by 30 um to ground and an rsil of
40 um by 0.5 um to the feed node. The kit's rsil has 7 ohm per square and
4.5 ohm um at each end contact at res_typ, so most of its 0.31 ohm at tt lies in
the two end contacts, and its width is what lowers it.

In test mode the OBT pair draws its tail current through the two stubs, half on
each side, and the stub's cold end then carries DC and the test-mode tank
together. The cold end must keep the three rules below at every corner of the
specification. The planned tail current (2 mA) and the OBT band (7.9 to 9.0 GHz)
are those of the OBT tank study, held in the description's [obt] table.

.. list-table::
   :header-rows: 1
   :widths: 8 42 18 32

   * - rule
     - figure
     - limit
     - reason
   * - a
     - DC drop from the vdd pin to the strip at half the tail current
     - at most 10 mV
     - V_RF must be the same in normal and test mode (architecture, section 1.2).
   * - b
     - g_m R of one pair device through the same DC path, g_m = I_C / V_T at the corner's temperature
     - below 1
     - It is the pair's DC loop gain. At 1 or more the balanced state is unstable and the pair latches.
   * - c
     - the resistor against the stub capacitor's reactance X over the OBT band
     - at most X / 5 or at least 5 X
     - The resistor and capacitor in parallel show a series resistance R / (1 + (R / X)^2), which peaks at X / 2 where R = X and then damps the test-mode tank most. A factor of 5 either way holds it under 0.2 X.

Rule b is taken over the whole DC path and not the resistor alone, because the
stub's metal is part of each collector's load, and it is taken at every corner
and not only at ff_cold, because a path whose resistance rises with temperature
faster than V_T can make a hot corner the worst. g_m leaves out the pair's
emitter degeneration, so g_m R is an upper bound. The resistor, the capacitor
and the wire scale at each corner come from the kit's models (the resistor, a
kit wire of 1 ohm and the capacitor in one ngspice run per corner), never from
retyped values. The wire scale is applied to every piece of metal, cuts included.

`nilgai-shift size` judges the cold end with the stub's own TopMetal2 (its sized
length over its width, at the kit's 0.011 ohm per square) and refuses a cold end
that breaks a rule with one line per rule, naming the file and the key
blocks.stub_resistor. `nilgai-shift layout` judges the drawn DC path by the same
rules and refuses the layout otherwise. The drawn path of each stub is listed
below at the kit's typical values. The cuts are counted at the kit's least cut
size and large-array spacing, as an estimate of what Magic draws. The current
of a side runs from the vdd pin in the middle of the feed route to that side's
tap, so half the route belongs to each side.

.. list-table::
   :header-rows: 1

   * - piece of the DC path
     - R at typical (ohm)
   * - stub, TopMetal2, 673.1 um by 4.26 um along its centre line
     - 1.738
   * - landing, TopVia2 from the stub to TopMetal1
     - 0.069
   * - via bar along the resistor's near end, spread in TopMetal1 (a third of end to end)
     - 0.080
   * - via bar, cuts from TopMetal1 to Metal2
     - 0.070
   * - near and far Metal2 leads of the resistor
     - 0.009
   * - feed tap, cuts from Metal2 to TopMetal1
     - 0.070
   * - riser to the feed route, TopMetal1
     - 0.002
   * - feed route from the vdd pin to the tap, 329 um of TopMetal1 3 um wide with TopMetal2 5 um wide over it
     - 0.522
   * - total metal
     - 2.559

The chosen cold end gives the figures below for either stub (the two sides
differ by less than 0.1 mohm). They come from `make all` of 2026-12-21 on commit
a572ae3, at the tank study's tail and band (build/rtps60/layout/rtps60_plan.json,
written by `nilgai-shift layout`).

.. list-table::
   :header-rows: 1

   * - corner
     - rsil (ohm)
     - metal (ohm)
     - DC path (ohm)
     - drop at 1 mA (mV)
     - g_m (mS)
     - g_m R
     - X over the band (ohm)
     - rsil at most (ohm)
   * - tt
     - 0.312
     - 2.559
     - 2.872
     - 2.87
     - 38.7
     - 0.11
     - 13.05 to 14.87
     - 2.61
   * - ss_hot
     - 0.383
     - 3.083
     - 3.467
     - 3.47
     - 32.4
     - 0.11
     - 11.87 to 13.52
     - 2.37
   * - ff_cold
     - 0.238
     - 1.954
     - 2.192
     - 2.19
     - 49.8
     - 0.11
     - 14.50 to 16.52
     - 2.90

The worst drop is 3.47 mV at ss_hot, where the kit's rsil and wire both run
about a fifth above their typical values. With the 5 mA that the plan assumed
before the tank study it was 8.66 mV. The stub's own metal and the feed
route are three quarters of the path, so a shorter route or a wider strap
gains more than a wider rsil. The rppd of 4 um by 2 um that the first drawn
block carried is refused by the sizing step. With the stub's own metal it gave
about 161 ohm, a drop of 407 mV at ss_hot and g_m R of 16.9 at ff_cold at the
5 mA that the plan assumed before the tank study.

Note that the bench ties the rsil's far end to an ideal source, so the 0.3 ohm
rsil shorts the cold end more firmly there than in the drawn block, where the
feed route's inductance is in series with it. The bench's phase range is about
1.1 deg lower at every corner than with the rppd. A copy of the tt deck of the
sign-off run below (build/signoff/rtps60/spec/sparam/tt/run.sp) with 0.25 nH in
series with each rsil gave 96.8 deg and 6.70 dB, the figures of the rppd; it
was run once with ngspice -b at commit 008d544 on 2026-12-21 and is not part
of the flow. The feed route is not in the bench.

Both loads share the control port vctrl, which the control DAC outside the
block drives. The code table of `nilgai-shift size` holds the varactor's
gate-to-channel voltage V_GS of each code, made at tt where the feed node sits
at 1.2 V, and the DAC gives vctrl = V_RF - V_GS,k, with V_RF the voltage of the
feed node. Code k therefore keeps the same V_GS at every corner, whichever way
the feed node is held, and the supply no longer moves the phase steps. The rest
of the corner (process, temperature and passives) still does. The DAC cannot go below its ground or above its supply, so vctrl is
clipped at 0 V and at VDD. Section 4 gives what the DAC must provide.

2 Testbench
===========

The sparam bench drives the two ports with ngspice's .sp analysis from 50 to
70 GHz in 1 GHz steps, once per code of the code table, and takes its figures at
60 GHz. Each code's S-parameters are written to a raw file, and the bench's
post step (`python -m nilgai_shift.rtps.touchstone`) turns them into one Touchstone
file per code in each corner's run folder (sparam_code00.s2p to
sparam_code15.s2p), reads each back and refuses a missing, truncated or
garbled file. The figures follow the specification's definitions:
phase_range_deg is the range of the S21 phase unwrapped in code order,
il_worst_db the largest insertion loss, rl_worst_db the least return loss at
either port, and loss_var_db the spread of the insertion loss. step_max_deg and
step_min_deg are the largest and the smallest absolute difference of the
unwrapped phase between neighbouring codes. The project's own stretch rows
phase_step_max and phase_step_min print them at every corner and gate nothing.

The bench holds the DAC as an ideal source. A voltage source Vgs carries the
code's V_GS, which `alter` sets before each code's run, and a behavioural
source drives vctrl with V(feed) - V_GS clipped at 0 V and at vdd. Before each
code's .sp run an operating point prints the vctrl that the bench applied
(vctrl0_v to vctrl15_v), and the first one also prints V(feed) (vfeed_v).

The same phase shifter without the OBT lines and core stands beside it in the
bench, between ports 3 and 4, so that one .sp run per code gives both. The bench
prints each code's loss without the OBT (loss_ref0_db to loss_ref15_db) and
obt_off_loss_db, the largest increase of insertion loss over the codes from the
phase shifter without the OBT to the one with it, as the specification defines
it. A third copy of the OBT lines, far ends and pair, driven at rf_a with rf_b at
AC ground, gives the impedance that OBT line A with the core off presents at its
strip at 60 GHz (obt_off_zr_ohm and obt_off_zi_ohm), from one .ac after the codes.

`signoff run signoff/rtps60.toml` runs the bench at tt, ss_hot and ff_cold on
the extracted rtps_load. The line R and L hold at 60 GHz. Each strip's feed stub
and OBT line are its own subcircuits (feed_stub_a, obt_line_a and so on), each
on the path that the layout plan draws, with its runs coupled (rtps60 layout,
section 1.1); the coupler and the series lines are the sized ones. The bench holds the
OBT's devices (npn13G2, the far-end sg13_lv_nmos, cap_cmim and rppd) although no
drawn cell holds them yet, which signoff notes.

3 Results
=========

The tables below are generated by `make report-sparam` from the sign-off run
named in their first line. That run is `make all` of 2026-12-21 on commit
8f555b5, the design of the margin pass (Load study: varactor, series line and
code, section 6) with the OBT attached and off, its lines and feed stubs on
their drawn paths with their runs coupled. The code table is the one written by
`nilgai-shift size` in the same run, equal in phase at tt behind the sized
series line.

.. include:: sparam_extracted.rst

Both binding rows hold at all three corners with the OBT attached and off: the
phase range is 108.01, 105.14 and 108.53 deg at tt, ss_hot and ff_cold, and the
worst loss 6.633, 6.674 and 6.567 dB, so 15.14 deg and 1.33 dB remain at ss_hot
for the parts drawn beyond the bench. These figures are small-signal. Under
drive the varactors compress, and their gates can pass the kit's 1.5 V maximum
for lv MOS. The input power at which this begins is not characterised. The
stretch rows return_loss (14.15 dB at ff_cold), loss_variation (1.59 to
2.60 dB) and obt_off_loss (0.33 to 0.37 dB) are met. The same phase shifter
without the OBT lines and core (ports 3 and 4 of the same run) has a worst loss
of 6.666, 6.711 and 6.590 dB. The off OBT raises the loss of the upper codes by
up to 0.37 dB and lowers that of the lower codes by up to 0.07 dB, and so
lowers the worst loss by 0.02 to 0.04 dB. At 60 GHz OBT line A with the core off
shows 1053 - j436 ohm at its strip at tt, 991 - j407 at ss_hot and
1124 - j415 at ff_cold (obt_off_zr_ohm and obt_off_zi_ohm).

The OBT line's length was chosen on these rows: with the folds modelled as
drawn, every straight length from 93 to 95 deg lies on one line of about 20 deg
of range per dB of worst loss at ss_hot (106.16 deg and 6.725 dB at 93 deg,
104.80 deg and 6.657 dB at 95 deg; `signoff run --only spec` of 2026-12-21 on
the code of commit 8f555b5 with the description's length changed), and 94.5 deg keeps the worst loss at ss_hot
below that of the design before the lines were modelled folded (6.686 dB).

The phase steps stay even over the corners with the control referred to the
feed node: 5.9 to 7.8 deg at tt, 6.2 to 7.9 deg at ss_hot and 3.4 to 9.8 deg at
ff_cold (commit 8f555b5), where the kit's fast process moves the C-V step by more
than the supply does. The table below gives the same bench before the control was
referred to the feed node and after, on the design before the margin pass. The
figures before come from `make all` of 2026-12-21 on commit 477feac, where the
DAC gave the tt code table's vctrl unchanged at every corner and the table was
made behind the description's 100 ohm line; the step figures of that run were
computed from its printed phases, because the bench did not yet print them. The
figures after come from `make all` of 2026-12-21 on commit 6c63ea6.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
     - ff_cold, before
     - ff_cold, after
   * - phase range (deg)
     - 96.78
     - 96.78
     - 93.61
     - 93.11
     - 97.73
     - 97.94
   * - worst insertion loss (dB)
     - 6.69
     - 6.70
     - 6.70
     - 6.72
     - 6.66
     - 6.66
   * - largest phase step (deg)
     - 6.66
     - 6.70
     - 15.87
     - 8.06
     - 47.01
     - 8.60
   * - smallest phase step (deg)
     - 6.22
     - 6.06
     - 0.40
     - 5.42
     - 1.89
     - 3.51

At ss_hot the lower supply had moved the varactor's C-V step towards code 0, so
the step from code 0 to code 1 alone took 15.9 deg and the step from code 13 to
code 14 took 0.4 deg. At ff_cold the step from code 14 to code 15 alone took
47 deg. With V_GS held per code, what is left of the spread comes from the rest
of the corner (process, temperature and passives). Code 0 is clipped at low
supply (section 4). The per-die code table of the OBT (architecture, section
2.1) is what must even out the remaining spread.

`make plots` draws the S21 phase and loss against code at the three corners
(build/plots/sparam_codes.png) and S11 of every code on a Smith chart
(build/plots/sparam_smith.png), both from the same sign-off run.

The bench also runs once outside CI at five crossing corners that tt, ss_hot
and ff_cold do not cover. The crossings, the reason each is run and the bench's
figures at each are given in rtps60: the phase shifter at the crossing corners
(sections 1 and 2), tabulated by `make report-crossings` from `make crossings`,
which ran after `make all` of 2026-12-21 on commit 8f555b5, with the OBT
attached and off. At every crossing the range is at least 104.8 deg and the loss
at most 6.69 dB (ss_hot_bcs for both), and the OBT's off loss at most 0.39 dB
(ss_hot_bcs).

4 Control DAC
=============

The control DAC is outside the block and drives vctrl of both loads. For code k
it must give

.. math::

   v_{ctrl,k} = V_{RF} - V_{GS,k}

where V_RF is the voltage of the feed node and V_GS,k the entry of the code
table. V_GS runs from 1.2 V at code 0 (C_max) to 0 V at code 15 (C_min). With
the feed node tied to vdd through the stub resistors, which carry no DC current
in normal mode, V_RF equals VDD. The DAC therefore follows the feed node, or
the supply where the two are the same.

The range that the DAC must cover at each corner is listed below, from the
sign-off run of section 3.

.. list-table::
   :header-rows: 1

   * - corner
     - V_RF (V)
     - vctrl, code 0 (V)
     - vctrl, code 15 (V)
     - clipped codes
   * - tt (1.2 V)
     - 1.2000
     - 0.0000
     - 1.2000
     - none
   * - ss_hot (1.08 V)
     - 1.0800
     - 0.0000
     - 1.0800
     - 0, which needs -0.1200 V
   * - ff_cold (1.32 V)
     - 1.3200
     - 0.1200
     - 1.3200
     - none

At low supply code 0 would need V_RF - 1.2 V, about -0.12 V at 1.08 V. The DAC
cannot give it, so vctrl is clipped at 0 V and V_GS is 1.08 V there instead of
1.2 V. The clip costs code 0 part of its capacitance, and it narrowed the range at
ss_hot by about 0.5 deg on the design before the margin pass (section 3). The clip at the supply is never reached
while V_RF equals VDD, because V_GS is never negative. A regulated feed node
below VDD at the high supply (architecture, section 1.2) would keep the same
form, with V_RF in place of VDD. The DAC needs a resolution of 0.1 mV, the step
to which the table is rounded, and a range of 0 V to VDD. The whole table per
code and corner is in the second table of section 3.

The sizing step makes the table on the schematic load behind the sized series
line (Load study: varactor, series line and code, section 4). The load's
characterisation there refers its control to the feed node in the same way.

5 Analytic agreement
====================

The analytic phase shifter takes the coupler model's four-port S-parameters at
60 GHz and each strip's own load reflection (the series line and rtps_load,
with the strip's feed stub and its OBT line to the far end with the switch on
beside them), from a one-port .ac of the same netlists, and solves the
coupler's waves with both loads reflecting, rf_b's at the coupled port and
rf_a's at the through port. The off pair, which the bench holds between col_a
and col_b, is left out, so that each strip is a one-port. The one-port deck and
the sparam bench draw the network on each strip from the same template macros. For a coupler with no
reflection and no leak to the isolated port this reduces to equations III-10
and III-11. `make check-analytic` runs it at tt with the schematic load
against scikit-rf's reading of the bench's Touchstone files, on the phase step
from code 0 (the DC blocks shift every code alike) and on the loss, within
3 deg and 0.5 dB at every code, and fails otherwise. It also computes the
bench's six figures over the codes (the four of the specification's rows and
the two phase-step figures) again from the Touchstone files, and fails if they
differ from what the bench printed by more than 0.1 % of the figure (0.001
for a figure below 1).

.. include:: sparam_analytic.rst

In `make check-analytic` within the `make all` of section 3 (2026-12-21,
commit 8f555b5) the check held at every code, within 0.61 deg and 0.037 dB. On
the schematic loads at tt the steps run from 5.81 to 8.77 deg, and the bench and
its Touchstone files agree on all six figures to the bench's printed precision.

Equation III-11 on its own, with the model's S21 and S31 alone and the mean of
the two strips' reflections, departs from the bench by up to 36.4 deg at the
last code in the same run. Between 50 ohm
ports the modelled coupler leaks to its isolated port at -14.7 dB and reflects
at -16.0 dB (Coupler and lines, section 7), and the ideal form leaves both
out. The test of III-11 within 3 deg is kept as a listed miss, and the
coupler's isolation is the lever (design review, F5).

6 Fault
=======

The fault varactor_width halves the varactor finger width in the description
(tests/faults/varactor_width.patch). Its build remakes the sizing, the netlists
and the load's layout (`make gds render`), and sign-off must then miss
spec:phase_range. In the sign-off run of section 3 the fault was caught.
