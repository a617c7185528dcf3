====================================================
Coupler and lines: CS-CPW model, synthesis, netlists
====================================================

1 Design
========

The RTPS coupler is a 3-dB backward-wave coupler built as coupled slow-wave
coplanar waveguides (CS-CPW). Two signal strips run between two ground strips,
each strip drawn on TopMetal2 over TopMetal1 and joined by TopVia2. A floating
shield of Metal4 fingers lies below, perpendicular to the strips, and is cut at
the middle of each signal-to-ground gap (the side cut of the thesis, section
I.2.3.1). The fingers raise the odd-mode capacitance far more than the
even-mode one, which makes 3-dB coupling possible with coplanar strips that
respect the kit's spacing rules.

`nilgai-shift size` synthesises the coupler and sizes the single lines (series
lines, feed stubs and OBT lines) from design/rtps60.toml, and
`nilgai-shift render` writes their netlists into build/rtps60/models/lines.spice.
The description fixes the shield layer, the cut, the strip spacing, the fingers,
the cut width and the targets (k = 0.74, Z_C = 40 ohm). The synthesis chooses
the strip width, the gap and the ground width, and the length follows from the
quarter wave at 60 GHz.

The margin pass of the load study chose the targets, together with the load and
the series line, on the phase shifter's own figures (Load study: varactor,
series line and code, section 6), in place of the earlier 50 ohm at k 0.72.
Synthesised by `nilgai-shift size` in `make all` of 2026-12-21 on commit
22d3020, the coupler has 22.96 um strips, 29.99 um grounds and 27.45 um gaps,
is 472.94 um long, and gives k = 0.744 and Z_C = 40.3 ohm. At 60 GHz between
50 ohm ports it couples 3.30 dB, passes 3.67 dB, has 16.0 dB of return loss and
0.47 dB of excess loss, and isolates 14.7 dB. Its even and odd modes are 73 and
107 deg long.

This isolation of 14.7 dB is why two tests are listed misses. Equation III-11,
which takes the coupler as ideal and uses its S21 and S31 alone, departs from
the sparam bench by up to 36.2 deg at the last code at tt, while the full
four-port agrees with the bench within 0.6 deg (`make check-analytic` in the
same run, rtps60: the phase shifter at 60 GHz, section 5). This is the listed
miss test_iii_11_meets_the_bench. The listed miss
test_coupler_splits_in_quadrature asks, among its checks, for outputs of k and
sqrt(1 - k^2) within 5 % at the coupler's own impedance, and for more than
15 dB of isolation and of return loss between 50 ohm ports. Referred to
40.3 ohm the coupled output is 0.698 against k = 0.744 (-6.2 %), and between
50 ohm ports the isolation is 14.7 dB, so both parts miss (the even/odd result
on the sizing of the same run). Both misses are on the pending list
(plan:case:iii11_ideal_coupler).

The synthesised geometry and its figures are given in section 7, next to the
measured 60 GHz coupler of the thesis (section III.3.1.1). The cross-section
and the S-parameters over 20 to 100 GHz are drawn by `make plots` into
build/plots/coupler.png.

2 Back-end data
===============

All thicknesses, heights, permittivities and sheet resistances are read at run
time from the kit's interconnect technology file (libs.tech/parasitics/itf/
sg13g2_typ.itf). The heights are cross-checked against the kit's cross-section
file for EM work (libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs): every metal
thickness and every gap between consecutive metals must agree within 1 pm. The
width and spacing rules come from the kit's DRC rule values
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json). A missing or
garbled file, or a difference that the cross-check does not know, stops the
tool with the file, the line or key, and the reason.

The two kit files disagree in two places, and the interconnect file's value is
used in both:

- the gap between Metal1 and Metal2 (0.50 um against 0.54 um), which enters
  only the microstrip height over the Metal1 plane (9.73 um), by 0.4 %;
- the dielectric above TopMetal2 (0.4 um of nitride against 1.5 um of oxide and
  0.4 um of nitride). The interconnect file lists oxTopMetal2 twice, and both
  entries are stacked as listed, which embeds TopMetal2 exactly.

