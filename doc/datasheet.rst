=======================
Mivolt corner libraries
=======================

1 Design
========

Mivolt characterises the boundary cells of a memory macro on sky130 and writes one Liberty NLDM library for each
process section, supply and temperature. Each number comes from ngspice 45 runs on the kit's combined device models
(libs.tech/combined/sky130.lib.spice), whose section is expanded into its .param and .include lines at run time.

A deck covers one timing group of one cell at one corner, or a part of it. Its points come in blocks, each of one
input edge and one side state, and each block is one ``.control`` loop that changes the point with ``alter`` on the
load capacitor and on the ramp's PWL vector, with no ``reset``. Side inputs are set once a block. ``.temp`` is fixed
in the deck. Each point echoes the supply measured on VPWR and the analysis temperature, and the reader refuses a
point whose echo differs from the request. A deck holds at most 600 points of whole slew rows, so a group with more
points is split into several decks, each its own run and cache entry.

One worker pool takes every deck of a build, over all the corners requested, the largest decks first. Each worker
runs one ngspice process at a time in its own folder under build/runs, with ``set num_threads=1`` and
``OMP_NUM_THREADS=1``. The progress bar counts points. Results are cached under build/cache, keyed by the rendered
deck, the content of every file it includes and the ngspice version line. A failed measure, an ngspice error line, a
missing, doubled or cut-off point or a non-zero exit stops the deck with its cell, arc and point named, and nothing
of that deck is cached. No point ever takes a default or a neighbour's value.

2 Cells
=======

The own cells are drawn on nfet_01v8 and pfet_01v8 with L = 0.15 um, sized like their sky130_fd_sc_hd twins. The
port order and supply names follow the twin. The table lists the cells, all of which are characterised.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Twin
     - Sizing
     - Area (um2)
     - Characterised
   * - mv_inv_wp1
     - Y = !A
     - inv_1
     - Wn 0.65 um, Wp 0.65 um
     - 3.7536 (inv_1)
     - yes
   * - mv_inv_wp3
     - Y = !A
     - inv_1
     - Wn 0.65 um, Wp 1.95 um
     - 3.7536 (inv_2)
     - yes
   * - mv_nand4
     - Y = !(A & B & C & D)
     - nand4_1
     - Wn 0.65 um, Wp 1.00 um
     - 6.256
     - yes
   * - mv_nor4
     - Y = !(A | B | C | D)
     - nor4_1
     - Wn 0.65 um, Wp 1.00 um
     - 6.256
     - yes
   * - mv_mux2i
     - Y = !((A0 & !S) | (A1 & S))
     - mux2i_1
     - as mux2i_1
     - 10.0096
     - yes
   * - mv_ebufn
     - Z = A, three_state TE_B
     - ebufn_2
     - as ebufn_2
     - 11.2608
     - yes

The area is the footprint of the twin's layout, read from the kit's LEF. The timing groups of the cells are
listed below. Side inputs are held at every state that the group allows, each in a block of its own, and each table
entry of a combinational group takes the slowest state. In a three-state group the level of A sets the output's
edge, so each state feeds its own tables. No group carries a ``when``, as in the twins' tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Related pin
     - timing_type
     - timing_sense
     - Side states
   * - mv_inv_wp1, mv_inv_wp3
     - A
     - combinational
     - negative_unate
     - none
   * - mv_nand4
     - A, B, C, D
     - combinational
     - negative_unate
     - other inputs 1
   * - mv_nor4
     - A, B, C, D
     - combinational
     - negative_unate
     - other inputs 0
   * - mv_mux2i
     - A0 (A1)
     - combinational
     - negative_unate
     - S = 0 (1), other data input 0 and 1
   * - mv_mux2i
     - S
     - combinational
     - positive_unate
     - A0 = 1, A1 = 0
   * - mv_mux2i
     - S
     - combinational
     - negative_unate
     - A0 = 0, A1 = 1
   * - mv_ebufn
     - A
     - combinational
     - positive_unate
     - TE_B = 0
   * - mv_ebufn
     - TE_B
     - three_state_enable
     - negative_unate
     - A = 0 (cell_fall), A = 1 (cell_rise)
   * - mv_ebufn
     - TE_B
     - three_state_disable
     - positive_unate
     - A = 0 (cell_rise, 0 to Z), A = 1 (cell_fall, 1 to Z)

The three_state_disable group is written only once the disable part is built, which it is not (section 4).

The Verilog models carry path delays in a ``specify`` block, the two S paths of mv_mux2i as conditional paths with
their polarity. Each delay is the tt_025C_1v80 cell_rise or cell_fall at 0.122474 ns and the middle load of the
twin's load index, rounded to 1 ps, and lies inside the tables of every corner. The TE_B path of mv_ebufn carries
six delays (t01, t10, t0Z, tZ1, t1Z, tZ0), whose first two repeat the enable delays tZ1 and tZ0. An SDF gives a
simulation the delays of another corner.

3 Corners
=========

A corner is one process section, one supply and one temperature, named as the kit names its libraries. The corner
set is every combination of the values below, less the three corners that the kit ships for sky130_fd_sc_hd
(tt_025C_1v80, ss_n40C_1v60 and ss_n40C_1v40), which leaves 72 new corners. The tt base corner, tt_025C_1v80, is
still simulated as an input.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Process section
     - tt, ss, ff, sf, fs
   * - Supply (V)
     - 1.80, 1.60, 1.40, 1.20, 1.10
   * - Temperature (C)
     - -40, 25, 125

The constant-current threshold is the gate voltage at which the drain current is 100 nA times W/L with 50 mV across
the device, at 25 C, W = 1 um and L = 0.15 um. ``python -m mivolt threshold`` measured the values below
(reports/thresholds.txt), with pfet values given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Section
     - nfet_01v8 (V)
     - pfet_01v8 (V)
     - pfet_01v8_hvt (V)
   * - tt
     - 0.694
     - 0.766
     - 0.897
   * - ss
     - 0.727
     - 0.821
     - 0.969
   * - ff
     - 0.664
     - 0.708
     - 0.824
   * - sf
     - 0.630
     - 0.870
     - 0.993
   * - fs
     - 0.758
     - 0.665
     - 0.788

The lowest supply, 1.10 V, is 1.6 times the tt nfet threshold. Note that in the installed models the sf section has
the lowest nfet threshold and the highest pfet thresholds, and fs the reverse, although the comment block of
sky130.lib.spice calls sf "slow N, fast P". The corners keep the kit's section names.

All 72 new corners are built, with the tt base. ``make acceptance`` builds them in one pool (``python -m mivolt
library --acceptance``), builds the twins at the shipped corners, and runs signoff/cells.toml and signoff/twins.toml
whole. signoff/cells.toml gives every new corner its lib. It is written with signoff/cells_ci.toml by ``python -m
mivolt configure`` from templates/signoff/cells.toml.j2, so both hold the same bench and spec rows. A row runs at
every corner whose library holds the cells that its bench needs: the map rows need an inverter and a four-input
gate, which sf_025C_1v80 lacks, and the tristate row needs mv_ebufn. The corners that a row leaves
out, and every group or cell left out of a library, stand on signoff/pending. ``make release`` builds the same
libraries, runs ``signoff run --release`` on both configurations, and writes every library and a manifest (corners,
cells, package version, the ngspice version line and each verdict) to build/release/. It refuses, naming the rows,
while signoff/pending holds one, so it refuses today. ``python -m mivolt bench release`` makes the same build from an
empty cache under build/bench and prints its wall time and points per core-second (section 12).

The corner table below was written by ``python -m mivolt corner-table --earlier db47416`` from the grid files and
from signoff's reports of ``signoff run signoff/cells.toml`` and of ``signoff run signoff/cells_ci.toml`` (the tt
base), both on 22 December 2026 on the libraries of commit ee3dce0. For each built corner it gives the timing points of
its library, the timing points on the grids of commit db47416 (made before the reach and cap of section 5), the
fewest and most slews of a written group, the worst written group's interval midpoint as a share of the 5 % or 2 ps bound, the groups
left out with theirs, and the items of signoff that name the corner, with the verdict there. A corner is open where its only missed items are
signoff's own enable decks, which stand on signoff/pending (section 4).

.. include:: corner_table.rst

4 Measurement definitions
=========================

Thresholds, units and the driver waveform are read from the header of the kit's hd library at tt_025C_1v80 and
written unchanged. The input edge is the library's ramp, whose full swing takes the index slew divided by 0.6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - cell_rise, cell_fall
     - input 50 % to output 50 %
   * - rise_transition, fall_transition
     - output 20 % to 80 %, or 80 % to 20 %, divided by slew_derate_from_library (1.0)
   * - rise_capacitance, fall_capacitance
     - charge drawn by the pin's source from the start of its ramp to the end of its window, less the standing
       current of the held final state over the window, divided by the swing; at the first slew and load of the
       grid, with the side inputs of the pin's first timing group
   * - capacitance
     - the mean of rise_capacitance and fall_capacitance
   * - three_state_enable cell_rise, cell_fall
     - TE_B 50 % to Z 50 %, with Z starting at the rail opposite its final level
   * - three_state_disable cell_rise, cell_fall
     - TE_B 50 % to the release, the first time after the ramp's start at which the current of a source holding Z
       25 % of the supply away from its driven rail falls below a share of its value before the edge: 2 % for
       cell_rise (0 to Z, A = 0) and 5 % for cell_fall (1 to Z, A = 1); chosen by the disable study below, and
       written in no library while that study's result does not pass
   * - three_state_disable transitions
     - zero, written as a scalar, because a disabled output makes no transition
   * - Z capacitance
     - the pin capacitance definition applied to Z with TE_B = 1, the driver off, in both states of A; each edge
       takes the greater state

Transients use trapezoidal integration with the Newton tolerance reltol at 1e-4, a tenth of its default, and the
truncation tolerance trtol at 0.01, far below its default of 7, so the truncation error sets the step wherever a
waveform bends and Newton's error does not build up along a slow edge. With Gear's method at the default tolerances
only the maximum step ever acted, and a charge-sharing inner node of mv_mux2i (A0 rising at 18.37 ns with A1 = 1
and S = 0, 6.79 fF, tt_025C_1v80) left 1.67 ps on a delay of -200.7 ps, 1.67 times the 0.5 % bound of the engine's
sample test (the extended sample of ``tests/test_engine.py``, run against the code of commit 5178579 on 20 December
2026).
At the default reltol the output of mv_nand4 A at ss_125C_1v10 (A falling at 18.37 ns, 2.67 fF) drifted by 0.30 ps
over the edge at a 40 ps step and by 0.13 ps at 10 ps, against 0.001 ps at reltol 1e-4, in one-point decks run
outside the test suite on 21 December 2026.
The input ramp is written as 4 equal PWL segments of the same straight ramp, so each corner is a breakpoint of the
transient and the edge is walked in at least 16 steps whatever the maximum step. A one-point deck of mv_inv_wp1 at
tt_n40C_1v10 with a 0.023 ns input into 124.6 fF, run outside the test suite on 20 December 2026 on the trapezoidal
engine before the Newton tolerance was tightened, at a 147 ps maximum step (a tenth of its output slew) and at
0.1 ps, gave delays 0.33 ps, 0.43 ps and 0.48 ps apart with 1, 4 and 16 segments. With Gear's method at the default tolerance and one segment, a 37 ps step (a fortieth of the output slew)
had left the same point 6.2 ps apart, because it spanned the whole 38 ps edge.

