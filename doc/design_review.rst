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
     - One grid per timing group and section. The slew axis is continued at its own ratio until it holds the
       largest output slew of any characterised cell at any corner of the section (12.5 ns at tt_n40C_1v10, three
       points), then refined on the base and the four extreme corners.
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