The kit gives no back-end corners, so the same typical stack is used at every
corner.

3 Model
=======

3.1 Capacitances
----------------

The capacitances follow the field-path method of the thesis (section I.2.3.3).
The space around each strip is divided into regions, each region is filled with
field lines of a defined path, and the capacitance of a region is
eps0 eps_r integrated over the region's width of dW / d(W), equation I-35. The
source article of the path expressions was not available, so the paths are
defined here:

- plate: the bottom face to the shield, straight, of length h (I-34);
- down: where the signal strips are closer than 2h, the part of width
  W'_S = h - S/2 of each bottom face next to the other strip sends quarter
  circles to the symmetry plane, and the plate keeps W_S - W'_S (I-36);
- angle: from each bottom corner to the shield beyond the edge, straight lines
  over a width of h (or the room to a cut or the symmetry plane);
- fringe: from each side wall down to the shield, quarter circles, wherever that
  is shorter than the straight line to the strip across the gap;
- side: straight across a gap between facing side walls;
- up: from the top face, half circles to the strip across the gap, or over the
  edge and down to the shield, whichever path is shorter.

The permittivity along a path is the series mean of the layers it crosses, so
the nitride and the air above TopMetal2 enter the up region. Two additions
cover couplings that the shortest-path rule leaves out, because a floating
finger at the strip's own potential carries no field:

- above the strips nothing screens a signal strip from its ground strip, so the
  upper half of the coplanar-strip result (conformal mapping) is used for C_SG
  where it exceeds the path value;
- across a cut, the finger ends couple along the part of each finger that no
  strip covers above them and along the shorter finger part below them, where
  nothing lies under the shield.

With no fingers (cut 'none') the strips reduce to a plain coupled CPW, whose
couplings use the coplanar-strip result with a side-wall term.

The fingers are treated as a plane, which holds while their pitch SL + SS is no
larger than the strip height h above them; the tool refuses a coarser shield.
The shield's nodes are kept in the network (figure I-11 of the thesis): C_S
from each strip to the finger part below it, C_G from the fingers to each
ground strip, C_f across each cut, C_SS between the signal strips, C_SG from
each signal strip to its ground strip, and the finger resistances of equation
I-43 along the inner and outer finger parts. Eliminating the finger nodes gives
the even- and odd-mode capacitances of table I-II exactly (a test).

3.2 Resistance and inductance
-----------------------------

R and L come from a magneto-quasi-static partial-inductance calculation on the
cross-section, following section I.2.3.4 (equations I-39 to I-49). No field
solver is used. Each bar (TopMetal1 and TopMetal2 of every strip) is meshed in
both directions, with cells graded toward all four faces: the face cells are
half a skin depth and neighbouring cells grow by at most 1.4. Each cell carries
its DC resistance (I-43) and a partial self- and mutual inductance per metre
from the exact mean logarithmic distance of two rectangles. The cell impedance
matrix is solved for the cell currents at uniform conductor voltages, summed
into conductor admittances (I-46), the two ground strips are joined into one
(I-48), and the result is inverted (I-49).

Partial inductances per metre of an infinitely long cross-section carry an
arbitrary reference length that cancels only where the currents sum to zero.
The model therefore reports the loop matrices of the two signal strips with the
return in the ground, and takes k_L from the even- and odd-mode inductances
(I-22) rather than from the partial terms of I-29. The symmetry plane between
the strips halves the mesh: the even and odd modes are solved on one half with
the mirror images added or subtracted.

3.3 Modal figures
-----------------

From the loop matrices and the shunt network the model gives L, C, Z and gamma
of the even and odd modes, k_L and k_C (I-22, I-23), Z_even and Z_odd (I-27),
the coupling k (I-51, equal to III-14) and Z_C (III-15). The S-parameters of
the coupler are the even/odd-mode result computed with scikit-rf, ports
numbered as in the thesis (port 2 coupled, port 3 through, port 4 isolated).

