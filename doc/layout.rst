========================================
rtps60: the phase shifter laid out whole
========================================

1 Design
========

rtps60 is drawn by `nilgai-shift layout` from sizing.json and nothing else: the
emitter (layout/rtps60.py) writes Magic Tcl, and `make gds` runs it after the
load's own Tcl, so that both rtps_load cells are placed as subcells. The coupler
is a subcell of its own, rtps60_coupler, so that it can be extracted alone. The
DC blocks and stub capacitors are cap_cmim, 30 um by 30 um, and the stub
resistors rsil, 40 um by 0.5 um, all from Magic's generators.

The coupler sits in the middle, strip 1 above strip 2, with its near end on the
left. Each strip and each ground strip is TopMetal2 over TopMetal1, joined by
TopVia2 over its whole area, and the Metal4 fingers run across the full width
with a side cut in the middle of each gap, as synthesised. Along the outer edge
of each ground strip a fence of tabs, 12 um square at no more than 50 um pitch,
carries via stacks down to a strip of the Metal1 plane beneath the edge, so that
the coupler's ground return is tied to the plane along its whole length and not
at its corners alone. Nothing but the fingers lies under the coupler.

Each loaded end carries a junction pad: the strip runs on 24 um beyond the
coupler end on TopMetal2 alone, and its branches start from that pad. On the
11.46 um strip of the earlier 50 ohm coupler the pad was about 51 ohm over the
plane by the reviewer's solve (Design review, section 6). The pad of the
present 22.96 um strip is wider and was not solved again. The
series line leaves the pad's outer edge and ends on the rf pad of its rtps_load.
One long line rises freely from the pad, away from the other strip, and the
other long line leaves towards the other strip's port path and crosses it. The right end (strip 1's far
end, net rf_a) is drawn first; the left end (strip 2's near end, net rf_b) is the
right end turned by 180 deg about the coupler's centre, with its long lines
exchanged, so the two loads, series lines, DC blocks and port paths are alike.

.. list-table::
   :header-rows: 1

   * - end
     - net
     - rises freely (to)
     - crosses the port path (to)
     - port path
   * - right, strip 1 far end
     - rf_a
     - feed stub A (top band)
     - OBT line A (bottom band)
     - strip 2 to rf_out
   * - left, strip 2 near end
     - rf_b
     - OBT line B (bottom band)
     - feed stub B (top band)
     - strip 1 to rf_in

The four coupler ports alternate around it (rf_in, load A, rf_out, load B), so
the two OBT lines cannot meet at one core while rf_in and rf_out both reach the
cell edge without one crossing. One port path is therefore crossed by an OBT line
and the other by a feed stub. Each port path leaves its strip on TopMetal2, runs
on TopMetal1 alone for 15 um under the crossing line, which stays on TopMetal2,
rises again, turns away from the coupler and reaches its DC block. Under the
crossing line the TopMetal1 narrows to a neck whose width is 16 um2 over the
crossing line's width (7.4 um under the OBT line, 3.8 um under the feed stub),
so that both crossings overlap by the same area and couple alike. The DC
block's top plate is on the strip side; its bottom plate leads through a via
stack to a TopMetal2 lead that ends at the cell edge with the port label.

The feed stubs lie in the top band. Each runs in along the band, turns in its
own half of it and runs back out, so that it ends over the column of its load,
where the cold-end block sits. The turn is placed so that the stub has its
drawn length exactly, but never nearer the middle of the band than half a
pitch (15 um). A stub too long for its half is held there, and its run back
goes out past its load's column by the length left, at most one pitch (30 um).
A stub that needs more is refused before Magic runs (`two_runs` in
layout/rtps60.py).

The two runs of a stub carry opposite currents and couple (0.093 for the
4.26 um runs at 30 um, section 1.1), which makes the stub electrically shorter
than a straight line of the same length. Each stub is therefore drawn at the
length whose drawn path, runs coupled, has the sized straight stub's input
susceptance at 60 GHz with its far end shorted (`folded_length` in
layout/rtps60.py), but its run back passes its end only as far as its sized
length already needs, because a run further out moves the cold-end block out
and widens the cell. In the run of `make all` of 2026-12-21 on commit 8f555b5,
both stubs are held at the middle: feed stub A at its sized 673.10 um, with its
run back 1.60 um past its load's column, and feed stub B, which starts from the
crossing riser, at 689.59 um. Both stay electrically short: their folds show a
susceptance of -0.80 mS (A) and -0.30 mS (B) at 60 GHz, far end shorted, against
+0.01 mS for the straight stub, and the benches carry them as drawn
(plan:case:stub_fold_length). The cold-end block holds a via
stack from TopMetal2 down to Metal2, the stub capacitor beyond it with its top
plate strapped on TopMetal1 and its bottom plate tied to a ground stack, and
the stub resistor outward of the stack. The resistor's outer
edge lies over the stack's, so that the 40 um rsil reaches back over the stub's
last run and clears the capacitor, and a via bar from Metal2 to TopMetal1 joins
the stack to the resistor's whole near end. The bar stops below TopMetal2, which
would come closer to the stub's last run than the kit's TopMetal2 spacing. The
far ends of both stub resistors rise to TopMetal1 and are joined by one route
along the top edge of the cell, above the top band and outside it, 3 um of
TopMetal1 with 5 um of TopMetal2 over it: that route is the feed node, one net,
which carries the vdd pin in its middle. The DC path from the pin to each strip
and the rules it must keep are given in rtps60: the phase shifter at 60 GHz,
section 1.1. The feed node is tied to
vdd in this way until step 6 chooses how it is fed; the middle of the top band,
between the two stubs' turns and under the route, is kept for that choice.

The OBT lines lie in the bottom band in four runs each at a 20 um pitch, which
take the depth that three runs take at the 30 um pitch of the other lines. Each
line leaves its riser outward, towards its load's column, runs back in to the
area kept for obt_core, out again and in again, and ends on a TopMetal2 landing
beside that area, 300 um by 67 um (0.020 mm2) under the middle of the coupler.
Both outer turns of a line lie at one x, placed so that the line has its drawn
length exactly along its centreline. The pitch fits the 2.15 um line (92 ohm),
whose runs keep 17.85 um between their edges against the 5 um of TM2.bR. The
first run is at least one pitch long, and every turn lies at least 15 um inside
the outer edge of the load's column. Like the stubs, each OBT line is drawn at
the length whose drawn path, runs coupled, has the sized straight line's input
susceptance at 60 GHz with its far end shorted; a line that does not fit is
refused. The description sizes the straight line at 94.5 deg (702.52 um); in
the run of `make all` of 2026-12-21 on commit 8f555b5 OBT line A is drawn
796.80 um and OBT line B 799.93 um long, and their outer turns lie 23.5 um and
13.0 um inside the limit. Three runs at 30 um do not fit these lines, and every um that a
deeper band adds to the cell's height adds about 755 um2 to the box.
Nothing lies between the core area and the cell's bottom edge, and the Metal1
plane is kept out of the area and of its way down, so the core's en, obt_out,
vdd and gnd can leave downwards without running between a line and its plane.
Beside the area the plane therefore reaches 8 um, not 13 um, beyond the
centreline of the runs' inner turns.

The Metal1 plane lies under every line, pad, port path and block, 13 um either
side of each line centre, and is one ground with the coupler's ground strips
through the tabs. The kit's slit rule (Slt.c, no metal wider than 30 um without a
slit) is kept by 3 um by 3 um slots at a 12 um pitch, at least 2 um inside the
plane's edge and away from the via stacks. Both loads' grounds and the stub
capacitors' bottom plates reach the plane through via stacks.

