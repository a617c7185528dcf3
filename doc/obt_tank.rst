==============================================
OBT tank study: the OBT lines and the test mode
==============================================

1 Design
========

In test mode the phase shifter is the tank of the OBT oscillator. The pair sits
in obt_core and reaches the two coupler strips, rf_a and rf_b, through one OBT
line each, ending at its pins col_a and col_b. In normal mode the same lines hang
off the strips at 60 GHz with the core off. The tank study chooses the lines and
what ends them for both duties, before the core is built (architecture, section
3.4 and step 6a of section 7).

Each OBT line is a TopMetal2 microstrip over the Metal1 plane, sized for 92 ohm
(91.8 ohm at 2.15 um, near the narrowest TopMetal2 strip of 2.0 um) and 94.5 deg
at 60 GHz as a straight line, 702.52 um long. rtps60 draws it folded in four runs
at a 20 um pitch, whose neighbours carry opposite currents and couple, so the
fold is drawn longer, at the length at which it has the straight line's input
susceptance at 60 GHz with its far end shorted: 796.80 um for OBT line A and
799.93 um for OBT line B (rtps60 layout, sections 1 and 1.1). The benches take
each line on its drawn path with its runs coupled, but for the study's
candidates with a line of their own, which have no drawn path (section 4). Its
far end, inside obt_core at each col pin, is a switched RF short.

.. list-table::
   :header-rows: 1

   * - part
     - device and size
     - normal mode (en low)
     - test mode (en high)
   * - capacitor, col to s
     - cap_cmim, 20 um by 20 um
     - holds V_RF, an RF short at 60 GHz
     - in series with the switch's off capacitance
   * - switch, s to gnd
     - sg13_lv_nmos, 400 um, L 0.13 um, 100 fingers
     - gate at VDD, on
     - gate at 0 V, off
   * - bias, s to gnd
     - rppd, 0.5 um by 10 um
     - holds s at 0 V
     - holds s at 0 V

In normal mode the closed switch ends each line in an RF short, so the line,
a little longer than a quarter wave, shows a high impedance at its strip, and
the core's own capacitance at col is shorted out: the isolation does not depend
on the core. The line is longer than a quarter wave because the capacitor and
the switch are not a perfect short, and because at equal susceptance the fold
has about a fifth more conductance at its strip than a straight line, which a
line past the quarter wave trades for phase range (section 4). In test mode the switch is released and col
sees the capacitor in series with the switch's off capacitance. The switch's
gate is driven from en inside obt_core; it is not a port.

The pair is two npn13G2 of 4 emitters, cross-coupled at col_a and col_b, on a
planned tail of 2 mA ([obt] of the description). The feed node of the stubs is
to be held by a regulated feed in both modes (section 5); until the core step
builds it, every bench ties the feed node to VDD.

2 Testbenches
=============

Every bench of this study runs the rtps_load netlist that `signoff extract`
wrote from the drawn cell (build/extracted/rtps_load.spice), at each corner with
that corner's models and supply, and the line models of lines.spice or
lines_band.spice. rtps60 itself is not simulated whole; its strips and lines are
the line models, as in the sparam bench.

2.1 Tank bench
--------------

The tank bench (templates/benches/tank.sp.j2, rendered into
build/rtps60/benches/tank.sp) holds the phase shifter in test mode as the pair
sees it. rf_in and rf_out are left open beyond their DC blocks (1 Gohm to
ground for the operating point only), so that no port terminates the tank.
vga_trim's test state hangs on rf_out as a model until vga_trim is drawn: a
20 um square cap_cmim to its input, an off npn13G2 of 4 emitters and an rppd
base bias to ground. Each strip carries its series line, rtps_load and feed
stub with its cold end, as in the sparam bench, and an OBT line to its col
node, where the far end is released. The pair's test-mode current is drawn from
each col node by an ideal DC source, open in .ac.

A floating unit ac current from col_b into col_a gives the differential tank
admittance Y_tank = 1 / (v(col_a) - v(col_b)). The pair alone stands beside the
tank, its collectors held at the tank's V_RF from the operating point and driven
with 0.5 V at 0 and 180 deg, which gives Y_pair = (i(vpb) - i(vpa)) / 2. Per
code of the code table, the bench sets the control, prints V_RF and the DAC's
vctrl, and runs .ac from 4 to 30 GHz in 20 MHz steps. The line models take R and
L at 8.6 GHz, the middle of the description's band (lines_band.spice, written
by `nilgai-shift render`), because the R of the lines at the band, not at
60 GHz, decides the tank (review F3). The lines keep that R in the operating
point too, which overstates their DC drop.