4 Synthesis
===========

The synthesis solves the strip width W_S, the gap G and the ground width W_G
for the description's k and Z_C, with a light weight on equal even- and
odd-mode velocities (k_L = abs(k_C)), which keeps the isolation (section
I.2.5). It starts from the best point of a coarse grid, solves on a coarse mesh,
corrects by the fine mesh's offset, and snaps to 10 nm. The length is then set
for a mean electrical length of 90 deg at 60 GHz. A k just over 1/sqrt(2)
widens the RTPS band (section III.1.1). The result must meet k within 0.005 and
Z_C within 0.5 ohm, and must break no kit rule (TopMetal1 and TopMetal2 width
and spacing, the 5 um TopMetal2 spacing for lines wider than 5 um over 50 um,
the TopVia2 row, Metal4 and Metal5 width and spacing of the fingers and the
cut), or the tool stops. Widths stay below 30 um, clear of the kit's slit rule
for plates over 35 um.

The ground width stops at that limit (29.99 um) in the present synthesis, and
a wider ground would equalise the modal velocities further.

5 Single lines
==============

5.1 Model
---------

The series lines, feed stubs and OBT lines are microstrips: one TopMetal2 strip
over a solid Metal1 plane, with R and L from the same mesh (the plane reaching
ten strip heights beyond each edge). Each line is sized for its target
impedance at 60 GHz and cut to its electrical length. Field paths do not serve
for the C of these lines: a 2 um strip 9.7 um above its plane sends much of its
field through the nitride and the air above the oxide, and the path regions,
which place it in the oxide, gave 28 % more capacitance than a layered solve.

The C per metre of the single lines comes from a closed form of a thick strip
over a plane in a layered dielectric (lines/closedform.py). No field solver is
used in it. Every height, thickness and permittivity is read from the kit's
stack as described in section 2. The strip is split at the plane of its top
face, 12.73 um over the Metal1 plane for TopMetal2:

- below the top face the strip lies in the oxide, and its capacitance there is
  the oxide's permittivity times the air-filled capacitance of the thick strip,
  from the homogeneous impedance Z01 and the thickness correction du1 of
  Hammerstad and Jensen (Accurate Models for Microstrip Computer-Aided Design,
  IEEE MTT-S International Microwave Symposium Digest, 1980);
- above the top face the nitride and the air take the place of the oxide, over
  the share of the air-filled capacitance that a zero-thickness strip at the top
  face holds in its upper half space, from the effective permittivity of the
  same paper taken at the contrast between the two regions;
- the nitride and the air share the upper region in proportion to the
  conformal-mapping partial capacitance of a layer over the strip's edge
  (Gevorgian, Linner and Kollberg, CAD Models for Shielded Multilayered CPW,
  IEEE Transactions on Microwave Theory and Techniques, 1995), with the return
  taken at the height of the top face beyond each edge.

The result is a filling factor per dielectric layer, so the effective
permittivity is the sum of each layer's permittivity times its factor. The
three formulas are the published ones. The split at the top face and the
return distance of the partial capacitance are this project's own. The papers
themselves were not at hand for this work, so the closed form is held to the
two solvers below and to the hand cases of its tests. A zero-thickness strip in
one dielectric meets Wheeler's formula (1977) within 0.5 %, and a
zero-thickness strip on a substrate with air above reduces to the
Hammerstad-Jensen microstrip exactly.

The description's series line is 70 ohm and 8 deg long, and it can be built.
In the run of `make all` of 2026-12-21 on commit 22d3020 the sizing made it a
TopMetal2 strip 6.87 um wide and 59.97 um long, 69.93 ohm at 60 GHz (Q of 21.2),
and its record says that the target is met. The code table, the load bench and
the sparam bench use this strip, and the margin pass of the load study searched
only such sized microstrips (Load study: varactor, series line and code,
section 6.2). The earlier 100 ohm line of the load study could not be built,
because the narrowest strip the rules allow (TopMetal2, 2.0 um) gives 92.9 ohm.
The plane of a drawn line will need the kit's metal slits, which the model
leaves out.

