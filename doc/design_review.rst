=============
Design review
=============

1 Findings
==========

The review of the plan found the failing cases below, in order of severity. Each row names the fix that was taken,
or the reason for none, and the test or run that covers it. Parts that are not built yet carry their rule here and
stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - 1
     - pfet_01v8 and pfet_01v8_hvt have no Id(-40 C) = Id(125 C) crossing below 1.80 V, so a crossover check that
       needs a sign change errors in every section.
     - high
     - The 20 mV crossover check applies to nfet_01v8. The pfets must show no crossing below 1.80 V in the fitted law
       either, and a cold-to-hot current ratio at 1.80 V within 5 % of ngspice.
     - device-law bench, unit cases for both branches
     - no
   * - 2
     - The law cannot follow the current near 1 Vt, and a sweep range that depends on the fitted Vt is circular.
     - high
     - The sweep range is set by the constant-current threshold, measured first. The band below 1.3 Vt is covered by
       case R4 below.
     - threshold bench (tests/test_devicelaw.py, reports/thresholds.txt)
     - threshold only
   * - 3
     - The input-slope part changes sign between corners (mv_inv_wp1 cell_fall at 1.5 ns and 0.5 fF), so a ratio to
       the real delay passes through infinity.
     - high
     - The derated entry is additive, and nothing is divided by a real delay. The sign change itself is seen in the
       tt base tables of this flow (-34 ps at 1.5 ns and 0.5 fF).
     - derate unit case with a negative base entry
     - no
   * - 4
     - The kit's tables are shifted from the installed models at some shipped corners (ss_n40C_1v28), so a CI twin
       corner there would fail every landing.
     - high
     - The twin survey runs first, and a corner above 25 % leaves the twin library with its median listed.
       unlike_kit is not used.
     - the survey run
     - no
   * - 5
     - A derated or direct library on the base grid makes OpenSTA extrapolate far past the last slew at low supply.
     - high
     - One grid per section, whose slew axis is continued at its own ratio until every written corner has a reach
       (12.5 ns at tt_n40C_1v10 took three points); each corner's library ends at its reach. See section 3.
     - python -m mivolt grid tt and ss, tests/test_grid.py, signoff arcs between-point items
     - yes
   * - 6
     - The disable arc has no event on a capacitive load, and one deck per cell lost its other arcs with it.
     - medium
     - One deck per timing group. The disable definition is to be read from the decks of signoff run.
     - tri-state delivery
     - decks yes, arc no
   * - 7
     - The temperature inversion check was decided by noise near the nfet crossover.
     - medium
     - Only entries whose direct change exceeds the 5 % or 2 ps bound are counted.
     - unit cases either side of the threshold
     - no
   * - 8
     - The CI derating corner could never reach sign-off.
     - medium
     - CI also derates the milder unseen corner tt_125C_1v60.
     - cells_ci configuration
     - no
   * - 9
     - A δ sign flip planted in the shared law is fitted back with the opposite sign.
     - medium
     - Each planted fault sits where the fitted values are used.
     - the five fault entries
     - no
   * - 10
     - The expanded model section stopped on an undefined corner_factor when only its .include lines were kept.
     - medium
     - The section's .param lines are kept with its .include lines.
     - tests/test_kit.py (section lines), tests/test_characterize.py (delay through .lib within 1 %)
     - yes
   * - 11
     - The CI budget counted too few corners, and the last slew row at tt_n40C_1v10 needs a window near 60 ns.
     - medium
     - Each point has its own window, estimated from the previous point and doubled up to three times, and its own
       maximum step. Refinement runs outside CI on committed grids.
     - CI run time in the closing note
     - yes

2 Second review
===============

A second reading of the plan raised four cases. Each is entered below with its verdict.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - R1
     - derate.written_excess compares the written library, whose missed arcs were already replaced by direct ones, so
       it can never exceed its bound and the derating model has no gate.
     - high
     - The derating gate must bound the model's own error at the unseen corners before any direct table replaces it.
       written_excess is kept as a recorded figure.
     - derating bench
     - no
   * - R2
     - The path, mapping and derating rows stand only in the CI configuration, so a corner outside CI can ship with a
       missed path.
     - high
     - The same rows must stand in cells.toml, each bench reporting the worst of all 72 corners and failing where a
       corner was not run.
     - cells.toml
     - no
   * - R3
     - Each slew axis was sized by its own group's output slew, so a weak driver into a strong cell's input was
       looked up past the end of the axis.
     - high
     - Every group of a section shares a slew axis that holds the largest output slew of any characterised cell at
       any corner of the section.
     - tests/test_grid.py (reach over cells in both orders), grids/tt and grids/ss
     - yes
   * - R4
     - The 1.0 Vt to 1.3 Vt band would stand on the pending list as a fit error, which it may not, and 1.10 V lies
       below 1.3 Vt for pfet_01v8 in sf (0.870 V) and for pfet_01v8_hvt in tt, ss and sf.
     - high
     - The law must be fitted and gated over the whole band from 1.0 Vt to 3 Vt at 5 %, with an overdrive that
       decays smoothly below threshold.
     - device-law bench
     - no