2.2 Band, tank and margin
-------------------------

The band of a code is the lowest parallel resonance of Y_tank + Y_pair, where
its imaginary part rises through zero (obt/band.py). A series resonance, where
it falls through zero, is never the band. The tank resistance is 1/Re(Y_tank)
at the band, and the margin is -Re(Y_pair)/Re(Y_tank) there. The next parallel
resonance above the band and its margin are recorded beside it (section 3).

2.3 Tail window
---------------

The pair alone runs over tails of 0.5 to 8 mA in 0.25 mA steps at ss_hot
(templates/benches/pair.sp.j2), and each code's margin at its band against its
own Y_tank gives the least margin per tail. The tail for a margin of 2 (and the
goal of 3) is interpolated from it. The top of the window is the tail at which
the varactor gate reaches 1.5 V at ff_cold with the largest tank, the gate
sitting at V_RF plus half the differential collector amplitude (2/pi) I R_tank,
for the feed tied to VDD (V_RF from the operating point) and for a feed held at
1.15 V.

2.4 Residual and sensitivity
----------------------------

The map built at tt takes each code's band step from code 0 to its phase step
from code 0 at 60 GHz, the phase from the sign-off run of the sparam bench with
the OBT attached and off. The map is piecewise linear through the 16 tt points
in code order and is extended along its end segments. A map whose frequency or
phase steps are not strictly monotonic is refused. At another corner, each
code's band step is read through the map and compared with the corner's own
phase step, and the residual is the RMS over the 16 codes (architecture,
section 2.1, residual_deg_rms). The least sensitivity is the least band step
per degree of phase step over neighbouring codes. It is printed, and is not the
criterion (review N3).

2.5 Ring-down
-------------

The second computation of the band frequency is a ring-down in .tran of the same
tank at tt, code 8 (templates/benches/ringdown.sp.j2). The band alone has a Q of
only a few, too few periods to count, so the pair sits cross-coupled at col_a
and col_b on an ideal tail of 0.3 mA, which cancels part of the tank's loss and
starts no oscillation. The next resonance up, near 19 GHz, then has the higher
Q of the two and would take over the count, as it did in the first attempts.
The runner therefore runs the circuit's .ac alone first
(benches/ringdown_ac.sp), takes the band and the next resonance up from it,
refuses the ring-down if Re(Y) at the next resonance is not above 0 (it would
grow), and sets the flat width of the trapezoid kick (10 ps edges) so that its
spectrum has its first null on that resonance. Two kicks, 0.1 and 0.3 mA, keep
the pair in its small-signal range and must ring within 0.5 % of each other.
The frequency is counted from the zero crossings of v(col_a) - v(col_b) over 20
periods after the first 2, and must agree with the band finder's band of the
same circuit within 2 %.

The check is of the band finder on one circuit, at one code and corner, and
not of the band the study reports at 2 mA: the pair's capacitance differs by
about 10 fF between the two tails. 2 % of the band is about 76 deg of 60 GHz
phase at the least sensitivity, so it cannot check the band's steps, which the
residual needs within about 1 MHz. The steps from .ac are to be compared with
the settled frequencies of the start-up runs at every code (review U2,
plan:case:band_steps_tran).

2.6 Phase shifter with the OBT off
----------------------------------

The sparam bench now carries the OBT attached and off (rtps60: the phase
shifter at 60 GHz, section 2): both OBT lines, the far ends with the switches
on, and the pair's devices at col_a and col_b with their common emitter on an
off sg13_lv_nmos, a stand-in for the tail mirror. The same phase shifter
without the OBT stands beside it on ports 3 and 4, and obt_off_loss_db is the
largest increase of insertion loss over the codes from one to the other. A
third copy of the OBT with rf_b at AC ground gives the impedance that OBT line
A with the core off presents at its strip.

3 Results
=========