5.2 Second computations of C
----------------------------

The two-dimensional solvers of the project serve only as second computations
of the closed form, in `make check-lines` (section 7):

- the finite-difference solver in the kit's layers with air above the nitride
  (row C, stack);
- the method of moments with the oxide's permittivity throughout, against the
  closed form on the same stack made homogeneous (row C).

Both rows must agree within 3 %. The closed form departs from both solvers by
at most 1.1 % on TopMetal2 strips of 2 to 30 um, the range the sizing can
pick, and halving the finite-difference cells moves its result by less than
1 %. A halved and a doubled C each fail both rows, and a C just past 3 % on
either side fails (tests). The nitride alone adds about 4 % to the C of the
2.0 um strip in the finite-difference solve, and the closed form gives the
nitride's share within 10 % of it at 2 um and at 30 um.

The agreement on the three lines of the description is given in the last
table of section 7, from `make all` of 2026-12-21 on commit 22d3020 and
`make report-lines` on its build. It is within -0.9 to -0.8 % of the
finite-difference solve and within +0.1 to +0.2 % of the method of moments.
When the closed form replaced the finite-difference C (`make check-lines` and
`make report-lines` on 2026-12-21 at commit 0994737 of branch
lines-closed-form), it moved the C of the 2.0 um series line of the earlier
description from 67.87 to 67.13 pF/m and its impedance from 92.4 to 92.9 ohm,
and the feed stub and the OBT line were sized again to 4.26 um and 5.45 um
(from 4.19 um and 5.37 um). The OBT line is now sized for 92 ohm and 95 deg,
2.15 um wide and 706.23 um long as a straight line; the layout draws it, and the
feed stub, folded and longer, at the length at which the fold with its runs
coupled has the straight line's input susceptance at 60 GHz (rtps60 layout,
sections 1 and 1.1).

6 Netlists
==========

lines.spice holds one subcircuit per line, each opened by comments naming its
generator and its per-metre values.

- coupler (pins p1 p2 p3 p4 gnd): a ladder of pi-sections with series R and L
  on each strip, the mutual inductance as K, the mutual resistance as a
  current-controlled voltage source, and the shunt network with its finger
  nodes in every section. A section is shorter than a twentieth of the guided
  wavelength at 100 GHz on the slower mode. The ladder is valid in .op, .ac,
  .sp and .tran.
- series_line, feed_stub, obt_line (pins in out gnd): LTRA elements of the
  straight sized lines. The benches take the straight feed_stub and obt_line
  only where a line has no drawn path (the margin study's strip_extras bench
  and the tank study's candidates with a line of their own).
- feed_stub_a, feed_stub_b, obt_line_a, obt_line_b (pins in out gnd): each
  strip's folded line on the path that the layout plan draws, a ladder of
  sections of at most 10 um in which the parallel runs of the line are coupled
  (lines.meander.ladder; rtps60 layout, section 1.1). The sparam, tank, pair and
  ring-down benches and the analytic check take these.

R is held at 60 GHz, the value the S-parameter benches need. The OBT benches
take lines_band.spice instead, the same subcircuits with R and L recomputed
from the sized geometry at the middle of the description's OBT band (8.6 GHz;
lines.models.lines_at), C as sized.

The CPL version of the coupler (netlist.coupler_cpl) is written but left out
of lines.spice. On the 50 ohm coupler synthesised before the margin pass, with
R taken at 10 GHz (2.2 kohm/m), ngspice 45's CPL produced outputs larger than the input at 200
steps per period and diverged at 1000 steps per period, while the ladder held
to the even/odd result. On the synthetic pair of the netlist tests it agreed
with the ladder within 3 % only with the series resistance divided by 1000. The comparison stays in the tests as a
listed miss, and the ladder serves the transient benches.

7 Figures and second computations
=================================

