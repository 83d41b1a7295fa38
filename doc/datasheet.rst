=======================
Mivolt corner libraries
=======================

1 Design
========

Mivolt characterises the boundary cells of a memory macro on sky130 and writes one Liberty NLDM library for each
process section, supply and temperature. Each number comes from ngspice 45 runs on the kit's combined device models
(libs.tech/combined/sky130.lib.spice), whose section is expanded into its .param and .include lines at run time.

A deck covers one timing group of one cell at one corner. It holds every grid point and side state in one
``.control`` loop, with ``alterparam`` and ``reset`` between points, and ``.temp`` fixed in the deck. Each point
echoes the supply measured on VPWR and the analysis temperature, and the reader refuses a point whose echo differs
from the request. A worker pool runs one ngspice process per worker, each in its own folder under build/runs with
``set num_threads=1``. Results are cached under build/cache, keyed by the rendered deck, the content of every file it
includes and the ngspice version line. A failed measure, an ngspice error line, a missing, doubled or cut-off point
or a non-zero exit stops the deck with its cell, arc and point named, and nothing of that deck is cached. No point
ever takes a default or a neighbour's value.

2 Cells
=======

The own cells are drawn on nfet_01v8 and pfet_01v8 with L = 0.15 um, sized like their sky130_fd_sc_hd twins. The
port order and supply names follow the twin. The table lists the cells, of which the two inverters are characterised
now.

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
     - no
   * - mv_nor4
     - Y = !(A | B | C | D)
     - nor4_1
     - Wn 0.65 um, Wp 1.00 um
     - 6.256
     - no
   * - mv_mux2i
     - Y = !((A0 & !S) | (A1 & S))
     - mux2i_1
     - as mux2i_1
     - 10.0096
     - no
   * - mv_ebufn
     - Z = A, three_state TE_B
     - ebufn_2
     - as ebufn_2
     - 11.2608
     - no

The area is the footprint of the twin's layout, read from the kit's LEF. The Verilog models carry path delays in a
``specify`` block: each is the tt_025C_1v80 cell_rise or cell_fall at 0.122474 ns and 0.00952062 pF, rounded to
1 ps, which lies inside the tables of every corner. An SDF gives a simulation the delays of another corner.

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
     - charge drawn by the pin's source from the start of its ramp until the output has crossed its last slew
       threshold, less the standing current over that time, divided by the swing; at the first slew and load of
       the grid
   * - capacitance
     - the mean of rise_capacitance and fall_capacitance

Each point has its own stop time and maximum step. The window after the ramp is five times the previous point's
delay and output slew, scaled by the ratio of the loads, and a row of the grid starts from the first point of the
row before. A point whose output has not crossed its last slew threshold at the end of its window is run again
with twice the window, at most three times, before its measure fails. The maximum step is the smaller of 2 ps and
one twentieth of the input slew.

5 Index grids
=============

Every timing group of a section uses the section grid. It starts from the kit's inv_1 index at tt_025C_1v80
(seven slews from 0.01 ns to 1.5 ns and seven loads from 0.5 fF to 181 fF). The slew axis, shared by every group,
is continued at its own last ratio until every written corner of the section has a reach: the first slew that holds
the largest output slew of any characterised cell at that corner, over the slews up to it. Each corner's library
ends its slew axis at its reach, so a chain at one corner is timed without extrapolation, and the writer refuses a
library whose largest output slew lies past its last input slew.

``python -m mivolt grid SECTION`` then simulates the midpoint of every interval, on both axes and at the centres,
at every written corner of the section over its reach, and compares it with the bilinear value that OpenSTA
interpolates. An interval whose midpoint error is above half of the 5 % or 2 ps bound is split at its midpoint,
until no interval needs it or an axis holds 16 points. The grids and the reaches are committed under grids/ with
their generator named, and CI reads them.

6 Liberty output
================

A library holds one corner and is written from complete tables only, through templates/liberty/library.lib.j2, to
build/lib/cells/CORNER/mivolt_cells_CORNER.lib. It carries the kit's units, thresholds, slew_derate_from_library and
normalized driver waveform, nom_process, nom_voltage and nom_temperature, operating_conditions named after the
corner, voltage_map for VPWR, VPB, VGND and VNB, and one lu_table_template for each grid size. Each cell carries
its area, pg_pin groups, pin directions, function, pin capacitances, and one timing group for each arc with
cell_rise, cell_fall, rise_transition and fall_transition. max_transition on every pin is the corner's reach and
max_capacitance the last load. Leakage and internal power are not written. The libraries of the CI corners are
committed under libs/ as samples, each naming the command that made it in its first line.

7 Figures
=========

The grids of the two sections were made by ``python -m mivolt grid tt`` and ``python -m mivolt grid ss`` on the
two inverters. Both ended with 16 slews, the cap, and their notes in grids/ name every interval still above half of
the bound. The table gives each CI corner's reach and each cell's worst interval midpoint there, as a share of the
5 % or 2 ps bound, from grids/tt/reach.toml and grids/ss/reach.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reach (ns)
     - mv_inv_wp1
     - mv_inv_wp3
   * - tt_025C_1v80
     - 2.47879
     - 0.685
     - 0.371
   * - tt_125C_1v60
     - 3.45759
     - 0.454
     - 0.781
   * - tt_n40C_1v10
     - 18.3712
     - 0.585
     - 0.547
   * - ss_125C_1v40
     - 5.71377
     - 0.641
     - 1.750

mv_inv_wp3 misses the bound between grid points at ss_125C_1v40, so it is left out of that library and listed on
signoff/pending. The grids also miss at tt_125C_1v20, tt_125C_1v10, ss_125C_1v20 and ss_125C_1v10, which are not
built yet and are listed too. The largest output slew of the tt section is 12.53 ns (mv_inv_wp1 rise at 181 fF,
tt_n40C_1v10), and of the ss section 21.99 ns (the same arc at ss_n40C_1v10).

The pin capacitance of mv_inv_wp1 at tt_025C_1v80 is compared with a second method in tests/test_characterize.py,
which holds the two within 10 %. Its second-method deck (small-signal capacitance at 37 DC steps across the swing,
integrated over the swing) was also run on its own and gave 1.7359 fF, against 1.7331 fF (rise) and 1.7314 fF
(fall) in libs/mivolt_cells_tt_025C_1v80.lib. The same test file compares cell_rise and
cell_fall at 0.0531329 ns and 0.00356533 pF with a plain deck that loads the models through ``.lib`` and
generates its own ramp, within 1 %.

``python -m mivolt bench points -j 2`` gave the run times below on the development machine, with the grids above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Cold cache (s)
     - Cold (points per core-second)
     - Warm cache (s)
   * - tt_025C_1v80
     - 772
     - 18.73
     - 20.6
     - 0.37
   * - tt_n40C_1v10
     - 1028
     - 143.21
     - 3.6
     - 0.40

``signoff run signoff/cells_ci.toml`` on the CI libraries ended in SIGNOFF OPEN, with the left-out mv_inv_wp3 at
ss_125C_1v40 as its only open item. Every delay and slew item, at grid points and between them, passed.