1.1 Coupled runs of the folded lines
------------------------------------

Neighbouring runs of a folded line carry opposite currents, and the line
models take the drawn paths of the layout plan with their runs coupled
(lines/meander.py; rtps60: the phase shifter at 60 GHz, section 2). Wherever
parallel runs of one line lie within three pitches of each other, they are one
multiconductor line with the sized line's own R, L and C per metre, each scaled
by a matrix of the runs' cross-section: R_n and L_n from the partial-inductance
mesh that sizes the single line, with the return in the Metal1 plane, and C_n
from the finite-difference solve in the kit's layers, each divided by the same
solver's figure for one run alone. For two 2.15 um TopMetal2 runs 9.73 um over
Metal1 at 20 um the inductive coupling is 0.145, the capacitive 0.114 and the
mutual R 0.080 of a run's own (at 60 GHz); across a stub's 4.26 um runs at
30 um the inductive coupling is 0.093. With its far end shorted, the OBT line of
the earlier 91 deg straight length (676.5 um), drawn in four runs, shows 524 ohm
at its strip at 60 GHz against 1753 ohm for the straight line, its first
resonance moved up to about 67 GHz (meander.Fold on the plan of commit
a32cc03). The turns' own corners and the coupling of a line to the other lines
of its band are left out (plan:case:fold_model).

The tests in tests/lines/test_meander.py compare the exact fold (chain matrices
of the pieces) with the ngspice ladder within 1 % at 8 to 16 GHz and 50 to
70 GHz, a hairpin with the closed form of its even and odd modes within 0.1 %,
and the mesh's inductive coupling with mu0 eps0 inv(C_air) of perfect
conductors over a perfect plane within 5 % (0.149 at 20 um, 0.081 at 30 um).

2 Pins
======

The pins are labelled in the top cell, each on metal of its own layer there.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - rf_in
     - TopMetal2
     - left edge, behind the rf_in DC block
   * - rf_out
     - TopMetal2
     - right edge, behind the rf_out DC block
   * - vctrl
     - Metal2
     - two pieces, one beside each load's control input
   * - vdd
     - TopMetal1
     - the middle of the feed node's route along the top edge
   * - gnd
     - TopMetal2
     - the ground tab at the coupler's upper left corner