The tables below are generated by `make report-lines` from the sizing and the
line checks of one run. `make check-lines` runs every comparison of the last
table in CI and fails if one does not hold. The tolerance of 20 % on L and R is
tight enough to catch a factor of 2: a halved and a doubled R, and a halved and
a doubled L, each fail in the tests. The coupler's capacitances are compared
twice, with the shield as floating plates: with the method of moments in one
dielectric throughout, and with the finite-difference solver in the kit's
layers with air above. Neither models the substrate or the finger pattern, so
these rows test the field paths and not the plane approximation. The plain
coupled CPW with the fingers removed is compared in one dielectric only,
because without a shield the missing substrate decides the result. The k and
Z_C rows compare I-51 with III-14 and Z_C with III-15, to catch a swapped sign.
The microstrip C rows compare the closed form with the finite-difference solver
in the kit's layers and with the method of moments in one dielectric, within
3 % (section 5.2). The finite-difference solver's own tests compare it with the
Hammerstad-Jensen microstrip on a substrate with air above (within 0.2 % in
effective permittivity).

.. include:: coupler_figures.rst

The ladder row is the greatest difference of the 16 S-parameters between
ngspice (.sp) and the even/odd result at 40, 60 and 80 GHz. A pi-section of
electrical length theta errs by about theta^2 / 8 in impedance and theta^3 / 24
in phase, which the section rule keeps below 0.014 at 80 GHz. The netlist
tests also run the ladder of a synthetic 3-dB pair in .tran at 10 GHz against
the even/odd result (within 0.2 % and 0.2 deg), and a ladder of the synthesised
coupler planted with K of the wrong sign fails the .sp comparison.

The field solver (field2d) is a two-dimensional method of moments with the
closed-form integral of ln r over every panel. Its own tests compare it with
conformal-mapping results for coplanar strips and the CPW (within 0.5 %), with
the Hammerstad-Jensen microstrip (within 0.2 %), and Wheeler's rule with the
closed-form resistance of wide parallel plates (within 3.3 %). The mesh has its
own tests: doubling the cells in each direction moves R by less than 2 % and L
by less than 0.5 %, and the mean log distance of two rectangles matches
numerical quadrature and Maxwell's formula for one rectangle.

Wheeler's rule needs conductors thicker than about two skin depths. The Metal1
plane (0.42 um against a skin depth of 0.44 um at 60 GHz) is not, so the
microstrip R is checked with the plane made perfect in both computations, and
the plane's own share of the loss (about 12 % of the 2.0 um line's R) has no
second computation.

The inductance kernel takes the exact mean log distance for cells closer than
2.5 cell sizes and the centre distance with its second-order term beyond; on
the synthesised coupler that changes R and L by less than 0.01 % against the
exact kernel for every pair.

8 Time
======

The thesis reports 6 to 8 hours of 3D EM simulation for one CS-CPW structure
(section I.2.3), on a 3.2 GHz workstation with 120 GB of memory. Here one
structure (R and L at one frequency on the fine mesh, and the capacitances)
took 0.8 s, and the whole synthesis with the three microstrips 25.5 s, each on
one core of this machine with one BLAS thread (run on 2026-12-20). The two are
not the same computation: the model is quasi-static and two-dimensional and
leaves out what section 9 lists, and no EM run on this kit was made to
compare with.

9 What the model leaves out
===========================

- The substrate, the dielectric loss and the loss of eddy currents in the
  fingers (thin fingers across the current keep the last small, section
  I.2.3.4).
- The finger pattern itself: the shield is a plane in the capacitance model,
  and the fingers carry no current along the line in the inductance model.
- The ends of the coupler, its feeds and bends, and any coupling to the loads,
  stubs and OBT lines around it.
- Back-end corners, which the kit does not give.
- For the single lines, any check of the closed form's split at the top face
  and of its return distance beyond the two solvers (within 1.1 %), which
  share its solid plane and rectangular strip.
- An EM simulation or a measurement on this kit. The only measured coupler
  beside these figures is the thesis's, on another back end.

The strip-to-shield capacitance of the drawn coupler is compared with Magic's
extraction in rtps60: the phase shifter laid out whole, section 6.