The tables are generated by `make report-tank` from the runs of `make all`
(tank bench, tail window, ring-down), `make study-tank` (section 4), and
`make crossings` and `make tank-crossings` (the crossings of architecture,
section 6.4, and five corners of one changed part), all of 2026-12-21: `make
all`, the crossings and the tank crossings on commit 8f555b5, the study on the
tree of commit b11535a, whose line models and benches are those of 8f555b5.

.. include:: obt_tank_figures.rst

The band lies at 8.1 to 9.1 GHz over codes and corners, and the tank at 265 to
404 ohm. With 2 mA of tail the least margin is 3.01 at ss_hot (code 3), 3.69 at
tt and 4.81 at ff_cold. The band rises with code at every corner and the tt map
is monotonic (build/plots/tank_bands.png), but it flattens over the upper
codes, where the least sensitivity falls to 2.3 to 2.5 MHz per degree (codes 14
to 15).

Every code of every corner shows a series resonance at 13.5 to 15.5 GHz and a
second parallel resonance at 17.4 to 18.9 GHz (build/plots/tank_admittance.png).
There the tank is lighter, and the margin reaches 2.99 at ss_hot, 4.08 at tt and
5.87 at ff_cold (code 15), more than the band's own margin at some codes. The
band finder takes the lower one, as the specification's margin row defines it,
but the oscillator may start in either, and the review of the study showed in a
model of the tank that the upper one can hold an oscillation of its own (Design
review, section 12, U1). The core must hold the margin there at 0.7 or less by
design, and the start-up runs must start each code from the en edge and from a
burst at that frequency and settle in the band (plan:case:second_band).

The predicted residual is 11.6 deg RMS at ss_hot and 13.4 deg RMS at ff_cold.
This misses the study's target of 3 deg and the specification's 5 deg row for
the calibration (section 4 gives why). At the crossings it is 3.05 deg at tt_hot
(typical devices at 1.08 V and 85 C), 4.34 at ff_hot, 10.60 at ss_cold, 11.41
at ss_hot_bcs and 14.15 at ff_cold_wcs. The ring-down gives 8.9793 GHz against
the band finder's 8.9722 GHz on the same circuit, +0.08 %, with the two kicks
within 0.01 % of each other.

At 60 GHz OBT line A with the core off shows 991 - j407 ohm at its strip at
ss_hot, 1053 - j436 at tt and 1124 - j415 at ff_cold (the sign-off run's
obt_off_z figures), and the phase shifter with the OBT attached and off keeps
105.14 deg and 6.674 dB at ss_hot (rtps60: the phase shifter at 60 GHz,
section 3). obt_off_loss_db is 0.33 to 0.37 dB, within the stretch row's
0.5 dB.

4 The choice
============

`make study-tank` runs each candidate below on the sparam bench, with its OBT
attached and off, and on the tank bench, at the three corners (78 runs, 531 s on
8 cores). The residual of each candidate comes from its own tt map, built from
its own bands and its own sparam phases. A candidate that keeps the chosen OBT
line takes it on its drawn path with its runs coupled; a candidate with a line
of its own has no drawn path, so its OBT lines are straight, and the feed stubs
stay as drawn. The candidate "bare" has no OBT line and no core, takes the band
of Y_tank alone, and uses the phases of the phase shifter without the OBT.
Table 4 of section 3 lists them.

The chosen far end is the only arrangement that keeps the phase row with the
OBT attached. Lines ended by the off core alone lose it: at 85 deg (the first
drawing) the line is nearly a short at its strip and the range falls to
23 deg; at 42 deg the core's capacitance through the line still loads the
strip (23.7 deg); even through 40 um of line the core's capacitance between the
two strips leaves 68.8 deg. Held-out runs of the same benches, with their scripts
not kept, found the same for the other arrangements of architecture, section
3.4. A 250 um line with a shorted 300 um stub behind a cap_cmim and an 80 um
switch gave 95.5 deg and 7.83 dB at ss_hot, because the core couples the two far
ends through its own capacitance, so a far end tuned on one side does not hold.
A series sg13_lv_pmos junction switch at each strip cost 8 deg at 10 um and, in
test mode, left no band at 20 and 40 um and a tank of 103 to 189 ohm at 80 um,
from its on-resistance. Within the chosen arrangement, the line's length moves the
residual by less than 0.5 deg (straight lines of 91 and 95 deg against the
chosen drawn line). The switch's width moves it by less than 0.5 deg at ss_hot
and by up to 2.3 deg at ff_cold (13.39 deg at 400 um, 11.47 at 160 um, 11.13 at
80 um), while the narrower switches raise the off loss to 0.55 and 0.84 dB, past
the stretch row's 0.5 dB, and lower the margin. The 400 um switch is the choice.
The OBT line's straight length, 94.5 deg, was chosen on the phase shifter's
rows once the lines were modelled folded (rtps60: the phase shifter at 60 GHz,
section 3): the straight 91 deg line, folded, left obt_off_loss near 0.5 dB and
the worst loss 0.05 dB above its earlier figure, and the straight lines of the
study show the trade (107.59 deg and 6.790 dB at 91 deg, 104.85 deg and
6.653 dB at 95 deg, at ss_hot). The switch
grew from the 240 um of the plan that was first reviewed to 400 um in the
off-loss search, where a held-out run of the sparam bench at ss_hot (its script
not kept) gave 0.52 dB with 240 um.