Each point has its own window and maximum step, both estimated from the point before it in its slew row. The first
point of a row takes its estimates from the first point of the row before, and the first point of a block takes
fixed guesses, listed below. The maximum step is one tenth of the expected output slew, and at most 30 ps times the
square root of the expected delay's bound (0.5 % of the delay or 0.2 ps, whichever is larger) over 0.2 ps. The cap
serves a slow input whose output crosses 50 % near its own crossing, which leaves a delay of a few ps on an output
slew of several ns: at ss_125C_1v10 and 18.37 ns a tenth of the slew (up to 370 ps) put 5.3 times the 0.2 ps floor
on such a delay of the mv_ebufn enable. A point whose measured slew and delay show that its step was more than 1.25
times too coarse is run again once at the measured ones. The window after the ramp is five times the expected delay
plus output slew, scaled by the ratio of the loads within a row, and a point whose output has not crossed its last slew threshold at the end of its window is run again with
twice the window, at most three times, before it fails with its point named. A timing point halts its transient with
``stop when`` once its output is 2 % of the swing past its last slew threshold and its input has passed its own 50 %
threshold. The input condition covers a slow input that trails the output, whose delay is negative. A halted
transient holds every time point up to the halt, so its measured values are those of the full window.

The guesses of a block's first point are given below.

.. list-table::
   :header-rows: 1

   * - Guess
     - Timing deck
     - Capacitance deck
   * - Output slew, which sets the first step
     - 100 ps
     - 100 ps
   * - Delay plus output slew, which sets the first window
     - 2 ns
     - 100 ps
   * - Delay, which caps the first step at 30 ps
     - 0
     - 0

A capacitance deck does not halt, because it integrates the pin current from the start of the ramp to the last time
point. Its window after the ramp must hold five measured delays plus output slews, and a point whose window is
shorter runs again once at the measured ones. The standing current is the pin current of an operating point with
the pin held at its final level, which is zero for a gate. A deck whose standing current carries more than a
thousandth of the pin charge over the window fails. The end current is not used, because the inner node of a
transistor stack creeps up in subthreshold long after the output has settled. With a 0.5 ns and a 500 ns window,
mv_nand4 B fall at the tt base drew 2.0805 fF and 2.1004 fF, 0.96 % apart, while its end current times the window
stayed between 1.2 and 1.8 thousandths of the charge (a probe run outside the test suite on 20 December 2026).

The three-state driver needs fixtures that a plain capacitive load cannot give, listed below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Fixture
   * - three_state_enable
     - The table's load on Z. A pull of 1 mS holds Z at the rail opposite its final level through the operating
       point of the disabled cell, as another driver holds a bus, and lets go between 5 ps and 10 ps, as the TE_B
       ramp starts. The inner node of the output stack that the TE_B-gated device joins therefore starts settled.
       Only the TE_B edge that enables the driver (falling) is simulated.
   * - three_state_disable
     - Z held by a voltage source at 0.25 of the supply (A = 0) or 0.75 (A = 1), so the load never enters the
       deck and one point a slew stands for its whole row. An operating point before the edge gives the enabled
       current. The transient halts once TE_B has ended its ramp and the current has fallen below the release
       level. Only the rising TE_B edge is simulated. The time from the ramp's start to the release sets the
       maximum step as the output slew does in a timing deck, and is not written.
   * - Z capacitance
     - The capacitance deck with the ramp on Z, TE_B = 1 and no load capacitor.
   * - TE_B capacitance
     - The capacitance deck with A = 0 and Z pulled up through 100 kohm, so that Z moves on both TE_B edges and
       sets the window, which a capacitive load alone cannot do on the disabling edge.