3 Grid reach
============

The grids first built as planned, on the base and the four extreme corners with a 12-point cap, reached the cap in
one round and still missed the bound between points by up to 5.6 times, along the line where the delay changes
sign at input slews far above what a cell produces at that corner. The change that was taken cuts each corner's
library at its reach, refines over every written corner of the section within its reach, shares one slew axis
among the groups of a section and raises the cap to 16. A review of the change, given only the requirements and the
plan, raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - G1
     - A start from the union of the kit's index values over a section's shipped corners gives 19 slews and 49 loads
       in ss, past any cap, and a 614 fF last load.
     - high
     - Every section starts from the kit's inv_1 index at tt_025C_1v80 alone.
     - grids/tt and grids/ss notes
     - yes
   * - G2
     - At the 16-point cap some intervals still miss, and an arc left in the library would fail the random
       between point now and then.
     - high
     - The grid generator records each cell's worst midpoint at each corner, and a cell past the bound is left out of
       that corner's library and listed (mv_inv_wp3 at ss_125C_1v40, 1.75 of the bound). Lowering the last load to
       what the macro path uses was not taken now, because it gives up the kit's load axis and max_capacitance; it is
       to be weighed with the path.
     - tests/test_grid.py (leave-out just past 1.0 in both orders), signoff liberty present item
     - yes
   * - G3
     - Denser grids may not fit the CI budget once all six cells are built.
     - high
     - Measured for the two inverters (section 7 of the datasheet and the CI time in the closing note). A maximum step
       that follows the output slew was not taken, for want of an accuracy comparison against 2 ps.
     - python -m mivolt bench points
     - measured
   * - G4
     - With one grid per group and one reach per corner, a group whose axis lacks the reach value would end early,
       and a chain would extrapolate.
     - high
     - One slew axis is shared by every group of a section, so the reach is a point of every group.
     - tests/test_grid.py (cut)
     - yes
   * - G5
     - A derated transition up to 5 % above the direct one can pass the reach.
     - medium
     - The writer refuses any library whose largest output slew lies past its last input slew, derated ones included.
     - tests/test_liberty.py (closure just held and just missed)
     - check yes, derating no
   * - G6
     - Grid-point error and interpolation error can add up between points of a derated library.
     - medium
     - The derating bench must judge derated libraries at interval centres against the direct centre runs.
     - derating bench
     - no
   * - G7
     - Training corners and the 25 C comparisons of the inversion check are cut at other reaches than the corners
       they serve.
     - medium
     - Training corners and comparison corners are to be built over the largest reach of the corners they serve.
     - derating bench
     - no
   * - G8
     - Adding a weaker cell moves every reach, and stale reaches would be read without notice.
     - medium
     - reach.toml records the cells it was made for, and a library of any other cell is refused until the grid
       generator runs again.
     - tests/test_grid.py (reach made without a cell)
     - yes
   * - G9
     - Net slews and the driver lookup 1 fF past the net's load can exceed the reach or the last load.
     - low
     - To be checked by the macro path, which fails on any max_transition or max_capacitance violation.
     - path bench
     - no
   * - G10
     - The reach was not defined exactly, and it moves when refinement adds points.
     - low
     - The reach is the first section slew that holds the largest output slew at the corner over the slews up to
       it, recomputed every round (tt_125C_1v60 reaches 3.46 ns).
     - tests/test_grid.py (reach cases), grids/tt/reach.toml
     - yes
   * - G11
     - A reach taken from the last-load column assumes output slew grows with load.
     - low
     - The writer's closure check takes every written entry.
     - tests/test_liberty.py
     - yes
   * - G12
     - Refining at shipped corners, where no library is written, spends points for nothing, and the axis charged
       with a missed centre was unstated.
     - low
     - Only written corners are refined, and a centre that misses while its edges pass is charged to the axis
       whose edge midpoints come nearer the bound.
     - tests/test_grid.py (centre)
     - yes