The study also shows what sets the residual. The candidates with the core at the
strips through short lines predict 1.5 to 4 deg RMS, because the core's and the
lines' capacitance then load the strips alike at 60 GHz and in test mode, so a
corner moves the phase and the band together. The chosen far end hides the core
at 60 GHz, while the test-mode tank sees the core, the line and the released
switch, so their shifts over the corners enter the band alone. The phase
shifter's own tank, with no OBT at all but vga_trim's model, predicts 5.3 deg at
ss_hot and 4.2 at ff_cold. The pair's tail moves the residual by 0.3 to 0.6 deg
between 1.5 and 2.5 mA, and a pair of 2 emitters lowers it to 11.0 and 11.9 deg
(margin 2.40 at 2 mA), one of 1 emitter to 10.5 and 10.9 deg with a margin of
1.72, under the row.

`make tank-crossings` also runs the tank at five corners with one part changed
(table 1). At ss_hot, typical MOS devices lower the residual from 11.6 to
5.9 deg, typical HBTs to 8.3 deg, and 27 C leaves it at 11.8 deg; at ff_cold,
typical HBTs lower it from 13.4 to 7.7 deg; tt with worst-case HBTs gives
4.5 deg. The process of the varactor is the largest part, the HBT's the second,
and temperature adds little. The residual row therefore stays open on the
pending list with these figures, and the levers are a core whose off-state
loading at 60 GHz matches its test-mode loading, the pair's capacitance and its
spread with process and tail current, and the varactor's behaviour over its
process corner between the band and 60 GHz, which the phase shifter's own tank
carries.

5 Tail window and feed node
===========================

With the feed node tied to VDD, the window is 1.19 to 1.47 mA: a margin of 2 at
ss_hot needs 1.19 mA (a margin of 3 needs 1.99 mA), and the gate stress at
ff_cold with the largest tank (404 ohm, code 15) allows 1.47 mA. With the feed
held at 1.15 V the top rises to 2.72 mA. The review of the study (Design review,
section 11, T1) found the (2/pi) I R bound about a quarter low once the tail
node carries a mirror's capacitance, which lowers the tops to about 1.15 and
2.1 mA: that closes the window with the feed tied and leaves about 1.19 to
2.1 mA with the regulated feed, where the planned 2 mA sits about 5 % under
the top (review U6). The study therefore
chooses the regulated feed of architecture, section 1.2, acting in both modes
and becoming the port vfeed of rtps60. The core step sets the tail with a
reference that does not rise towards the cold corner, and reads the top of the
window from the start-up runs with the real mirror. The planned tail of the
description, 2 mA, lies inside it.

At 2 mA the stubs' cold ends keep their rules: the sizing step judges them at
the description's tail and band (rtps60: the phase shifter at 60 GHz, section
1.1).

6 Limits of this study
======================

* The feed node is tied to VDD in every bench until the regulated feed is
  built; the regulator's output at tt moves the tt map (review T6).
* vga_trim's test state is a model of its input until vga_trim is drawn.
* The pair's tail is an ideal source and its emitter node carries no mirror;
  the mirror's capacitance raises the amplitude (review T1).
* The folded lines' model keeps the sized line's R on every run and leaves out
  the proximity effect, the turns' corners and the coupling to the other lines
  of a band (plan:case:fold_model).
* The line models keep the band's R in the operating point, which overstates
  the lines' DC drop.