On a capacitive load a disabled output holds its level, so the disable delay needs a definition of its own. signoff
1.6c simulates no three_state_disable entry (its arcs check notes "entry types that are not simulated:
three_state_disable") and writes no deck for one, so it offered no definition to read, and the kit's ebufn_2 tables
are the only reference. In the kit's tt_025C_1v80 library the disable cell_rise of ebufn_2 changes by at most 2.2 ps
across the seven loads of a row, so the kit's deck saw little of the load, while its cell_fall changes by up to
42.8 ps. The definition is chosen by a study of load-independent definitions against those tables, described
below, and the disable groups of mv_ebufn and ebufn_2 are written only while the study's committed result meets
25 % on each edge at every shipped corner that the twin survey keeps, for the definition and decks as they stand. It
does not, so no library holds a disable group (signoff/pending, mivolt:part:disable). The Verilog model of
mv_ebufn takes its t0Z and t1Z from the disable deck run at its sample point alone. signoff re-simulates the enable
arcs, starting Z at the other rail, and the A arc.

The study (``python -m mivolt study disable``) simulates the kit's ebufn_2 netlist at the kit's seven slews of each
shipped corner in four families of definitions, listed below, and compares each with every entry of the kit's
disable tables, cell_rise and cell_fall apart. The error of an entry is the magnitude of the difference over the
kit's value, and a slew at which a candidate's event never comes counts past any bound.

.. list-table::
   :header-rows: 1

   * - Family
     - Fixture and event
     - Candidates
   * - held current
     - Z held by a source at a level away from its driven rail, TE_B 50 % to the first fall of the source's
       current below a share of its enabled value
     - levels 10 %, 25 %, 50 % and 75 % of the supply, shares 2 %, 3 %, 5 %, 7 %, 10 % and 20 %
   * - held current, a share per edge
     - the same, with one share for cell_rise and another for cell_fall, because the two edges release through
       different devices (the pull-down behind the enable inverter, the pull-up gated by TE_B itself)
     - levels 10 % and 25 %, every unequal pair of 2 %, 3 %, 5 %, 7 % and 10 %
   * - equivalent release
     - Z held as above, the ramp's start plus the charge passed until the current has settled to 1 % of its
       enabled value, over the enabled current (the first definition of this project)
     - levels 10 %, 25 %, 50 % and 75 %
   * - resistive pull
     - Z pulled to the other rail through a resistor with no load capacitor, TE_B 50 % to Z leaving its enabled
       level by a share of the supply
     - 3, 10, 30, 100 and 300 kohm, moves 5 %, 10 %, 20 % and 30 %

The study runs in two phases. Phase one simulated tt_025C_1v80 alone, and the committed choice is the candidate
whose worse edge has the least median there (ties go to the earlier candidate). The choice was committed before
phase two simulated the other fifteen corners, so those fifteen are unseen by it. Both phases ran on 21 December
2026, 88 candidates on 126 points a corner. The chosen definition (Z held 25 % from its rail, 2 % of the current
for cell_rise and 5 % for cell_fall) gave 15.9 % and 16.2 % at tt_025C_1v80, and its medians at the sixteen corners
are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_rise (%)
     - cell_fall (%)
   * - tt_025C_1v80 (seen)
     - 15.9
     - 16.2
   * - tt_100C_1v80
     - 15.1
     - 15.1
   * - ff_100C_1v65, ff_100C_1v95
     - 8.1, 14.4
     - 23.9, 35.9
   * - ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95
     - 9.8, 10.2, 12.8, 15.6
     - 21.1, 14.9, 21.2, 18.7
   * - ss_100C_1v40, ss_100C_1v60
     - 25.3, 24.1
     - 31.0, 29.2
   * - ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44
     - 18.6, 20.4, 21.4, 20.3
     - 143.0, 89.2, 28.8, 3.6
   * - ss_n40C_1v60, ss_n40C_1v76
     - 22.4, 20.5
     - 19.1, 31.1

Seven of the sixteen corners miss 25 % on at least one edge. Over all sixteen corners, read after the choice, no
candidate meets the bound everywhere, and the least worst median is 49.3 % (Z held 10 % from its rail, 10 % of the
current, at ss_n40C_1v76 cell_fall). The kit's cell_fall is the hard edge: at 1.5 ns and the first load its libraries give -103.7 ps at
tt_025C_1v80 and +89.4 ps at tt_100C_1v80, and at 10 ns it runs from -1756 ps (ss_100C_1v40) to -4609 ps
(ss_n40C_1v35), while every candidate's release moves smoothly with temperature. The study's report gives every
candidate's medians at every corner.

The release is a crossing of the current, and the TE_B ramp drives a displacement current through the gate-drain
capacitances of the output stage, which stops at the ramp's end and turns the current back up. A crossing near that
step can jump with the slew. On the twin at tt_025C_1v80 the chosen cell_fall is 38.4 ps, 25.1 ps and 32.4 ps at
0.01 ns, 0.023 ns and 0.053 ns (the disable deck at the kit's slews, run outside the test suite on 21 December 2026).
At tt_n40C_1v10 with A = 1, where the enabled current of mv_ebufn is only 10.6 uA, the current fell to 7.3 % of it
and came back to 10.0 %, so a last crossing of 10 % jumped from 166.5 ps to 78.2 ps between TE_B slews of 0.1749 ns
and 0.176 ns (single-point decks, 20 December 2026). The grid generator's midpoint check is what holds such a jump
to the bound once the part is built.

signoff's own enable decks solve the operating point with Z floating, pull Z to the other rail for about 1.5 ns,
and let it float for half the ramp before the edge, so the driver's inner node starts charged. Where
TE_B is slow their delays come out shorter than the tables, and an arcs item that falls past its bound for that
reason stands on signoff/pending with a reason that starts with 'tool:'. ``python -m mivolt bench enable`` holds
the tables at the same point against a deck that starts from the settled state (section 9).

A disable point whose current never falls to the release level is retried with twice the window, up to three times,
and then fails its deck with the cell, arc and point named. The library is still written without that group, the
command exits with 1, and the group's row to list is printed. A Z capacitance deck whose driver is still on fails on
the standing current of its final level, which is checked on both edges before either edge's sign. The off driver
leaks, and its current is subtracted like any standing current, so Z may carry up to 5 % of its charge over the
window in standing current against the thousandth of an input. In single-point decks run outside the test suite on
20 December 2026, mv_ebufn at tt_125C_1v60 (A = 1, Z falling) leaked 24.5 nA, 0.23 % of the charge over the
0.517 ns window, while the copy whose driver stays on drew 162 uA at tt_025C_1v80.
tests/test_tristate.py holds both cases on a copy of the cell whose pull-up ignores TE_B.

The Z capacitance window has no output edge to follow, so it is the first window of the capacitance deck, 0.5 ns
after the ramp. The inner node between the two off pull-up transistors floats and keeps drawing charge after Z has
settled, so the figure depends on the window: at tt_025C_1v80, A = 1 and Z falling gave 2.96 fF, 3.07 fF and 3.13 fF
over windows of 100 ps, 527 ps and 2 ns in the same single-point decks.

5 Index grids
=============

Each corner has its own grids, written by ``python -m mivolt grid SECTION`` to grids/SECTION/CORNER.toml with their
generator named. Every timing group has its own slew axis and load axis, written into its tables as index_1 and
index_2. Every slew axis of a corner starts from the same axis and ends at the corner's reach, so a chain of the cells
at that corner is timed without extrapolation. That axis starts from the kit's inv_1 slew index at tt_025C_1v80
(seven slews from 0.01 ns to 1.5 ns) and is continued at its own last ratio (2.305) while its last slew is below the
largest output slew of any characterised cell found so far at that corner, at the last load. The last ratio step is
then shortened. The reach is the first of its eighths at or above the largest output slew of the slews below it,
simulated, and moved up by an eighth while a slew up to it gives a larger output slew. The eighths are placed by
halving, as refinement places its midpoints, so the corners of a section share every slew below their reaches. The
base, built on their union, still grows with the number of distinct reaches (section 12, design review case C9).
A corner whose largest output slew lies
below 1.5 ns keeps the kit's seven slews. The grid notes give each corner's reach and largest output slew.
A load axis starts from the load index of the cell's twin at tt_025C_1v80 (inv_1 0.5 fF to 181 fF, nand4_1 to
125 fF, nor4_1 to 37 fF, mux2i_1 to 69 fF, ebufn_2 3.25 fF to 128 fF).

The generator then simulates the midpoint of every interval, on both axes and at the cell centres, and compares it
with the bilinear value that OpenSTA interpolates there. An interval whose midpoint error is above half of the 5 % or
2 ps bound is split at its midpoint, worst first and any interval above the bound before one below it, until no
interval needs it or the axis holds 24 points. Past 24 points only an interval above the bound is split, up to 48
points, so an axis that meets the bound at 24 points keeps its points and the higher cap costs points only where a
group misses. Each group splits its own axes, so a sharp delay of one group spends
no point of another. Only points that were not simulated before are run in each round, and every corner of the
section shares one pool. Each group's worst midpoint, as a share of the bound, is written into the grid file. A group
above 1.0 is left out of that corner's library and listed on signoff/pending by arc, and a cell goes whole only when
every one of its groups is left out. signoff then judges the cell absent, so a cell that goes whole is listed under
the configuration's own key (cells:liberty:CELL/CORNER/present).

With one slew axis shared by every group of a corner, the six cells did not fit. The disable and enable groups of
mv_ebufn spent the 24 points of tt_n40C_1v10 and tt_125C_1v60 at slews where no other group needed them, the union of
the fifteen tt corner axes reached 76 slews against the base's cap of 48, so no base interval could be split, and
groups of mv_nor4, mv_inv_wp1 and mv_mux2i ended up to 4.3 times the bound at the base, with the interval from
7.97 ns to 13.17 ns left whole (``python -m mivolt grid tt`` on 20 December 2026, with the shared axis).

The base corner of a section (1.80 V, 25 C) starts again, group by group, from the union of that group's grids at
every corner of its section, because the derating model reads it at each of their points, and is refined at its
own conditions by the half-bound rule up to 48 points an axis. A grid file records the cells it was made for, and a library of any other
cell is refused until the generator runs again, since a new cell can move every reach. The twin grids under
grids/twins, one file a twin, may give one slew axis at the top of the file for every group that has none.

6 Liberty output
================

A library holds one corner and is written from complete tables only, through templates/liberty/library.lib.j2, to
build/lib/cells/CORNER/mivolt_cells_CORNER.lib. It carries the kit's units, thresholds, slew_derate_from_library and
normalized driver waveform, nom_process, nom_voltage and nom_temperature, operating_conditions named after the
corner, voltage_map for VPWR, VPB, VGND and VNB, and one lu_table_template for each grid size. Each cell carries
its area, pg_pin groups, pin directions, function, pin capacitances, and one timing group for each arc with
cell_rise, cell_fall, rise_transition and fall_transition. The Z pin of mv_ebufn carries three_state "(TE_B)" and
its capacitance with the driver off. Every row of a disable delay table holds one value, since its deck never sees
the load, and the disable transitions are scalar zeros, as in the kit's tables. OpenSTA merges the slews of every
arc into a pin, so any other value would become a slew of Z (the kit's tt_025C_1v80 library with its disable
transitions set to 0.9 ns gave Z a 0.900 ns slew on the A path, against 0.0305 ns, in an OpenSTA run of ebufn_2
into inv_1 outside the test suite on 20 December 2026). max_transition on every pin is
the corner's reach and max_capacitance the last load. Leakage and internal power are not written. The libraries of the CI corners are
committed under libs/ as samples, each naming the command that made it in its first line.

7 Decoder mapping
=================

paths/decoder.v holds a 4-to-16 row decoder as plain Verilog (``rows = 1 << address``). ``python -m mivolt bench
map`` synthesises it with Yosys and maps it with ``abc -liberty`` onto the corner library of $SIGNOFF_CORNER, or
onto the file given by ``--library``, through paths/map_decoder.tcl. OpenSTA then reads the mapped netlist on the
same library with paths/decoder.sdc (a 0.1 ns input transition and 5 fF on every row) and reports the worst input to
row path through paths/time_decoder.tcl. A warning from OpenSTA fails the bench. The bench prints the figures below,
and signoff runs it at every corner of signoff/cells_ci.toml, where the ``unmapped`` row bounds map.unmapped_cells at
0 and the ``decoder_delay`` row records map.decoder_delay_ns with no bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - map.unmapped_cells
     - cell instances of the mapped netlist whose type is not a cell of the library
   * - map.cells
     - library cell instances of the mapped netlist
   * - map.decoder_delay_ns
     - data arrival time of the worst path, printed only when every cell is a library cell
   * - map.library_voltage_v
     - nom_voltage of the library that the decoder was mapped onto
   * - map.library_temperature_c
     - nom_temperature of that library

ABC's mapper aborts on the own cells alone, because it needs a buffer and a two-input AND or NAND equivalent to
build its supergates, and none of the own cells is one. paths/abc_standin.lib therefore gives ABC a buffer, an
inverter and a two-input NAND at 1000 area units and 100 ns, which ABC takes only where no own cell matches. A
stand-in left in the netlist is not a library cell and counts as unmapped. A library on which the decoder can only
be built from stand-ins fails with the message that it has no cell that can build the decoder, as do a garbled
library, a library without a numeric nom_voltage or nom_temperature, and a missing Yosys with their own messages.

The second method simulates the mapped netlist of the tt_025C_1v80 sample with Icarus Verilog against the cells'
Verilog models at all 16 addresses, and every row must be high at its own address and low at every other
(tests/test_mapping.py).

Yosys and OpenSTA run with an environment that the bench sets. ABC echoes each command from Yosys through readline,
and where TERM is unset or dumb, readline sends a line of more than 78 characters (its 80-column screen) back as a
carriage return, a '<' and the line's tail. The line ``abc 01> source TMPDIR/yosys-abc-XXXXXX/abc.script`` reaches 79
characters once TMPDIR is 36 characters long (``yosys -c paths/map_decoder.tcl`` with TERM unset, run from Python
with captured output on 20 December 2026, passed with a 35-character TMPDIR and hung with 36), after which Yosys
reads past the end of ABC's script (seen with strace) while ABC waits for its next command. Each tool therefore gets
a temporary folder of its own under /tmp, TERM=dumb, COLUMNS=1024 and no readline set-up (INPUTRC=/dev/null).
tests/test_mapping.py runs the bench with TERM unset and with TERM=dumb, a TMPDIR of more than 80 characters and a
40-column screen, under a 60 s limit.

tests/test_mapping.py recomputes the delay at tt_025C_1v80 from the library's tables. Each stage of OpenSTA's worst
path is read from the cell_rise or cell_fall table at the stage's input slew and load, as OpenSTA reports them, and
the stage delays and their sum agree with the report within 0.02 ps and 0.05 ps.

8 Twins and the kit survey
==========================

The kit's tables are the one reference that the project did not make. The twins inv_1, nand4_1, nor4_1, mux2i_1
and ebufn_2 are therefore characterised by the same decks on the kit's own subcircuits, which every deck includes in
place from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice. A twin takes its port order from the kit's
``.subckt`` line, and its pins, timing groups and side states from the own cell of the same function (mv_ebufn for
ebufn_2), whose ports must be the same set. ``python -m mivolt twins`` writes
build/lib/twins/CORNER/mivolt_twins_CORNER.lib at any of the sixteen shipped corners, with the kit's cell names and
LEF areas.

Each twin starts at each corner from the kit's own index of that twin at that corner, seven slews by seven loads,
and ``python -m mivolt grid twins`` adds interval midpoints by the rule of section 5 until each passes half of the
bound. The grids are committed as grids/twins/CORNER/TWIN.toml. The slew axis keeps the kit's range and is not
continued to the reach, because the twin libraries serve the comparison with the kit and are never timed in a chain.
A build refuses a grid that no longer holds the kit's index, ends included. Thresholds, units and the driver
waveform come from the header of that corner's shipped library. A header whose nom_voltage or nom_temperature
differs from the corner's name is refused, as is a driver waveform that leaves a straight ramp by more than 0.1 %
of its swing time, because the decks draw straight ramps only. Every shipped header is a straight ramp to within
1e-6 of its swing time (tests/test_twins.py).

A corner name that is not a corner, a corner that the kit does not ship, a shipped corner whose kit library is
missing (one that has a committed twin grid) and a twin that is not a subcircuit of the kit's SPICE file each stop
the command with the name and the path, before anything is simulated (tests/test_twins.py).

``make survey`` builds the twins at every shipped corner, runs ``signoff run signoff/twin_survey.toml`` and then
``python -m mivolt survey``, which reads signoff's kit median and verdict of each corner and the entries of its
models/reference.CORNER.csv, and writes reports/twin_survey.md with the histograms of signed error for each arc
class. The survey refuses a report in which liberty, logic or arcs failed or did not run, or holds an open item whose
pending row does not start with 'tool:', or in which a configured corner has no median. The corner's median is the median magnitude of (own - kit) / \|kit\| over every entry of the
project's table. The disable arcs of ebufn_2 are not in it, because signoff simulates no three_state_disable entry
(its reference table holds only the A and enable arcs of ebufn_2) and no library holds a disable group while the
disable study's result does not pass (section 4). The table below gives each corner's median with the median of
each twin alone, slowest corner first, from ``make survey`` on 22 December 2026 on the twin grids of commit ee3dce0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Median (%)
     - inv_1 (%)
     - nand4_1 (%)
     - nor4_1 (%)
     - mux2i_1 (%)
     - ebufn_2 (%)
     - Speed (ps)
   * - ss_n40C_1v28
     - 20.89
     - 29.82
     - 21.86
     - 20.62
     - 21.01
     - 10.35
     - 281.55
   * - ss_n40C_1v35
     - 18.85
     - 25.38
     - 18.20
     - 17.62
     - 19.68
     - 11.17
     - 191.68
   * - ss_n40C_1v40
     - 17.80
     - 22.53
     - 17.65
     - 16.73
     - 19.30
     - 13.18
     - 154.19
   * - ss_n40C_1v44
     - 19.28
     - 21.07
     - 18.83
     - 19.68
     - 21.36
     - 13.58
     - 132.88
   * - ss_100C_1v40
     - 18.59
     - 21.96
     - 20.15
     - 15.96
     - 19.74
     - 16.46
     - 103.05
   * - ss_n40C_1v60
     - 15.85
     - 15.61
     - 15.36
     - 14.95
     - 19.23
     - 15.12
     - 85.46
   * - ss_100C_1v60
     - 17.81
     - 18.43
     - 19.32
     - 16.39
     - 18.71
     - 17.53
     - 73.81
   * - ss_n40C_1v76
     - 16.87
     - 13.46
     - 15.10
     - 18.33
     - 21.59
     - 14.93
     - 63.95
   * - ff_n40C_1v56
     - 10.94
     - 12.35
     - 13.43
     - 9.94
     - 10.46
     - 7.76
     - 57.04
   * - ff_n40C_1v65
     - 11.05
     - 13.07
     - 13.65
     - 9.98
     - 10.64
     - 6.55
     - 49.74
   * - tt_025C_1v80
     - 7.52
     - 10.72
     - 7.39
     - 7.77
     - 6.95
     - 6.04
     - 48.32
   * - tt_100C_1v80
     - 8.00
     - 11.48
     - 7.63
     - 7.74
     - 7.54
     - 7.91
     - 47.88
   * - ff_100C_1v65
     - 12.17
     - 12.53
     - 20.61
     - 10.90
     - 10.81
     - 7.89
     - 47.54
   * - ff_n40C_1v76
     - 10.95
     - 14.02
     - 12.68
     - 10.58
     - 10.51
     - 5.70
     - 43.47
   * - ff_100C_1v95
     - 12.29
     - 13.36
     - 21.03
     - 11.55
     - 10.20
     - 6.98
     - 37.83
   * - ff_n40C_1v95
     - 11.59
     - 16.31
     - 13.34
     - 11.82
     - 10.66
     - 5.69
     - 36.51

Every corner meets the 25 % bound, so none leaves signoff/twins.toml. inv_1 alone lies past it at ss_n40C_1v28
(29.82 %) and ss_n40C_1v35 (25.38 %), and the corner's median is the gate. The ss corners are fast against the kit
in cell_fall and fall_transition (most ss entries between -50 % and -10 %), and the ff corners slow in cell_rise,
cell_fall and rise_transition.
The speed figure is the mean own cell_rise and cell_fall at the first entry of the tables, a 0.01 ns input into
0.0005 pF at every shipped corner. It is taken over inv_1, nand4_1, nor4_1 and mux2i_1 only, because the load index
of ebufn_2 starts at 3.25 fF instead of 0.5 fF (mivolt/survey.py, TIMED). signoff/twins_ci.toml holds tt_025C_1v80
and ss_n40C_1v28, the slowest corner by this figure whose median meets the bound. ``make acceptance`` runs
signoff/twins.toml with all sixteen corners. On 21 December 2026 at commit 808ad30, ``python -m mivolt twins --all
-j 8`` built the sixteen corners (61,820 points) in 233 s on 8 cores. On the libraries of commit ee3dce0,
``signoff run signoff/twins.toml`` ended in SIGNOFF OPEN on 22 December 2026, with 2143 of 2144 arcs items and every
logic, reference and spec item passed. The open item is the rise transition of ebufn_2's enable at ss_n40C_1v40,
which signoff's own enable deck misses (section 4).

9 Tri-state checks
==================

signoff re-simulates the A arc and the enable arcs of mv_ebufn and ebufn_2, reads their libraries with OpenSTA and
Yosys, and checks that TE_B and Z carry a capacitance and that TE_B's lies within a factor of 1.35 of its own. It
compares no output capacitance. ``python -m mivolt bench tristate`` holds the written Z capacitance against a second
simulation, and signoff runs it at every corner of signoff/cells_ci.toml for mv_ebufn and, with ``--set twins``, of
signoff/twins_ci.toml and signoff/twins.toml for ebufn_2. The bench reads the written library of $SIGNOFF_CORNER, or
the file given by ``--library``, and prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Bound
   * - tristate.z_capacitance_error_pct
     - worst edge of the written Z rise_capacitance and fall_capacitance against a constant-current charge of Z with
       TE_B = 1, in percent of the second method
     - at most 10
   * - tristate.z_capacitance_pf, z_capacitance_second_pf, charge_current_ua
     - the written Z capacitance, the second method's, and its charging current
     - none
   * - tristate.kit_z_capacitance_pf
     - ebufn_2 only: the kit's Z capacitance, printed for comparison and never written
     - none

While the disable part is not built (section 4) the bench refuses a library that holds a disable group. Once it is
built, the bench also holds the written disable delays at the axis slew nearest 0.122474 ns against a plain deck of
the same definition on a fixed 1 ps step (tristate.disable_excess, at most 1.0 of the 5 % or 2 ps bound). That deck
sets each state's held level and share by its own lines, so a swapped edge in the timing deck shows.

``python -m mivolt bench enable`` holds the written enable tables of mv_ebufn against a deck of its own
(templates/decks/enable.sp.j2) that starts from the settled state. Z carries the point's load and is held at the
rail opposite its final level by 1 mS through the operating point, and let go over the last picosecond before the
TE_B ramp, which starts at 0.5 ns, on a fixed step of 1 ps. The points are given by corner on the command line,
each with the level of A, the TE_B slew in ns and the load on Z in pF, and the bench reads the corner's enable tables
bilinearly at each. It fails at a corner with no point, on a library without the enable group, on a garbled point or
library and on any ngspice error. With ``--set twins`` it reads ebufn_2 in the twin library of a shipped corner.
signoff runs it at the corners of its points in signoff/cells_ci.toml, signoff/cells.toml and, for ebufn_2,
signoff/twins.toml, where the row ``enable_settled`` bounds the figure below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Bound
   * - enable.enable_excess
     - worst error of the written delay or transition over the 5 % or 2 ps bound of the settled deck's, over the
       corner's points
     - at most 1.0
   * - enable.enable_written_ns, enable_settled_ns, enable_slew_ns, enable_load_pf
     - the worst point's written and settled value, its slew and its load
     - none

The first three points are the slow hot delay and the slow cold transitions where a driver started from a charged
inner node is furthest from the settled one. They are given below with the figure of each alone, from ``python -m mivolt bench enable --corner CORNER --library
LIBRARY --point ...`` on the CI libraries committed under libs/ on 22 December 2026.

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - TE_B slew (ns)
     - Load (fF)
     - Worst table
     - Written (ps)
     - Settled (ps)
     - Share of the bound
   * - ss_125C_1v40
     - 1
     - 3.60
     - 3.44
     - cell_rise
     - -16.74
     - -16.13
     - 0.30
   * - tt_n40C_1v10
     - 1
     - 13.1706
     - 3.254
     - rise_transition
     - 1393.39
     - 1393.11
     - 0.004
   * - tt_n40C_1v10
     - 0
     - 13.1706
     - 3.254
     - fall_transition
     - 233.43
     - 233.25
     - 0.02

The other points are those of signoff's arcs items that its own enable decks fail (section 4), twelve points at
eleven corners for fourteen items of mv_ebufn and one point of ebufn_2. Each item stands on signoff/pending with
signoff's figure, the table's and the settled deck's. There the tables lie within 0.58 of the bound of the settled deck, the worst at fs_125C_1v20
(2.35644 ns, 7.694 fF, A = 1: 15.94 ps written, 17.09 ps settled), on the libraries of the acceptance build of
22 December 2026.

tests/test_tristate_bench.py reads a table whose corners all differ off the grid in both axes and in its last
interval, picks the worse quantity and the worst point in both orders, and holds the printed figure to the deck's own
rows on a real library at both levels of A, whose delays differ by more than the bound. tests/test_tristate.py holds
the enable deck's point at ss_125C_1v40, 3.60 ns and 3.44 fF within 2 % or 1 ps of the bench's deck, and shows the
planted fault tests/faults/enable_unsettled.patch, which solves the operating point with Z floating and pulls Z only
from 0.43 ns to 1.93 ns, more than five times the bound off it. The same fault is a ``[[fault]]`` entry of
signoff/cells_ci.toml that must fail ``enable_settled``.

The constant-current charge starts Z on one rail, held by the same switched pull as the enable deck, and times it to
the other rail in each state of A. Its current is set so that the written capacitance would take 0.5 ns over the
swing, the time scale of the ramp deck's window, because the inner node of the off driver keeps drawing charge. The
second method's capacitance is the current times that time over the supply, each edge the greater state.

``python -m mivolt bench tristate --corner CORNER`` (with ``--set twins`` for ebufn_2) gave the figures below on the
CI libraries of 20 December 2026, in fF. The Z capacitance deck has not changed since.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Z written
     - Z second
     - Error (%)
   * - mv_ebufn tt_025C_1v80
     - 3.170
     - 3.089
     - 4.05
   * - mv_ebufn tt_125C_1v60
     - 3.438
     - 3.332
     - 4.65
   * - mv_ebufn tt_n40C_1v10
     - 2.346
     - 2.249
     - 5.10
   * - mv_ebufn ss_125C_1v40
     - 3.320
     - 3.196
     - 5.30
   * - ebufn_2 tt_025C_1v80
     - 3.061
     - 2.981
     - 3.97
   * - ebufn_2 ss_n40C_1v28
     - 2.383
     - 2.278
     - 5.16

The written capacitance lies 4 % to 5.3 % above the constant-current charge at every corner, because the ramp deck
draws the inner node's charge over its whole window while the charge method stops at the rail. The kit gives
ebufn_2's Z 2.754 fF at tt_025C_1v80 and 2.434 fF at ss_n40C_1v28, against the twin's own 3.061 fF and 2.383 fF.
(The 0.00408 pF sometimes quoted for ebufn_2 is the kit's TE_B capacitance, 4.083 fF.)

tests/test_tristate_bench.py builds mv_ebufn at tt_025C_1v80 on a small grid and recomputes the capacitance from the
bench's own rows (current, time and supply), within 10 % of the written one and in the same order of rise and fall.
A swapped rise and fall of Z would change that order, because the two methods agree on it and the edges differ by
more than 3 %. The same test holds a library built with the disable group against the fixed-step deck, each edge
within the bound and the two edges apart by more than it.

10 Device law
=============

The alpha-power law of the reference paper (Daga, Ottaviano and Auvergne, "Temperature Effect on Delay for Low
Voltage Applications", section 3.2) is fitted for nfet_01v8 and pfet_01v8, the devices of the own cells, in each
process section. pfet_01v8_hvt, which only the twins use, is not fitted.

I = K(θ) · W · Vov^α, with K(θ) = K(θnom) · (θnom / θ)^θk, Vt(θ) = Vt(θnom) - δ · (θ - θnom) and θnom = 298.15 K.

Vov = s(θ) · ln(1 + exp((V - Vt(θ)) / s(θ))), with s(θ) = m · (kθ/q) · (θ / θnom)^g.

The smooth overdrive Vov equals V - Vt(θ) in strong inversion and decays exponentially below threshold, so the law
holds over the whole band from 1 Vt to 3 Vt. ``python -m mivolt law`` runs one deck per device and section from
templates/decks/sweep.sp.j2. The device is instanced with W = 1 um and L = 0.15 um and no other parameter, its gate
and drain tied (Vgs = Vds = V), and its source and bulk at their rail (0 V for the nfet, 1.80 V for the pfet). The
current is read from the gate source, which carries the drain current. The deck sets ``option temp`` before each DC
sweep, so one deck holds every temperature, and it runs with the kit's own ngspice set-up (``set ngbehavior=hsa``),
as every deck of the project does. Without that set-up, a single-point deck run outside the test suite on
21 December 2026 gave the pfet's currents at 2.90 V in ss 0.36 % higher at -40 C and 0.16 % higher at 125 C, enough
to move its flat crossing past 1.80 V (design review finding 52). Each point echoes its gate voltage and analysis
temperature, and the reader refuses a point whose echo differs from the request. The table gives the sweeps of one
deck.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Gate voltages
     - Temperatures (C)
   * - band
     - Vt to 3 Vt in 10 mV steps, Vt being the constant-current threshold of reports/thresholds.txt
     - -40, -15, 0, 25, 50, 75, 100 and 125
   * - unseen points
     - the midpoints of the band's grid, Vt + 5 mV upwards
     - -25, 10, 40, 60, 90 and 110
   * - crossing search
     - 0 V to 1.80 V in 1 mV steps (pfet_01v8 to 3.50 V)
     - -40 and 125

The points at 0 C and 75 C, and every fourth gate voltage from the fourth at the other temperatures, are held out,
and the fit never reads them, the unseen points or the crossing search. The fit has two stages, both in lmfit with
its least_squares method. A relaxed fit first gives each training temperature its own K, Vt and s with one shared
α, by least squares on the log current, and g is the slope of a straight line through ln(s q / kθ) against
ln(θ / θnom). g is then held, and α, K, Vt, δ, θk and m are fitted by least squares on the log current r, and then,
from that solution, on the residuals (r / 0.05)^8, whose sum of squares is the 16-norm of r. g is measured apart
because a joint fit trades it against δ and θk, and the crossover moves by about 20 mV for each 0.1 of g. The joint
fit of all seven parameters left the closed-form crossover of nfet_01v8 in ff 22.8 mV below ngspice's, and the
two-stage fit puts it 16.1 mV below (the first and the current ``python -m mivolt law`` of 21 December 2026).

The method was chosen among several with the held-out and crossover figures in view, so the held-out worst is a
selection figure and the crossovers were looked at while choosing. The unseen points were added after the method
was fixed, at temperatures that no deck had swept, and they give the law's error at points that no fit or choice
has seen. Each fit in reports/device_law.toml carries the constant-current threshold that set its band, and the
bench rebuilds every held-out and unseen point from it.

A crossing is a voltage where Id(-40 C) equals Id(125 C), bracketed by a sign change on the 1 mV grid and placed
linearly inside its bracket. The point at 0 V, where the drain sees no voltage, is passed over. ngspice's crossing
comes from the crossing search, and the law's own crossing from the law on the same grid. The closed form is
Vt + α · δ · θnom / θk. The table gives the bounds that a fit must meet to be written to reports/device_law.toml,
which the derating will read. A missing crossing, or more than one, gives 1000 mV with the count of crossings.

.. list-table::
   :header-rows: 1

   * - Check
     - Device
     - Bound
   * - worst relative current error on the held-out points
     - both
     - 5 %
   * - worst relative current error on the unseen points
     - both
     - 5 %
   * - closed form against ngspice's crossing
     - nfet_01v8
     - 20 mV
   * - law's own crossing against ngspice's
     - nfet_01v8
     - 20 mV
   * - crossings below 1.80 V, in ngspice or the law
     - pfet_01v8
     - none
   * - Id(-40 C)/Id(125 C) of the law at 1.80 V against ngspice's
     - pfet_01v8
     - 5 %

A pfet crossover past the band's top (3 Vt), in the closed form or in ngspice up to 3.50 V, is reported and stands
on signoff/pending as unmet. ``python -m mivolt law`` writes reports/device_law.md and reports/device_law.toml and
prints the pending rows that its results call for. The table gives its results of 21 December 2026, from the
report.

.. list-table::
   :header-rows: 1

   * - Device
     - Section
     - Held-out worst (%)
     - Unseen worst (%)
     - Closed form minus ngspice (mV)
     - Law's crossing minus ngspice (mV)
     - Ratio error at 1.80 V (%)
   * - nfet_01v8
     - tt
     - 4.48
     - 4.67
     - -0.3
     - +5.1
     -
   * - nfet_01v8
     - ss
     - 3.98
     - 4.13
     - +3.5
     - +8.0
     -
   * - nfet_01v8
     - ff
     - 4.50
     - 4.60
     - -16.1
     - -5.8
     -
   * - nfet_01v8
     - sf
     - 4.38
     - 4.58
     - +2.5
     - +8.0
     -
   * - nfet_01v8
     - fs
     - 4.60
     - 4.76
     - -2.8
     - +2.4
     -
   * - pfet_01v8
     - tt
     - 3.62
     - 3.48
     -
     -
     - 1.68
   * - pfet_01v8
     - ss
     - 4.36
     - 4.27
     -
     -
     - 1.26
   * - pfet_01v8
     - ff
     - 3.21
     - 3.24
     -
     -
     - 0.78
   * - pfet_01v8
     - sf
     - 4.75
     - 4.63
     -
     -
     - 1.42
   * - pfet_01v8
     - fs
     - 2.79
     - 2.90
     -
     -
     - 0.90

Every fit meets its bounds and is written. The worst unseen error is 4.76 % (nfet_01v8 in fs, 0.803 V, 10 C). No
pfet crosses below 1.80 V in ngspice or in the law. Every pfet closed form lies past the band's top (2.37 V to
3.35 V), and ngspice's pfet crossing lies past it in ss (2.978 V) and fs (3.143 V), so five rows stand on
signoff/pending. These are reported and not gated, because the pfet's own checks are the ratio and the absence of a
crossing below 1.80 V. The margins are thin: 0.25 % on the held-out bound for pfet_01v8 in sf and 3.9 mV on the
closed form for nfet_01v8 in ff. Other fits were tried on the same sweeps with scripts outside the repository on
21 December 2026, each on training points only. The joint fit with norms of 8, 32 and 64, or from 20 starts, left
the ff closed form 20.7 mV to 25.1 mV low. A term on ln(I(θ)/I(25 C)) changed little at small weights and missed by
33 mV to 47 mV at larger ones. Weights by V/Vt, or doubled weights at -40 C and 125 C, raised the held-out error
past 5 %. g taken from a 16-norm relaxed fit, or from fits at each temperature alone, left pfet_01v8 in ss and sf at
5.08 % to 5.39 %. A 32-norm final stage met every bound as well, with the ff closed form at -16.4 mV and pfet_01v8
in sf at 4.66 %, and the 16-norm of the plan was kept.

``python -m mivolt bench law`` plays the committed fits back against ngspice. It reads reports/device_law.toml,
simulates the held-out points and the crossing search of the section of $SIGNOFF_CORNER again through
$SIGNOFF_HEADER, and prints the figures below. signoff runs it as the ``fit`` bench of signoff/cells_ci.toml and
signoff/cells.toml, once a section at the first corner of the section in the configuration's corner list, which
the rows name. CI judges tt and ss, the sections of its corners, and make acceptance judges all five. The test suite
runs the whole fit again in every section and compares its report and parameters with the committed ones. A section
without both fits written is left out of the rows with its reason, and ``python -m mivolt pending`` fails unless
each fit that is not written stands on signoff/pending as mivolt:law:DEVICE/SECTION.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Bound
   * - fit.heldout_error_pct
     - worst relative current error on the held-out points, both devices
     - at most 5
   * - fit.unseen_error_pct
     - worst relative current error on the unseen points, both devices
     - at most 5
   * - fit.crossover_error_mv
     - nfet_01v8 closed form against ngspice's crossing
     - at most 20
   * - fit.law_crossing_error_mv
     - nfet_01v8 law's crossing against ngspice's
     - at most 20
   * - fit.pfet_ratio_error_pct
     - pfet_01v8 current ratio at 1.80 V against ngspice's, 1000 when either crosses below 1.80 V
     - at most 5
   * - fit.worked_example_mv
     - the closed form on the paper's worked example (α 1.5, δ 2 mV/K, θk 1, 298 K) minus 894 mV
     - within ±0.5

Two planted faults stand in signoff/cells_ci.toml, each a patch of mivolt/law.py applied to a copy. The δ-sign fault
flips δ where the parameters file is read, and fails the ``crossover`` and ``law_crossing`` rows. The exchange fault
swaps α and θk in the closed form, and fails the ``worked_example`` and ``crossover`` rows. tests/test_law.py applies
both patches to a copy and plays them back on the tt bench's own sweeps: the worked example moves to -496.7 mV, the
exchanged closed form lands 212 mV from ngspice's tt crossing, and the flipped δ puts the closed form 527 mV and the
law's crossing 436 mV from it, each past its bound without the patch standing under it. The same test file compares
one fitted current with a hand calculation from the written parameters, and checks ngspice's tt crossing against a
second simulation 20 mV on either side of it.

``signoff run signoff/cells.toml --only spec`` on 21 December 2026 (commit a4b8d85) judged the six rows once in each
of the five sections, and every row passed. The worst figures were fit.heldout_error_pct 4.7496 (sf),
fit.unseen_error_pct 4.7592 (fs), fit.crossover_error_mv 16.055 (ff), fit.law_crossing_error_mv 8.0179 (ss),
fit.pfet_ratio_error_pct 1.6763 (tt) and fit.worked_example_mv 0 in every section.

11 Step-response derate
=======================

The derate of a cell's step response follows the reference paper's derating coefficient (section 4.2), with the
device law's smooth overdrive in place of Vdd - Vt, so that supply and temperature stay coupled through Vt(θ).

Der(Vdd, θ) = [Vdd / (K(θ) · Vov(Vdd, θ)^α)] / [Vnom / (K(θnom) · Vov(Vnom, θnom)^α)], with Vnom = 1.80 V and
θnom = 298.15 K.

The nfet_01v8 law serves falling outputs and the pfet_01v8 law rising ones. Der is calibrated for each cell edge and
load of a section, and the model's step response is Der times the step response at the section's base. The
separable estimate Der(Vdd, θnom) · Der(Vnom, θ) is computed beside it with the same parameters. The step part is
built for tt. The table part (the slope part S and the derated libraries) is not built yet and stands on
signoff/pending.

11.1 Step responses
-------------------

A step response is a point of the group's own timing deck (templates/decks/timing.sp.j2) whose input ramp takes
1 ps for the full swing, an index slew of 0.6 ps. Each timing group of the six cells is simulated at every load of
its grid at the section's base, for every side state and input edge, and each entry takes the slowest side state
of its output edge. The enable group of mv_ebufn gives its fall at A = 0 and its rise at A = 1. The disable groups
lie outside the derating, because their event is set by the device that turns off. This gives 32 cell edges, 578
entries and 646 points at each supply and temperature in tt.

11.2 Training points
--------------------

The fit reads the points below and nothing else. They are the base, the five training corners of the plan, and
points whose supply is off the corner list, 31 in all and 20,026 step-response points in tt.

.. list-table::
   :header-rows: 1

   * - Points
     - Supplies (V)
     - Temperatures (C)
   * - base and training corners
     - 1.80, 1.10 and 1.05
     - 1.80 V at -40, 25 and 125; 1.10 V at 25; 1.05 V at -40 and 125
   * - off the corner list
     - 1.70, 1.50, 1.30, 1.15 and 1.05
     - -40, 0, 25, 85 and 125
   * - 1.80 V off the corner list
     - 1.80
     - 0 and 85

Every other new corner of the section is unseen. In tt these are the eleven corners at 1.60 V, 1.40 V and 1.20 V
at each temperature and at 1.10 V at -40 C and 125 C. The fit refuses any input that is not a training point of its section, naming an unseen corner
as such, and the domain file records the training points, which the reader holds to the plan.

11.3 Calibration
----------------

α, Vt, δ and θk are calibrated from the device law's values, and m and g stay at the law's. The residual of a
training point is the model's step response less the direct one, over the 5 % or 2 ps bound. The fit takes
SciPy's least_squares on these residuals, then on their eighth powers from that solution, whose sum of squares is
the 16-norm of the errors over the bound, because the gate is a worst error. α is held to 0.5 to 4, Vt to 0 V to
1.5 V, δ to ±10 mV/K and θk to -5 to 10. Each entry also carries a left-out figure: each interior training supply
(1.70, 1.50, 1.30, 1.15 and 1.10 V) and temperature (0 C and 85 C) is left out of the fit in turn, and the worst
error at the points left out, over the bound, is kept.

The free parameters were chosen on the training points alone, with scripts outside the repository on
21 December 2026. All six parameters free gave training errors within 0.05 of the bound of those of the four, but
left-out errors up to 1.23 of the bound where the four give up to 1.17, and 0.80 against 0.60 on the rises of
mv_nor4, at four times the cost.

11.4 Domain
-----------

The domain is fixed from the training figures and the device law alone, by the rule below, and written to
reports/derate_domain.toml with its generator before any unseen corner is simulated.

- A cell edge is inside where every load's worst error over the bound is at most 1.0 on the training points and at
  most 1.0 at the points left out.
- An unseen corner is inside where its supply, its temperature and Vt(θ)/Vdd of both devices by the device law lie
  within the ranges of the training points.

Neither the rule nor the 5 % or 2 ps bound changes once an unseen corner has been simulated. tests/test_derate.py
holds both limits, the bound and a hash of the tt domain as committed before phase two, so a domain widened after the
unseen figures were seen fails the tests. A new domain would need unseen corners that no one has looked at. The
enable group's step responses come from its timing deck, so the change of that deck in section 4 voided its unseen
figures of the earlier deck. Phase one ran again on the current decks and its model and domain were committed
(6a6f488) before phase two simulated the unseen corners with them, and by the rule above the enable fall edge of
mv_ebufn is now inside the domain.

In tt the domain holds 31 of the 32 cell edges and all eleven unseen corners (``python -m mivolt derate steps
--phase 1 -j 2`` of 22 December 2026, commit 6a6f488). The table gives the edge that it leaves out, with its training
figures from that run and its worst error at the unseen corners from the ``--phase 2`` run of section 11.5. It is a
two-stage arc, whose inner stage makes the opposite edge, and it stands on signoff/pending with the model's error at
each unseen corner.

.. list-table::
   :header-rows: 1

   * - Cell edge
     - Training worst
     - Left-out worst
     - Worst at the unseen corners
   * - mv_mux2i S_positive fall
     - 1.10
     - 1.14
     - 1.02 (tt_n40C_1v10)

11.5 Phases and results
-----------------------

``python -m mivolt derate steps --phase 1`` runs the training points, calibrates every entry and writes
reports/derate_steps.toml (the model), reports/derate_domain.toml and reports/derate_steps.md. Both files were
committed (6a6f488) before ``--phase 2`` ran with the current step decks. Phase two reads the committed files,
simulates the step responses of every unseen corner in one pool (7,106 points) and writes the report again with the
comparison. The table gives the figures of ``python -m mivolt derate steps --phase 2 -j 2`` on 22 December 2026, as
shares of the 5 % or 2 ps bound over the cell edges inside the domain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coupled worst
     - Separable worst
   * - tt_n40C_1v60
     - 0.44
     - 1.35
   * - tt_025C_1v60
     - 0.37
     - 0.37
   * - tt_125C_1v60
     - 0.53
     - 1.49
   * - tt_n40C_1v40
     - 0.36
     - 3.39
   * - tt_025C_1v40
     - 0.50
     - 0.50
   * - tt_125C_1v40
     - 0.54
     - 4.08
   * - tt_n40C_1v20
     - 0.59
     - 7.05
   * - tt_025C_1v20
     - 0.46
     - 0.46
   * - tt_125C_1v20
     - 0.60
     - 9.10
   * - tt_n40C_1v10
     - 0.77
     - 9.78
   * - tt_125C_1v10
     - 0.66
     - 14.06

The coupled model meets the bound at every unseen corner, the worst being mv_ebufn A fall at 10.67 fF at
tt_n40C_1v10. The separable estimate equals the coupled one at 25 C and misses at every other unseen corner, worst
on the rises of mv_nor4. These corners are unseen by the fit. The form of the model was chosen from direct data at
tt_n40C_1v10 and three other corners while the method was designed, so nothing more is claimed for them.

11.6 Bench and sign-off
-----------------------

``python -m mivolt bench derate`` reads the committed model and domain, simulates every step response of the
section at $SIGNOFF_CORNER through $SIGNOFF_HEADER, and prints the figures below. It fails when the model lacks an
entry for any step response that it simulated, so a model with an edge dropped cannot pass. At a corner outside the
domain it fails with the reason and prints no figure. ``python -m mivolt configure`` writes the rows from the committed domain
into signoff/cells_ci.derate.toml and signoff/cells.derate.toml, which the two configurations include, and fails
when the CI part would lack tt_125C_1v60 or tt_n40C_1v10. ``python -m mivolt pending`` fails unless every cell edge
outside the domain stands on signoff/pending as mivolt:derate:CELL/GROUP/EDGE/SECTION with the model's error at
each unseen corner of the domain, and every corner outside it as mivolt:derate:CORNER.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Bound
   * - derate.step_excess
     - worst error of the model's step responses over the bound, cell edges inside the domain
     - at most 1.0
   * - derate.step_separable_excess
     - the same for the separable estimate
     - recorded
   * - derate.step_outside_excess
     - the model's worst error on the cell edges outside the domain
     - printed only

CI runs ``make derate-model``, which repeats phase one into build/derate, and two ``[[rebuilt]]`` entries of
signoff/cells_ci.toml hold the committed model and domain equal to it. The separable-factors fault
(tests/faults/derate_separable.patch) puts the separable estimate in place of the coupled Der at 1.10 V and below,
and fails the ``step_excess`` row at tt_n40C_1v10. tests/test_derate.py applies it to a copy and asks for an error of
more than six times the bound there, against the 9.78 of phase two. The same file computes Der of mv_inv_wp1 fall at
0.5 fF, 1.10 V and -40 C in plain arithmetic, apart from the model's code, from the parameters that the report prints
(α 1.1215, Vt 0.8137 V, δ 0.4280 mV/K, θk 0.7759, m 2.49192, g -0.384963), which gives 2.2623, and holds the model's
own value to it. Under the patch that value becomes the separable 2.0816, 8 % off, so this test is the fault's second
catch. It also holds mv_nor4 D
rise at 0.5 fF to a second simulation at tt_n40C_1v10 (the coupled value inside the bound, the separable one past
it), and runs the proof case of the plan on the sf training points: at sf_n40C_1v05 the device law's Der misses
mv_inv_wp1's rise step response by more than 12 % at every load, no single Der meets the bound at every load, and Der
calibrated per load does.

``signoff run signoff/cells_ci.toml --only spec`` on 21 December 2026 judged derate.step_excess 0.531 at
tt_125C_1v60 and 0.765 at tt_n40C_1v10, with the separable estimate at 1.49 and 9.78.

12 Figures
==========

The grids of the five sections were made on 22 December 2026 with the enable deck of section 4, one section after
another on six workers of an 8-core host. The table gives each run.

.. list-table::
   :header-rows: 1

   * - Command
     - Points simulated
     - Wall time (s)
     - Base union (slews a group)
   * - ``python -m mivolt grid tt -j 6``
     - 348,866
     - 749
     - 23 to 52
   * - ``python -m mivolt grid ss -j 6``
     - 321,420
     - 744
     - 23 to 46
   * - ``python -m mivolt grid ff -j 6``
     - 365,332
     - 852
     - 20 to 47
   * - ``python -m mivolt grid sf -j 6``
     - 558,988
     - 1333
     - 28 to 55
   * - ``python -m mivolt grid fs -j 6``
     - 563,382
     - 1134
     - 31 to 55

The next table gives, for the CI corners, the fewest and most slews of a written group, the reach, the fewest and
most loads of a written group, the timing points of a library build and the worst written group's interval midpoint
as a share of the 5 % or 2 ps bound, read from the grid files.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slews of a group
     - Reach (ns)
     - Loads of a group
     - Timing points
     - Worst written midpoint
   * - tt_025C_1v80 (section union)
     - 25 to 42
     - 13.1706
     - 8 to 29
     - 20548
     - 0.43 (mv_mux2i S negative)
   * - tt_125C_1v60
     - 8 to 21
     - 2.72349
     - 7 to 19
     - 5192
     - 0.46 (mv_nand4 C)
   * - tt_n40C_1v10
     - 10 to 17
     - 13.1706
     - 7 to 15
     - 5080
     - 0.48 (mv_nor4 B)
   * - ss_125C_1v40
     - 10 to 18
     - 4.02163
     - 7 to 18
     - 5114
     - 0.48 (mv_nor4 D)

Every group of every corner that is not a section base meets the bound between grid points, the worst at
fs_125C_1v10 (mv_inv_wp3 A and the enable group of mv_ebufn, both at 0.999). The reach of tt_n40C_1v10 is 13.17 ns for a largest output slew of 12.52 ns. The
bases miss instead. Each corner's reach is one of the eighths of its last ratio step, and each corner refines its own
last interval, so the union of a section's grids holds up to 55 slews a group and the 48-point cap stops the splits
that only the slowest corner's slews need. Twelve groups are left out of five base libraries and stand on
signoff/pending: the enable group of mv_ebufn at tt_025C_1v80 (12.98, 7.97 ns to 13.17 ns), ss_025C_1v80 (2.81),
ff_025C_1v80 (1.17), sf_025C_1v80 (3.42) and fs_025C_1v80 (1.07), and seven more groups at sf_025C_1v80 (up to
5.50), both inverters among them (design review, case C9). The corner table of section 3 gives the same figures for
every built corner.

The twin grids of ebufn_2 were made by ``python -m mivolt grid twins --cells ebufn_2 -j 6`` in 66 s after the section
runs on 22 December 2026, and every group ends at or below 0.50 of the bound. The other twins keep the grids made
earlier by ``python -m mivolt grid twins -j 6`` (16 minutes 43 seconds), read as one slew axis for every group of a
twin, whose groups all end at or below 0.49 of the bound. ``signoff run signoff/twin_survey.toml`` on the libraries of
``python -m mivolt twins --all -j 8`` passed 304 liberty, 80 logic and 16 reference items and 2143 of 2144 arcs
items, the open one being signoff's own enable deck at ss_n40C_1v40 (section 4).

``python -m mivolt bench points -j 2`` builds whole six-cell corners, every timing and capacitance deck that the
library build runs, from an empty cache on the given workers. The runs below still held the disable decks of the
first definition, since the disable part was taken out of the libraries later (section 4). It prints the points per core-second over the pool's wall time, the share
of that time after the first worker fell idle, and each cell's milliseconds and accepted time points a point, summed
over its decks. It then runs the inverters' timing decks again on the first engine (``alterparam`` and ``reset``, a
step of at most 2 ps or a twentieth of the input slew, one deck a group) and prints both engines' points per
core-second over the decks' own run times, once every first-engine value lies within 1 % or 0.5 ps of the current
one. The figures below come from two runs on 21 December 2026 on the development machine, made at the same time on
separate core pairs (``taskset -c 0,1`` and ``taskset -c 2,3``) with nothing else running: the engine before this
change (commit 5178579, which already ordered the pool by cost) and the engine described in section 4 (commit
5532771).

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Before (points per core-second)
     - After (points per core-second)
     - Goal
     - Share after the first idle worker, after
   * - tt_025C_1v80
     - 19736
     - 31.7
     - 59.0
     - 60
     - 0.000
   * - tt_n40C_1v10
     - 5380
     - 25.3
     - 51.2
     - 60
     - 0.005

Each cell's cost a point in the same runs is given below, before and after, as milliseconds and accepted time points
a point. The enable group of mv_ebufn is left out at tt_025C_1v80 (section 5), so its cell there holds its A and
disable groups and its pins only.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80 before
     - tt_025C_1v80 after
     - tt_n40C_1v10 before
     - tt_n40C_1v10 after
   * - mv_inv_wp1
     - 13.78 ms, 337
     - 6.76 ms, 134
     - 13.60 ms, 317
     - 8.74 ms, 117
   * - mv_inv_wp3
     - 15.37 ms, 324
     - 6.87 ms, 136
     - 15.35 ms, 320
     - 8.20 ms, 123
   * - mv_nand4
     - 30.69 ms, 321
     - 15.68 ms, 138
     - 31.64 ms, 326
     - 17.14 ms, 130
   * - mv_nor4
     - 28.49 ms, 333
     - 15.04 ms, 150
     - 42.64 ms, 381
     - 17.04 ms, 137
   * - mv_mux2i
     - 39.86 ms, 393
     - 23.26 ms, 169
     - 43.68 ms, 357
     - 19.95 ms, 136
   * - mv_ebufn
     - 86.50 ms, 936
     - 35.84 ms, 296
     - 96.24 ms, 869
     - 54.33 ms, 320

The inverters' timing decks ran at 71.3 points per core-second before and 150.7 after at the tt base, and at 72.0
and 125.7 at tt_n40C_1v10, which meets the earlier inverter goal of 100. The first engine's rates of the after run
(5.4 and 2.4) are not quoted, because its deck kept Gear's method and trtol 7 but took the new reltol of 1e-4. With
all three of its tolerances restored, ``python -m mivolt bench points --cells mv_inv_wp1 mv_inv_wp3 -j 2`` on two
pinned cores at commit c778d4e on 21 December 2026 gave 6.0 and 2.2 for the first engine (5.7 and 2.5 before), with
every first-engine value within 1 % or 0.5 ps of the current one, and 119.9 and 133.2 for the current engine on those
inverter-only corners.

Before the change, a multi-input point spent its time in device evaluation. A 600-point block of mv_nand4 A at the
tt base, run alone with ``rusage all`` outside the test suite on 20 December 2026, took 12.5 s of analysis in a
13.8 s run: 73 % in the matrix load, which evaluates the eight transistors,
over 285 time points a point at 2.9 Newton iterations each. The operating point that each ``tran`` solves first took
about 7 iterations, under 1 % of the iterations, and the control statements and deck loading took the remaining
1.2 s (about 2 ms a point). The time points came from two places: the 16 ramp corners, each a breakpoint after which
ngspice restarts with a tenth of the step (80 of the 195 time points of a 0.01 ns input into 124.5 fF in the same
block, from its time vector), and a maximum step that held every step of a slow input to a fortieth of the output slew, through the quiet part of the ramp as well. The
change bought its factor of about two by letting the truncation error set the step (section 4) and by the four
ramp corners and the earlier halt. ``python -m mivolt bench points -j 2`` runs made on 20 and 21 December 2026
beside other jobs on the same machine, so rougher than the table, gave at the tt base and tt_n40C_1v10 48.2 and
38.4 points per core-second at commit a9ed279 (Gear's method, trtol 0.001, a tenth of the slew and four segments)
and 58.6 and 44.8 at commit 69e157b (trapezoidal integration and the earlier halt). The same command at commit
5178579, once with the pool ordered by cost and once, through a wrapper outside the repository that set every
deck's cost to zero, by point count, gave 31.8 and 28.0 against 31.9 and 27.1, within 4 % on two workers.
The Newton tolerance and the delay's cap of section 4 were added for accuracy.

Both goals of 60 were missed on the development machine, and the goal of 100 beyond them stands on
signoff/pending. The transistors'
evaluation now takes most of a point. A 576-point deck of mv_inv_wp1 at the tt base, run alone with ``rusage`` on
20 December 2026 on the trapezoidal engine before the Newton tolerance was tightened, spent 2.0 s in analysis, 0.3 s
loading the deck and 0.9 s in control statements, so about a quarter of an inverter point lies outside its time
steps. The same command on two pinned cores of an AMD EPYC host on 22 December 2026, at commit ee3dce0 with the
enable deck of section 4, gave 84.1 and 85.7 points per core-second for the two corners, past the goal of 60 and
short of the goal of 100, and its first engine ran about twice as fast as on the development machine. There
mv_ebufn took about a seventh of the tt_n40C_1v10 corner's core time at 230 time points a point.

CI runs as a batch job does, with no terminal. ``env -i PATH="$PATH" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`` on a clean clone, with TERM, TMPDIR and every other variable unset and nothing else running, took 806 s on
21 December 2026 at commit 476e80b, from the set-up of the virtual environment to the pending list. Its 435 tests
took 149 s, and its library build, ``python -m mivolt library --ci`` on two workers, ran the 38204 points of the six
cells at the four CI corners in about 7 minutes 0 seconds, about 45 points per core-second over the mix of corners.
The twins' build of the two CI corners (7028 points) took 1 minute 19 seconds. The same command took 1249 s at the
commit that added the tri-state driver, with the library build in 13 minutes 0 seconds and the twins in 2 minutes 41
seconds. At commit a4b8d85, which added the device law, it took 1188 s on the same two cores, with a signoff run on
six other cores during its first few minutes. Its 670 tests took 275 s, its library build ran 36070 points in 494 s
(36.5 points per core-second), and signoff/cells_ci.toml ended in SIGNOFF PASS with its five faults caught in 124 s.
At commit ba8812d, which added the step derate, it took 1727 s on the same two cores, with short test runs on other
cores during its first minutes. Its 740 tests took 317 s, its library build ran 36070 points in 460 s (39.2 points
per core-second), ``make derate-model`` simulated the 20,026 training points in 5 minutes 48 seconds before its fits,
and signoff/cells_ci.toml ended in SIGNOFF PASS with both rebuilt model views equal and its six faults caught in
153 s. At commit 9335b87, whose enable decks start from the settled state, it took 723 s on the same two cores of an
8-core AMD EPYC host with nothing else running. Its 782 tests took 134 s, its library build ran 36070 points in 179 s
(101.0 points per core-second), and signoff/cells_ci.toml ended in SIGNOFF OPEN, its one open arcs item standing on
signoff/pending under 'tool:', with its seven faults caught in 92 s.

``make acceptance JOBS=8`` ran on 21 December 2026 on the 8-core development machine after both grid runs. Its
library step, ``python -m mivolt library --section tt ss -j 8``, simulated the 206,106 points of the 28 corners
(timing and capacitance decks) in 713 s, 36.2 points per core-second, in one pool. The twins came from the cache of
a build made just before. The run took 898 s in all and ended in SIGNOFF FAIL for signoff/cells.toml on one liberty
item, mv_inv_wp3 absent at ss_125C_1v10, which stood on signoff/pending under the project's key only (case C5 of the
design review), and in SIGNOFF PASS for signoff/twins.toml. With the row under the configuration's key, the second
run, all from the cache, took 298 s. It ended in SIGNOFF OPEN for signoff/cells.toml, with 3836 of 3836 arcs items,
322 logic items, both spec rows and every liberty item passed but that row, and in SIGNOFF PASS for
signoff/twins.toml (2144 arcs, 304 liberty, 80 logic and 16 reference items).

The earlier grids of the ff, sf and fs sections were made the same day by ``python -m mivolt grid ff -j 3``, ``grid sf
-j 3`` and ``grid fs -j 3`` running together on the eight cores, after a first start of five minutes on two workers each
whose results came from the cache. ff simulated 412,064 points in 3676 s, sf 641,700 points in 5878 s and fs 610,372
points in 5516 s. Every group of the 15 ff corners meets the bound but the enable group of mv_ebufn at ff_125C_1v20
(1.64) and ff_125C_1v10 (1.08). In sf three groups missed at two corners, and in fs 27 groups missed at five
corners, 14 of them at fs_125C_1v10. ``python -m mivolt library --section ff -j 3`` then
built the 15 ff corners, 111,226 points in 1059 s, 35.0 points per core-second, beside the sf and fs grid runs.
``make acceptance JOBS=8`` on the 42 corners of tt, ss and ff, with every library from the cache, took 606 s beside
the same runs. It ended in SIGNOFF OPEN for signoff/cells.toml, with 5965 of 5965 arcs items, 502 logic items, both
spec rows and 927 of 928 liberty items passed (the open item is mv_inv_wp3 at ss_125C_1v10), and in SIGNOFF PASS for
signoff/twins.toml.

The sf and fs corners were built the same day, ``python -m mivolt library --section sf -j 5`` (162,416 points in 1040
s, 31.2 points per core-second) beside ``python -m mivolt library --section fs -j 3`` (127,394 points in 1296 s, 32.8
points per core-second). On those grids 35 groups stood on signoff/pending by name with their errors and were left
out of their libraries: three in ss, two in ff, three in sf and 27 in fs. At fs_125C_1v10 only the positive-unate S
arc of mv_mux2i and the A arc of mv_ebufn were written. The delays of the groups left out there pass through zero along a
band across the table, so each interval has some point held to the 2 ps floor. A trial that went on refining
fs_125C_1v10 with a cap of 32 points an axis (``grid.refine`` with a limit of 32, 127,210 points) still left 12 of
the 14 groups past the bound (case C6 of the design review). The map rows of signoff/cells.toml left out
fs_025C_1v10, which held no inverter, and fs_125C_1v10 (case C8).

On those grids ``make acceptance JOBS=8`` on all 72 corners, with every library from the cache, took 822 s on 21 December 2026, of
which 476 s went to the library step reading the cache. It ended in SIGNOFF OPEN for signoff/cells.toml and in
SIGNOFF PASS for signoff/twins.toml (304 liberty, 80 logic, 2144 arcs, 16 reference items and its spec row). For
signoff/cells.toml it passed 842 of 842 logic items, both spec rows, 1557 of 1568 liberty items and 10,004 of 10,005
arcs items. The open liberty items were the eleven cells left out whole, and the open arcs item was the between point
of mv_nand4 D at sf_025C_1v80, where signoff's coarse step gave 105.5 ps. The project's deck of that point at a 1 ps
step gives 125.74 ps and the bilinear value of the earlier grid's cell around it 125.17 ps (``pytest -s
tests/test_engine.py``, case C7).