vctrl comes out in two pieces, which the level above joins (joined in the
sign-off configuration). It carries DC only, and a route between the loads
inside the cell would cross a band between a line and its plane. rf_a and rf_b
are labelled on the junction pads and on the coupler strips. In LVS each strip is one net with its
series line, load, feed stub, OBT line, capacitors and resistor, as in the
schematic (templates/cells/rtps60.spice.j2), where the lines are wires.

3 Checks before Magic
=====================

The emitter refuses a geometry before Magic runs, with one line per fault. It
checks the coupler against the kit's width and spacing rules (TM2.a, TM2.b,
TM2.bR, TV2.a, TV2.c, TV2.d, Mn.a, Mn.b and the wide-metal spacings), the line
widths against TM2.a and their run pitch against TM2.bR (20 um for the OBT
lines, 30 um for the others), the OBT lines' first run of at least one pitch
and their outer turns inside the load columns, the TopMetal1 necks
under the crossings against TM1.a, the Metal1 plane
against Slt.c by square erosion as the kit's deck sizes it, the plane and all
ground stacks as one ground, the spacing of every pair of shapes of different
nets on TopMetal1 and TopMetal2, every label on its own metal in the top cell,
each load at the end of its own series line on its own strip's end, and the
blocks and the obt_core area free of each other and of the lines.

4 Results
=========

`make gds` wrote the GDS and `signoff run signoff/rtps60.toml` judged it. In the
sign-off run of `make all` of 2026-12-21 on commit b7c1194, with the OBT lines of
the tank study, rtps60 passes drc
(the kit's main and extra rules, while density and fill are left for a finished
tile) and lvs with pins and device sizes (62 devices and 5 ports), and its
extraction with wire resistance passes. The tables below are generated by
`make report-layout` from the runs named in their first line, here those of
the same `make all`.

.. include:: layout_figures.rst

The bounding box is 248343.3 um2 (0.2483 mm2) in that run, 1657 um2 under the
specification's 250000 um2 (the stretch row core_area, met). It is the box of the
run of commit 22d3020 with the 75 ohm, 85 deg OBT lines (5.45 um by 636.7 um in
three runs), because the four runs keep the band's depth and stay inside the load
columns. With the 7 um landing
of the loads (commit 22d3020) the box is 328.7 um2 larger than in the run of
commit 7fec793 (248014.6 um2). Before the margin
pass it was 0.2492 mm2 (249208.7 um2, `make all` at commit 008d544), 791 um2
under. The coupler of the margin pass is 472.94 um long against 497.56 um, and
its area falls from 0.0810 to 0.0784 mm2. The spacing and clearances take about
a quarter of the box (0.0625 mm2), mostly the corners of the bands beside the
coupler and the band ends under the load columns. The table counts the OBT lines
at their 20 um pitch, so this share is 0.0111 mm2 larger than the 0.0514 mm2 of
commit 22d3020, where they counted at 30 um, while the box is the same.

rtps60 is not simulated as a whole. Its extraction holds each strip and line as
one lumped node, which cannot carry the coupler's behaviour, so the sparam bench
keeps the lines of lines.spice and the loads' own extracted netlists
(architecture, section 4.5).

5 Limits of this drawing
========================

The drawing holds parts that the sparam bench and the line models leave out,
and each is on the pending list until the readback step measures it:

* the junction pads, 24 um of strip beyond each loaded coupler end, where the
  branches meet;
* the port paths from the strips to the DC blocks (about 92 um of
  centreline in a 22.96 um wide lead, with the underpass and a turn), and the leads
  from the DC blocks to the cell edge;
* the two crossings, each a TopMetal1 underpass, 15 um without TopMetal2, under a
  4.26 or 2.15 um line on TopMetal2;
* the Metal1 plane, which reaches 13 um beyond each line centre and is slotted,
  where the line models take a solid plane ten strip heights wide;
* the coupler's ground fence and the Metal1 strip under its edges, where the
  model takes ideal grounds.

rtps60 is extracted with wire resistance, as rtps_load is (parasitics = "rc").
An earlier drawing stopped Magic's resistance extraction on an unknown node 0
and was extracted as capacitance only. The present drawing extracts without
that error (604 resistors and 9918 fF of wiring in the sign-off run of
`make all` of 2026-12-21 on commit b7c1194). The benches do not use this netlist.

6 Strip-to-shield capacitance
=============================

`make check-strips` extracts rtps60_coupler alone with Magic, coupling
capacitances kept down to zero, and adds each strip's coupling to every
floating finger piece. The model's strip-to-shield capacitance C_S times the
length is set against that sum. The model's strip-to-ground capacitance passes
through the floating fingers in series, so it is not compared with Magic's
total. Magic counts plate capacitance only over the drawn finger area, half of
the strip at this finger width and space, while the model takes the fingers as
a plate, so Magic reads about a third below the model. A solid Metal4 plane in
place of the fingers read 0.94 of the model (one run outside CI, on the 40 um
section of tests/cases/stripcap with its fingers widened into a plane). The
check holds when the model is between 20 % under and 80 % over Magic's figure,
which a halved or a doubled C_S both leave (tests/layout/test_stripcap.py).