``python -m mivolt bench release -j 8`` built every library of a release from an empty cache on the same day with
nothing else running: 675,954 points for the 72 new corners and the tt base of the six cells and the sixteen shipped
corners of the five twins, in 2610 s on 8 workers, 32.4 points per core-second, on the earlier grids. The goal of a
release within 30 minutes on 8 cores is missed and stands on signoff/pending. The build on the current grids has not
been timed from an empty cache.

On the grids of 21 December 2026 ``make acceptance JOBS=6`` ran from an empty cache, beside the two-worker
trial of case C9. Its library step simulated 530,178 points for the 73 corners in 2384 s on 6 workers (37.1 points
per core-second). It ended in SIGNOFF OPEN for signoff/cells.toml, with 1584 of 1586 liberty items (the open items
are the two inverters left out of sf_025C_1v80), 860 of 860 logic items, both spec rows and 10,220 of 10,220 arcs
items passed, and in SIGNOFF PASS for signoff/twins.toml (304 liberty, 80 logic, 2144 arcs and 16 reference items
and its spec row). ``signoff run signoff/cells_ci.toml`` on the CI corners rebuilt from the same cache then passed
every item. The timing points of the written groups, summed over the corners of each section from the corner table
of section 3, are given below against those of the grids of commit db47416.

.. list-table::
   :header-rows: 1

   * - Section
     - Timing points
     - Timing points at db47416
   * - tt (15 corners with the base)
     - 91,006
     - 104,202
   * - ss (13 corners)
     - 83,092
     - 100,954
   * - ff (15 corners)
     - 94,462
     - 110,716
   * - sf (15 corners)
     - 109,610
     - 161,910
   * - fs (15 corners)
     - 149,530
     - 126,912
   * - all 73 corners
     - 527,700
     - 604,694

The fs section holds more points than before because its 27 groups left out at five corners are now written.

Figures of sections 5 to 9 that name a run made before 21 December 2026 come from the engine before this change,
among them the decoder delays and the tri-state bench table. The grids' midpoint errors above come from the grid runs
of 21 December 2026 on the current engine.

``pytest tests/test_engine.py`` runs a fixed sample of points with the step rule and again at a 1 ps maximum step
by Gear's method: the fastest tt base points, a 0.01 ns input into the last load at tt_n40C_1v10, that corner's
slowest slew row over every load, the zero-crossing points of mv_inv_wp3 at tt_125C_1v10 (0.5 fF and 3.6 fF,
3.46 ns to 5.71 ns), mv_nand4 and mv_mux2i at the first and last slews and the first, middle and last loads of
tt_025C_1v80 and tt_n40C_1v10, and the last-row points near zero delay of case G2 of the design review (mv_mux2i A0,
mv_nand4 A and the mv_ebufn enable at ss_125C_1v10, mv_nand4 C and the enable at tt_025C_1v80). The worst change was
0.65 of the 0.5 % or 0.2 ps bound, on a delay of mv_mux2i A0 at ss_125C_1v10 (18.37 ns, 1.14 fF). The engine before
this change gave 1.67 on the sample without the last-row points, at the mv_mux2i point of section 4. A second test
holds the pin capacitance of mv_nand4 B at tt_n40C_1v10, the Z capacitance of mv_ebufn at ss_125C_1v10 and the
disable delays of mv_ebufn at the first and last slews of tt_n40C_1v10 to the same reference, with a worst change of
0.31 of the bound on the first disable definition and 0.14 on the chosen one (``pytest -s tests/test_engine.py``, 21
December 2026). The same file runs the zero-crossing points again without the halt, which gives every value
unchanged, and holds cases just inside and just past the step slack, the delay's cap, the last retry and the block
size.
tests/test_characterize.py compares the first and the last point of a four-point deck, after three ``alter`` steps,
with a plain deck of one point through ``.lib``, within 1 %.

The pin capacitance of mv_inv_wp1 at tt_025C_1v80 is 1.7323 fF (rise) and 1.7329 fF (fall) in
libs/mivolt_cells_tt_025C_1v80.lib. ``pytest -s tests/test_characterize.py`` prints 1.7329 fF and 1.7330 fF from its
own capacitance deck, against 1.7359 fF from small-signal capacitance integrated over the swing, and holds the two
within 10 %.

In the clean-clone CI run of commit 9335b87 on 22 December 2026, ``signoff run signoff/cells_ci.toml`` ended in
SIGNOFF OPEN with 563 of 564 arcs items, at grid points and between them, 94 liberty items, 48 logic items, the 10
spec rows, the 6 rebuilt views and the 7 planted faults passed, with the six cells written at all four corners, the
enable group of mv_ebufn left out at tt_025C_1v80 and no disable group. The open item is signoff's own enable deck at
ss_125C_1v40 (section 4). ``signoff run signoff/twins_ci.toml`` ended in SIGNOFF PASS with 268 arcs, 38 liberty, 10
logic, 2 reference and 1 spec items. The map bench runs at every corner, and the ``unmapped`` row passed with
map.unmapped_cells = 0 and map.cells = 21 (5 mv_inv_wp1, 1 mv_nand4, 15 mv_nor4) at each. ABC leaves the tri-state
driver out of the mapping. The table below gives the recorded decoder delay of each CI corner in the run of
21 December 2026 (commit 175f9fe).

.. list-table::
   :header-rows: 1

   * - Corner
     - map.decoder_delay_ns
   * - tt_025C_1v80
     - 0.33259
   * - tt_125C_1v60
     - 0.37284
   * - tt_n40C_1v10
     - 2.17001
   * - ss_125C_1v40
     - 0.56535

The planted fault is caught by the ``unmapped`` row, with map.unmapped_cells = 28 and map.cells = 0 at every corner.
In the fault's copy the decoder keeps Yosys's generic gates, which no library can time, and no decoder delay is
printed. signoff 1.6c refuses a per-corner command that neither reads $SIGNOFF_HEADER nor prints a figure that
differs between corners, and the bench prints the nominal voltage and temperature of its library for that reason.
tests/test_mapping.py also applies the fault to a copy of paths/ and sees the unmapped count rise from 0.
