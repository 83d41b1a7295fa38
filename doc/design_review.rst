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
     - device-law bench (``fit`` rows of signoff/cells_ci.toml), tests/test_law.py (both branches)
     - yes
   * - 2
     - The law cannot follow the current near 1 Vt, and a sweep range that depends on the fitted Vt is circular.
     - high
     - The sweep range is set by the constant-current threshold, measured first. The band below 1.3 Vt is covered by
       case R4 below.
     - threshold bench (tests/test_devicelaw.py, reports/thresholds.txt), tests/test_law.py (band from 1 Vt)
     - yes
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
     - the five fault entries; the two of the device law and the separable-factors fault of the step derate stand
       in signoff/cells_ci.toml
     - three of five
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
     - yes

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
     - One slew axis is shared by every group of a corner, so the reach is a point of every group (finding 20).
     - grids/SECTION/CORNER.toml, tests/test_grid.py (corner file round trip)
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
     - Each corner's grid file records the cells it was made for, and a library of any other cell is refused until
       the grid generator runs again.
     - tests/test_grid.py (corner file made without a cell)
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
     - The reach is the first slew of the corner's axis that holds the largest output slew at the corner over the
       slews up to it. Since the per-corner grids it is found on the axis continued at its own ratio, before any
       split, and stays the axis end (tt_125C_1v60 reaches 3.46 ns).
     - tests/test_grid.py (reach cases), grids/tt/tt_125C_1v60.toml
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

4 Round 2 of the plan
=====================

The plan's second round (per-corner grids, engine, device law, derating gate) raised the findings below, numbered on
from the first round. Those of the engine and the grids are built. The others wait for their parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - 12
     - mv_inv_wp3 cell_rise at tt, 125 C, 1.10 V and 3.6 fF changes sign between input slews of 3.46 ns and
       5.71 ns, and a section axis at its cap could not split that interval twice.
     - high
     - One grid per corner, refined at that corner to 24 points an axis. tt_125C_1v10 now passes at 0.75 of the
       bound and tt_125C_1v20 at 0.88.
     - grids/tt, tests/test_grid.py (refinement at the cap, union in both orders), signoff arcs
     - yes
   * - 13
     - The first engine ran 20.6 points per core-second at the tt base and 3.6 at tt_n40C_1v10, one corner at a
       time.
     - high
     - ``alter`` between points, one pool over every corner, decks split into blocks.
     - python -m mivolt bench points
     - yes
   * - 14
     - A step of a twentieth of the input slew walks a low-supply point in hundreds of thousands of steps.
     - medium
     - The step follows the expected output slew. The ramp is cut into 16 segments, because one segment let the
       output lose the edge's charge (datasheet, section 4).
     - tests/test_engine.py (1 ps sample)
     - yes
   * - 15
     - A smooth overdrive with one width proportional to kθ/q misses 5 % on held-out currents.
     - high
     - Width with its own temperature exponent and a 16-norm fit.
     - device-law bench
     - yes
   * - 16
     - The slope part is not linear in the input slew.
     - high
     - S modelled on the normalised input slew, fast and slow ranges apart.
     - derate test on mv_inv_wp1 cell_fall at 0.5 fF
     - no
   * - 17
     - The device law's Der misses a cell's own step derate by 12 % to 31 % at sf_n40C_1v10.
     - high
     - Der calibrated per cell edge and load on training step responses.
     - tests/test_derate.py (mv_inv_wp1 rise step response over load at sf_n40C_1v05)
     - yes
   * - 18
     - derate.written_excess compares replaced arcs with themselves.
     - high
     - derate.excess on the model's own tables, inside a domain fixed from training data. The step part's gate,
       derate.step_excess on the model's own step responses, is built the same way.
     - ``derate`` bench at tt_125C_1v60 and tt_n40C_1v10 (step part); the table part is not built
     - step part
   * - 19
     - Path, mapping and derating rows stood in the CI configurations only.
     - high
     - Each row names its domain, and the release configurations hold the same rows.
     - cells.toml, cells_ci.toml
     - no
   * - 20
     - A chain extrapolates unless every group of a corner shares a slew axis that holds the largest output slew.
     - high
     - One slew axis per corner, shared by its groups and ending at its reach.
     - grids/SECTION/CORNER.toml, tests/test_liberty.py (closure)
     - yes

5 Engine and corner grids
=========================

The engine and the per-corner grids were built with changes to the plan: blocks of one edge and side state, the ramp
in 16 segments, a halt once the output is past its last threshold, a rerun when the step was too coarse, and the
base corner refined again from the section union. A review of these changes, given only the requirements and the
plan as built, raised the cases below, each from a short run unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - E1
     - The base corner's union is refined only within each corner's reach. At tt_025C_1v80, mv_inv_wp1 cell_fall at
       9.52 fF and 10.57 ns input slew is 1.14 of the bound off its bilinear value, and the cell would be left out.
     - high
     - The base corner is refined again from the union, up to 48 points an axis. tt_025C_1v80 passes at 0.43 of
       the bound (35 slews) and ss_025C_1v80 at 0.52 (48 slews).
     - grids/tt/tt_025C_1v80.toml, grids/ss/ss_025C_1v80.toml, signoff arcs at tt_025C_1v80
     - yes
   * - E2
     - mv_inv_wp3 cell_rise at tt_125C_1v10 and 3.6 fF is 3.5 times the bound off at the midpoint of 3.46 ns to
       5.71 ns.
     - medium
     - That interval is split at 4.02 ns and 4.59 ns in the committed grid, whose worst midpoint is 0.75 of the
       bound.
     - grids/tt/tt_125C_1v10.toml, tests/test_engine.py (zero-crossing sample)
     - yes
   * - E3
     - An end current taken as standing current while the output still moves took 14.7 % off a pin capacitance with
       10 fF on Y.
     - medium
     - The capacitance decks load Y with the first load, 0.5 fF, where a 100 ps and a 20 ns first window gave the
       same capacitance to 0.001 % at the three CI corners. An end current that carries more than a thousandth of
       the pin charge over the window now fails the deck.
     - tests/test_characterize.py (settling just past and just inside), signoff capacitance items
     - yes
   * - E4
     - A cell is left out whole when one of its groups misses, while the plan leaves out the group (reasoning).
     - medium
     - The same for the inverters, which have one group. Leaving one arc out of a cell leaves that pin's path
       untimed, so the choice for cells with several groups comes with them.
     - tests/test_grid.py (leave-out)
     - yes (section 6, C2)
   * - E5
     - The first engine's OpenMP threads could compete with the current engine's runs (reasoning).
     - low
     - The engines run one after the other, on the same pinned cores.
     - python -m mivolt bench points
     - yes
   * - E6
     - For the fastest points the 1 ps reference step is coarser than the engine's own.
     - low
     - The reference stays at 1 ps, as the plan sets it. The fastest transitions differ by 0.07 ps, inside the
       0.2 ps floor.
     - tests/test_engine.py
     - yes
   * - E7
     - The .spiceinit lines, which change how decks are parsed, were not part of the cache key (reasoning).
     - low
     - They are hashed with the deck. Nested includes were already followed.
     - tests/test_bad_input.py (changed .spiceinit misses the cache)
     - yes
   * - E8
     - The corner count seemed to be 73 (reasoning).
     - low
     - None needed: 75 combinations less the three shipped ones leave 72 new corners, and the tt base is simulated
       besides them.
     - tests/test_corners.py
     - yes

6 Combinational cells and mapping
=================================

The four-input NAND and NOR and the inverting mux joined the flow with the engine and grids of section 5 unchanged,
except for the pin capacitance window and standing current, the group leave-out and the decoder mapping. The cases
below were raised by runs of the new cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - C1
     - The settling guard stopped every stacked cell: at the tt base, mv_nand4 B fall drew an end current times
       window of 1.8e-3 of its charge with a 0.5 ns window, and still 1.2e-3 with 500 ns, because the inner stack
       node creeps up in subthreshold and its current falls as one over time. The charge grew by 0.96 % over those
       three decades of window.
     - high
     - The standing current is now the pin current of an operating point with the pin held at its final level,
       which is zero for a gate, and the guard of a thousandth of the charge applies to it. A window after the
       ramp shorter than five measured delays plus output slews runs again at the measured ones, which covers
       case E3 of section 5 without taking an end current for a standing one.
     - tests/test_engine.py (window just inside and just past, 10 fF on Y, held state of mv_nand4 B),
       tests/test_characterize.py (standing current just past and just inside)
     - yes
   * - C2
     - A cell with several groups would leave the library whole when one group misses (case E4).
     - medium
     - A group past the bound is left out of its corner's library on its own and listed by arc; a cell goes whole
       only when every group is left out.
     - tests/test_grid.py (group leave-out in both orders), tests/test_liberty.py (left group),
       tests/test_characterize.py (no timing deck for a left group)
     - yes
   * - C3
     - ABC's mapper aborts on the five own cells: with ``abc -liberty`` alone it crashes in ``&nf``, and the
       ``map`` command asks for an AND2 or NAND2 equivalent, which no own cell is.
     - high
     - paths/abc_standin.lib gives ABC a buffer, an inverter and a two-input NAND at 1000 area units and 100 ns,
       so they are taken only where no own cell matches. A stand-in in the mapped netlist is not a library cell
       and counts in map.unmapped_cells.
     - tests/test_mapping.py, map bench at every CI corner, fault map_without_abc
     - yes
   * - C4
     - mv_nand4 C rise at the tt base, 1.5 ns and 0.69 fF, the first point of its deck, stopped on "timestep too
       small" at the first ramp corner. The loop built the ramp times from a ten-digit swing, which put the corner
       3e-20 s off its own time (a grid run).
     - high
     - The full ramp time of each point is rounded once and listed with the points, and the ramp is built from it.
     - tests/test_engine.py (the same three points)
     - yes
   * - C5
     - ``signoff run`` refuses the map bench at every CI corner, because the command does not read
       $SIGNOFF_HEADER and prints the same figures at each, although each corner maps its own library.
     - medium
     - The bench also prints the nom_voltage and nom_temperature of the library that it mapped onto, read from the
       library itself, and a library without either fails. These are figures of the mapped library, unlike a header
       read only to be accepted, which would work round the tool. The fault is then caught by the unmapped row.
     - tests/test_mapping.py (every committed CI sample, the fault applied to a copy, the nominal at tt_n40C_1v10,
       a missing and a garbled nominal), faults check of signoff/cells_ci.toml
     - yes

7 Twins and the kit survey
==========================

The twins are characterised by the engine of section 5 on the kit's subcircuits, on grids that start from the kit's
own index at each shipped corner, and a survey configuration runs them at all sixteen corners. The plan was reviewed
with only the requirements and itself, and the cases below were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - T1
     - ``make survey`` accepts exit 1 of ``signoff run``, which a liberty, logic or arcs failure also gives, so
       medians of a failed library would be published.
     - high
     - The survey refuses a report in which liberty, logic or arcs did not pass or did not run, and one in which a
       corner of the configuration has no median.
     - tests/test_survey.py (arcs failed, arcs not run, configured corner without a median)
     - yes
   * - T2
     - A twin group that still misses the bound at the 24-point cap would leave its corner's library, which changes
       the entries that the median is taken over.
     - high
     - None, because the project leaves a missed arc out and lists it by arc with its error, and no twin group comes
       near the cap (the worst midpoint is 0.49, and no axis holds more than 20 slews).
     - ``python -m mivolt grid twins``, grid files under grids/twins
     - yes
   * - T3
     - A shipped corner is told from an unshipped one by its committed grid folder, so a corner whose library and
       grid are both gone reads as unshipped.
     - medium
     - None beyond the message: the installed kit is the authority on what it ships, and twins.toml and
       twin_survey.toml name all sixteen corners, so a lost library fails their runs. A corner without a
       committed grid stops the build, which never refines.
     - tests/test_twins.py (missing shipped library, unshipped corner, garbled name, missing grid file)
     - yes
   * - T4
     - A committed grid is not compared with the kit's index, so a kit update would leave grids without its points.
     - medium
     - Loading a twin grid refuses one whose axes do not hold the kit's index of that twin at that corner, ends
       included.
     - tests/test_twins.py (one inner index value moved on either axis)
     - yes
   * - T5
     - A deck at the wrong section, temperature or supply would give plausible delays.
     - high
     - The deck takes section, temperature and supply from the corner's name, and the corner's header must carry the
       same nom_voltage and nom_temperature.
     - tests/test_twins.py (ss_n40C_1v28 deck, header at 1.29 V and at -39 C)
     - yes
   * - T6
     - A ramp drawn over the full swing in the index slew would be 1.67 times too fast, and a bent driver waveform
       would be drawn as a straight one.
     - medium
     - The full-swing time is the index slew over the header's slew thresholds and derate, and a waveform that
       leaves a straight ramp by more than 0.1 % of its swing time is refused.
     - tests/test_twins.py (input's 20 % to 50 % time in the deck at 0.079 ns and 5 ns, bend of 0.09 % and 0.11 %)
     - yes
   * - T7
     - The speed ranking that picks the CI slow corner rests on the first table entry being one point at every
       corner, and on the same arcs at each.
     - medium
     - Every kit index of the twins starts at 0.01 ns and 0.0005 pF, and the survey refuses corners whose first-entry
       arcs differ. Other entries are not used, because the kit's later index values differ between corners.
     - tests/test_twins.py (index origin at every corner), tests/test_survey.py (other first arcs)
     - yes
   * - T8
     - Bin edges, errors past 50 % and kit entries of zero are undefined.
     - medium
     - Bins are half open, [a, b), with open bins below -50 % and from 50 %. A kit entry of zero is refused, and a
       negative one is divided by its magnitude.
     - tests/test_survey.py (edge values, zero kit entry)
     - yes
   * - T9
     - The survey's own figures need a second calculation.
     - medium
     - A small table in tests/cases whose median and bin counts the test states from its listed errors, and the
       inv_1 median of a signoff table against a plain calculation.
     - tests/test_survey.py
     - yes
   * - T10
     - twins_ci.toml at the slowest corner could break the CI budget.
     - medium
     - Measured: the two CI corners take 1 minute 56 seconds on two cores, and their signoff run under 30 s.
     - ``python -m mivolt twins --ci -j 2`` under ``taskset -c 0,1``, ``bash .ci/run``
     - yes
   * - T11
     - A later grid change can move a corner across the bound unseen.
     - low
     - None, because grids change only through ``python -m mivolt grid twins``, after which ``make survey`` runs
       again, and [[rebuilt]] holds the committed CI samples equal to the build.
     - signoff rebuilt check in CI
     - yes
   * - T12
     - Twin output slews can lie past the slew axis.
     - low
     - None, because the twin libraries serve the comparison with the kit and are never timed in a chain; the
       datasheet states the kept range.
     - datasheet section 8
     - yes

8 Tri-state driver
==================

mv_ebufn and its twin ebufn_2 brought the three-state arcs. signoff 1.6c writes no deck for three_state_disable, so
the disable arc took a definition of its own (datasheet section 4), and a bench holds the figures that signoff does
not re-simulate against second simulations. Cases D1 to D6 were raised by a review that had only the requirements
and the plan and ran single-point ngspice decks and one OpenSTA run. Cases D7 to D9 were raised by the grid and
survey runs of the delivery, after the review, and case D10 by a check of the tables from the settled state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - D1
     - The release time written as the disable group's transition becomes a slew of Z in OpenSTA, which merges the
       slews of every arc into a pin. The kit's library with its disable transitions set to 0.9 ns gave Z a 0.900 ns
       slew on the A path, against 0.0305 ns, and mv_ebufn's release time reaches 1037 ps at a 1.5 ns TE_B slew.
     - high
     - The disable transitions are scalar zeros, as in the kit. The release time still sets the deck's step and is
       not written.
     - tests/test_tristate.py (transitions written as zero), signoff liberty items
     - yes
   * - D2
     - The off driver's leakage broke the standing-current rule of the Z capacitance deck: at tt_125C_1v60 it carried
       0.23 % of the charge over the window against the 0.1 % limit, so mv_ebufn would leave that CI library.
     - high
     - A three-state output takes a share of 5 %, since the leakage is subtracted and a driver left on carries many
       times the charge.
     - tests/test_tristate.py (4.9 % and 5.1 %, stuck driver), CI library at tt_125C_1v60
     - yes
   * - D3
     - The Z capacitance depends on the window, because an inner node of the off driver floats (2.96 fF, 3.07 fF
       and 3.13 fF over 100 ps, 527 ps and 2 ns), and the 10 % comparison with a 20 uA charge could not tell a
       swapped edge (12.1 % and 10.0 %).
     - medium
     - The window is stated as the deck's first, 0.5 ns after the ramp, and the second method's current is set at
       each corner so that its charge over the swing takes 0.5 ns too. With a fixed 10 uA the two parted by
       10.03 % at tt_n40C_1v10; matched, the worst of four corners was 5.16 %. A swapped edge is caught by the order
       of rise and fall, which differ by more than 3 % in both methods, and the 10 % bound of the bench stays.
     - tests/test_tristate_bench.py (recomputed charge and order at tt_025C_1v80), tristate bench at every CI corner
     - yes
   * - D4
     - The Verilog model had no specify block for mv_ebufn, and the committed samples no mv_ebufn.
     - medium
     - The TE_B path carries six delays from the tt_025C_1v80 tables, and the samples were written again.
     - tests/test_verilog.py, signoff rebuilt and liberty specify items
     - yes
   * - D5
     - The twin's disable tables are never set beside the kit's (0 to Z was 0.36 of the kit's at a 1.5 ns slew in
       tt).
     - medium
     - The twins' bench prints the kit's disable entries at the sample slew beside the twin's as recorded rows. The
       kit's own definition is not known, so the gap is reported and not bounded.
     - tristate bench in twins_ci.toml and twins.toml
     - yes
   * - D6
     - The bench mapped its disable states to tables with the writer's own rule, so a swapped edge in the writer
       would pass it.
     - low
     - The bench maps A = 0 to cell_rise (0 to Z) by its own line.
     - tests/test_tristate_bench.py (release delays by data level)
     - yes
   * - D7
     - A crossing of the driver's current jumps with the slew, because the displacement current of the TE_B ramp
       stops at the ramp's end and turns the current back up. The last crossing of 10 % jumped by 88 ps between
       0.1749 ns and 0.176 ns at tt_n40C_1v10 (A = 1), and the first crossing jumped on ebufn_2 near 0.0324 ns in
       tt and near 0.1222 ns at ss_n40C_1v28, where refinement left the group 6.72 times the bound.
     - high
     - The delay is the equivalent release: the charge that the driver passes from the ramp's start until its
       current settles to 1 % after the ramp, over the enabled current. It moved by at most 0.13 ps over the same
       steps.
     - grids/tt, grids/ss and grids/twins, tests/test_tristate.py (plain deck worked out in Python)
     - yes
   * - D8
     - One slew axis shared by every group of a corner cannot hold the six cells: mv_ebufn's groups spent the 24
       points of tt_n40C_1v10 and tt_125C_1v60, the union of the tt axes reached 76 slews against the base's cap of
       48, so no base interval could be split, and groups of three other cells ended up to 4.3 times the bound at
       the base.
     - high
     - Each group has its own slew axis, all of a corner's ending at its reach, as section 6 of the plan gives it.
     - grids/tt and grids/ss, tests/test_grid.py (per-group split, union and files)
     - yes
   * - D9
     - An enable fixture whose pull held Z from the operating point on left the driver's inner pull-up node lower
       than signoff's, which pulls Z only after an operating point in which it floats. ebufn_2's rise transition at
       ss_100C_1v40 (4.872 ns, 3.02 fF, A = 1) was 608.6 ps against signoff's 666.2 ps, and the survey's arcs check
       failed on it.
     - high
     - Replaced by D10.
     - signoff arcs items of mv_ebufn and ebufn_2 in CI and in the survey
     - yes
   * - D10
     - A free operating point and short pull left the driver's inner node charged: enable tables 10.3 bounds
       fast.
     - high
     - Z held from the operating point to the ramp; disagreeing signoff items stand under 'tool:'.
     - enable_settled row and fault
     - yes

9 Engine cost
=============

The engine was changed to lower the cost of multi-input points: trapezoidal integration with tight Newton and
truncation tolerances, a maximum step of a tenth of the output slew capped by the expected delay's bound, four ramp
segments, a halt 2 % of the swing past the last threshold, and a pool ordered by estimated cost. Case G1 was raised
by the engine sample once it held mv_nand4 and mv_mux2i points. Cases G2 to G6 were raised by a review that had only
the requirements and the plan and ran single points and whole last slew rows against the 1 ps reference, and case
G3 while G2 was fixed. The review found no fault in the pin and Z capacitance decks (within 0.16 %), in trapezoidal
ringing on integrated currents, in the disable halt, in the first point of a block or in the new halt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Built
   * - G1
     - A charge-sharing inner node of mv_mux2i (A0 rising at 18.37 ns, A1 = 1, S = 0, 6.79 fF, tt_025C_1v80) left
       1.67 ps on a delay of -200.7 ps under Gear's method at a fortieth of the output slew, 1.67 times the bound,
       because the default truncation tolerance never shortened a step.
     - high
     - Trapezoidal integration with trtol far below its default, so the truncation error sets the step where a
       waveform bends.
     - tests/test_engine.py (1 ps sample by Gear's method)
     - yes
   * - G2
     - Delays near zero on the slowest slew rows, where the output slew is several ns, missed the bound under a
       tenth of the slew: up to 5.27 times at ss_125C_1v10 (mv_ebufn enable, A = 1, 7.10 fF) in 14 of 1088 values,
       and up to 1.33 times at tt_025C_1v80 in 4 of 1524. A fortieth of the slew also missed two of them (1.36 and
       1.07).
     - high
     - The step is also held to 30 ps times the square root of the expected delay's bound over 0.2 ps, and a point
       whose measured delay shows a coarser step runs again. Both rows then end at 0.80 and 0.71 of the bound, and
       the last rows of ss_n40C_1v10 (42.35 ns) and ss_025C_1v10 at 0.50 and 0.45.
     - tests/test_engine.py (last-row points at both corners); a sweep of every group's last slew row at both
       corners against the reference, run outside the test suite
     - yes
   * - G3
     - At the default Newton tolerance the output of mv_nand4 A at ss_125C_1v10 (A falling at 18.37 ns, 2.67 fF)
       drifted along the slow edge, 0.30 ps at a 40 ps step and 0.13 ps at 10 ps, so a finer step alone could not
       meet the 0.2 ps floor.
     - high
     - reltol at 1e-4, with trtol raised to 0.01 so that the truncation tolerance stays where G1 set it; the same
       point then moves by 0.001 ps.
     - tests/test_engine.py (mv_nand4 A points at ss_125C_1v10)
     - yes
   * - G4
     - The sample held no ss corner, no mv_ebufn group and no capacitance or disable deck, though the step rule
       serves all three decks.
     - medium
     - The sample gained the ss_125C_1v10 and tt_025C_1v80 last-row points, and a second test holds the pin
       capacitance of mv_nand4 B, the Z capacitance of mv_ebufn and the disable delay to the same reference.
     - tests/test_engine.py
     - yes
   * - G5
     - The disable delay depends on the 1 % settling level that halts it: 85.4 ps halted against 102.6 ps on the
       whole window at tt_n40C_1v10 (A = 1, 0.01 ns).
     - low
     - None needed for the engine: both methods agree at each level, and the level is part of the disable
       definition (datasheet, section 4), which the release deck of the tristate bench shares.
     - tristate bench at every CI corner
     - yes
   * - G6
     - The cost estimate (points times devices plus two) ranged from 2.5 ms to 6 ms a unit over eight decks of
       tt_n40C_1v10.
     - low
     - None needed: the pool's share after the first worker fell idle stayed at or below 0.005 on two workers at
       both bench corners.
     - python -m mivolt bench points
     - yes

10 Disable definition
=====================

A second reading of the committed twin samples put the twin's disable class 51.3 % (cell_rise) and 170.3 %
(cell_fall) off the kit's ebufn_2 tables at tt_025C_1v80, so the definition is now chosen by a study against the kit
(datasheet, section 4). Cases 36 to 43 were raised by a review of that change that had only the requirements and the
plan. Cases S1 and S2 were raised by the study's own runs, and case S3 by the sign-off run that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - 36
     - The slowest-state rule applied to the tri-state arcs would write the 0 to Z release into disable cell_fall as
       well, and an enable deck at the wrong A state has no Z event.
     - high
     - A = 0 for enable cell_fall and disable cell_rise, A = 1 for enable cell_rise and disable cell_fall.
     - tests/test_study.py (the twin's disable deck at tt_025C_1v80, cell_fall below cell_rise at every kit slew),
       tests/test_tristate.py (output edge by data level)
     - yes
   * - 37
     - One median over both disable tables passes a copied cell_fall.
     - high
     - Each edge's median is judged apart at 25 %.
     - tests/test_study.py (just past 25 % on each edge, both orders, a copied cell_fall that fails)
     - yes
   * - 38
     - Judging the disable class at every shipped corner lets a corner with a poor kit table keep the groups out of
       every library, and a dropped corner leaves the row without a bench.
     - high
     - The study judges the corners that the twin survey keeps, read from the twins' configuration, and reports a
       dropped corner with its medians. The survey keeps all sixteen today.
     - tests/test_study.py (kept and dropped corners); disable study report
     - yes
   * - 39
     - A missed disable group left out and listed would put a kit-median gate on the pending list, and the
       sixteen-corner condition cannot be judged in CI.
     - high
     - The disable groups are a part, written only while the committed sixteen-corner result passes and its key
       (definition, parameters, and the study, disable and release deck templates with the loop and header that they
       share) matches. No definition passes, so no library holds a disable group and the part stands on the
       pending list. The CI re-run of the two twin corners against the committed figures comes with the part.
     - tests/test_study.py (key of the committed result, built only while the key matches),
       tests/test_tristate_bench.py (cell table without the group, bench refuses a written group)
     - part not built
   * - 40
     - The derating cannot serve a disable table, whose event is set by the device that turns off.
     - high
     - The disable groups lie outside the derating model's scope and are written from direct simulation.
     - the derating's domain file, not built
     - no
   * - 41
     - A report that shows every candidate at all sixteen corners cannot call fifteen of them unseen unless the
       choice is made before they are simulated.
     - medium
     - Two phases. Phase one simulates tt_025C_1v80 and writes the choice, which was committed before phase two
       ran. Phase two refuses a choice made for another candidate list, and checks that its own tt figures equal
       the committed ones.
     - python -m mivolt study disable, both phases on 21 December 2026; tests/test_study.py (another candidate
       list refused)
     - yes
   * - 42
     - The window and step rules have no output crossing or output slew to work from in a disable deck.
     - low
     - The disable deck halts once TE_B has ended its ramp and the current has fallen below the release level, and
       takes its step from the time to the release.
     - tests/test_engine.py (disable points against the 1 ps reference)
     - yes
   * - 43
     - The complete-table rule asks for transitions that a disable group does not have.
     - low
     - cell_rise and cell_fall only, with scalar zero transitions.
     - tests/test_tristate.py (transitions written as zero)
     - yes
   * - S1
     - The kit's cell_fall turns from -103.7 ps at tt_025C_1v80 to +89.4 ps at tt_100C_1v80 at a 1.5 ns slew, which
       no candidate whose release moves smoothly with temperature follows. The chosen definition misses 25 % at seven
       of the sixteen corners, up to 143.0 % (ss_n40C_1v28 cell_fall), and the best candidate over all sixteen
       reaches 49.3 %.
     - high
     - None found: the disable part stays not built and on the pending list with the medians of both candidates.
     - disable study, phase two on 21 December 2026
     - part not built
   * - S2
     - The chosen release is a crossing of the current, which the displacement current at the ramp's end can move
       with the slew: the twin's cell_fall at tt_025C_1v80 is 38.4 ps, 25.1 ps and 32.4 ps at 0.01 ns, 0.023 ns and
       0.053 ns.
     - medium
     - None while the part is not built. Once it is, the grid generator's midpoint check holds such a step to the
       bound or leaves the group out.
     - the disable deck at the kit's slews, run outside the test suite on 21 December 2026
     - part not built
   * - S3
     - With the disable tables gone from the libraries, signoff drew other arcs points. At ss_125C_1v40 the mv_ebufn
       enable (A = 1, 6.28 ns, 7.69 fF) gave -63.65 ps against signoff's -67.11 ps, past its 5 % bound, because
       signoff's enable deck lets Z float for half the ramp before the TE_B ramp starts, and the floating Z drifts on
       leakage at 125 C, while the enable deck started its ramp at once.
     - high
     - Replaced by D10.
     - signoff run signoff/cells_ci.toml
     - yes

11 Corner set
=============

The grids of the tt and ss sections were refined again for the six cells, the 28 corners of both sections were built
in one pool, and signoff/cells.toml was written with all 72 new corners (datasheet, sections 3 and 11). Cases C1 to
C5 were raised by those runs and by a trial run of signoff on a configuration with a corner that has no lib,
case C6 by the grid runs of the ff, sf and fs sections, and cases C7 and C8 by the first ``make acceptance`` run on
all 72 corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - C1
     - A halt met on the last step of a run leaves ngspice's pause pending, and the next point's run stops on its
       first time point, where the probe is a scalar and its index an error. The ss grid run stopped on it at
       mv_nand4 D at ss_025C_1v20 (0.467 ns, 105.8 fF), after the retry of the point before met its halt on its last
       step.
     - high
     - A run that returns a single time point is made again, which spends the pause. No value of a point that ran
       before changes.
     - tests/test_engine.py (the two points of that grid run, with the estimates the row before left)
     - yes
   * - C2
     - signoff 1.6c writes no item for a corner without lib once a configuration holds [[spec]] rows, only a note,
       so the rows cells:liberty:CORNER/present that its manual asks for cover nothing and fail as stale.
     - medium
     - The rows stand with a reason starting with 'tool:', and ``python -m mivolt pending`` fails on a corner with
       no lib that no such row lists.
     - tests/test_report.py (corners listed by name and by star, a missing one, a garbled configuration)
     - stand-in
   * - C3
     - The map and tristate benches run at every corner of cells.toml, and fail at a corner with no library.
     - medium
     - The rows of cells.toml name the corners that have a library, with the reason.
     - tests/test_configure.py
     - yes
   * - C4
     - cells.toml and cells_ci.toml, written apart, can hold different rows, so a release could judge less than CI.
     - medium
     - Both are written by ``python -m mivolt configure`` from one template, and the committed files must equal its
       output.
     - tests/test_configure.py
     - yes
   * - C5
     - A cell whose only timing group is left out goes whole from its library, and signoff judges it absent under
       its own item (liberty, CELL/CORNER/present). The first ``make acceptance`` run ended in SIGNOFF FAIL on
       mv_inv_wp3 at ss_125C_1v10, which stood on signoff/pending only under the project's arc key.
     - medium
     - The cell stands on signoff/pending as cells:liberty:mv_inv_wp3/ss_125C_1v10/present with its measured
       error, as the library command prints it.
     - the second ``make acceptance`` run, SIGNOFF OPEN on that row alone
     - yes
   * - C6
     - In the fs section the 24-point cap leaves 27 groups past the bound between points at five corners, 14 of the
       16 groups at fs_125C_1v10 (up to 4.38, the mv_ebufn enable), while every ff group but the enable group at two
       hot corners meets it.
     - high
     - None found. The delays of these groups pass through zero along a band that crosses the table diagonally, so
       some load of every slew interval, and some slew of every load interval, is held to the 2 ps floor. A trial
       that went on refining fs_125C_1v10 from its committed grid with a cap of 32 points an axis (``grid.refine``
       with a limit of 32, 127,210 points, 21 December 2026) left 12 of the 14 groups past the bound, up to 2.38,
       so a higher cap alone does not close the case. The reach and cap of section 12 closed it: on the grids that
       ``python -m mivolt grid fs`` wrote with them, every group of every fs corner meets the bound, fs_125C_1v10 at
       0.999 and the fs base at 0.94.
     - ``python -m mivolt grid fs`` on 21 December 2026, grids/fs, with the rules of section 12
     - yes
   * - C7
     - signoff 1.6c failed one between item of 10,005, mv_nand4 D fall at sf_025C_1v80 (38.6 ns, 103.5 fF), with
       105.5 ps against the library's 125.2 ps. Its deck takes a maximum step of 6.93 ns there. That point of its
       deck, run by ngspice 45 outside the test suite on 21 December 2026, gives 105.04 ps at that step and
       125.74 ps at a 1 ps step. At that slew a picosecond of delay is about 0.03 mV of input.
     - medium
     - None in the library, whose value is right. The item stood on signoff/pending with a reason starting with
       'tool:', and a test holds the bilinear value there to a 1 ps step. On the grids of section 12 the sf base's
       slew axis ends at 36.35 ns, and signoff 1.6c passed all 10,220 arcs items of ``make acceptance`` on
       21 December 2026, so the row was removed.
     - tests/test_engine.py (the between point against a 1 ps step, on the earlier grid's cell around it)
     - yes
   * - C8
     - The map bench cannot map the decoder where both inverters, or both four-input gates, are left out of a
       library: 5 cells stay unmapped at fs_025C_1v10, and the bench refuses fs_125C_1v10, which holds only mv_mux2i
       and mv_ebufn. A row that runs at every corner therefore ends in an error.
     - medium
     - The map rows run at the corners whose library holds an inverter and a four-input gate, read from the grid
       files by ``python -m mivolt configure``, and the tristate row at those that hold mv_ebufn. The corners left
       out stand on signoff/pending.
     - tests/test_configure.py (one inverter kept or both gone, in either order, and the driver alone)
     - yes

12 Grid reach and cap
=====================

Round 7 of the plan cut each corner's slew axis to the eighth of its last ratio step that holds the largest output
slew, raised the cap to 48 points for an interval above the bound, stated the Z pin capacitance convention and the
path's corners, and moved the peer onto the kit's 7 by 7 index. Findings 44 to 47 were raised by one review of that
change that had only the requirements and the changed plan, case C9 by the grid runs that followed it, and case
C10 by the test suite on the new grids.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - 44
     - CharLib 1.0.0 ramps its input from 0 % to 100 % over one index slew, where Mivolt's slew is the 20 % to 80 %
       time, so a point-by-point comparison would mostly measure the convention (mv_inv_wp1 at tt_n40C_1v20, 1.5 ns
       and 0.5 fF: cell_fall 310.9 ps against 452.5 ps). CharLib also runs the whole cross product of a cell's slews
       and loads.
     - medium
     - CharLib is given each slew divided by 0.6, the report states the convention, and a subset runs as one-point
       jobs.
     - the peer report's CharLib point against Mivolt's direct point at the same physical edge; the peer is not
       built
     - no
   * - 45
     - A reach rounded to three significant figures gives the corners of a section different slews, so the base,
       built on their union, roughly doubles and puts groups over its 48-point cap before any split.
     - medium
     - The reach is the first eighth of the last ratio step at or above the largest output slew, the eighths placed
       by halving as refinement places its midpoints.
     - tests/test_grid.py (the reach at an eighth, just held and just missed, moved up an eighth, the kit's seven
       slews kept, no output slew, two corners sharing their slews in both orders); the base's union in the grid
       notes of ``python -m mivolt grid SECTION``, which still grew (case C9)
     - no
   * - 46
     - A group is left out of a library on its own, so a path domain of whole cells runs the path where OpenSTA
       times no path through the decode input (mv_nand4 present without its A group at fs_125C_1v20).
     - medium
     - The path rows' corners are those whose library holds the chain's five timing groups, generated from the
       library build's plan.
     - a configure test with a corner whose library lacks one of the chain's groups; the macro path is not built
     - no
   * - 47
     - The needed release rate was derived from the whole wall time, of which 476 s is reading that does not shrink
       with the engine.
     - low
     - The reading is budgeted as its own term (goal 60 s), with the needed rate stated beside it.
     - the release bench's breakdown; not built
     - no
   * - C9
     - Each corner's reach is now one of the eighths of its last ratio step, a different one at each of the 14 new tt
       corners, and each corner refines its own last interval, so the union of a section's corner grids, on which
       its base starts, grew from 13 to 40 slews a group to 23 to 55 in tt (ss 14 to 44 to 23 to 47, ff 14 to 33
       to 20 to 46, sf 21 to 40 to 28 to 55, fs 25 to 40 to 31 to 58). The base's 48-point cap then stops the
       splits of the slow intervals that only the slowest corner needs, and eleven groups miss at four bases: the
       enable group of mv_ebufn at tt_025C_1v80 (12.97, 7.97 ns to 13.17 ns), ss_025C_1v80 (5.41) and
       ff_025C_1v80 (1.26), and eight groups at sf_025C_1v80 (up to 5.50), both inverters among them.
     - high
     - None within the plan, whose half-bound rule at a base runs to 48 points. A trial that refined the tt base's
       mv_ebufn from its written grid with a 64-point cap (``grid.refine`` with a limit of 64, called from a script
       outside the repository, 17,952 points in 977 s on 2 workers, 21 December 2026) took the enable group from
       12.97 to 0.39 of the bound on 62 slews, so a base cap above the union closes the tt case. The groups are left out of the base libraries and stand on
       signoff/pending with their errors.
     - ``python -m mivolt grid SECTION`` on 21 December 2026, the base notes in grids/SECTION
     - no
   * - C10
     - The step rule sample of the engine test takes the last slew of each group's grid. At the tt base the enable
       group of mv_ebufn now ends at 13.1706 ns, and there the 1 ps reference by Gear's method stops on 'timestep too
       small' at the third corner of the ramp (TE_B falling, A = 1, 39.6 fF), while the library's deck of the same
       points runs.
     - low
     - The reference runs there since D10, within the engine's bound.
     - tests/test_engine.py (the reference at the last enable slew of the tt base)
     - yes

13 Device law
=============

The device law was built with two changes to the plan of architecture section 8: g is measured by a relaxed fit and
held before the other six parameters are fitted, and the law is also judged at unseen points added after the method
was fixed. Findings 48 to 58 were raised by one review of the changed plan that had only the requirements and the
datasheet's section 10, and each was checked against the code before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Closed
   * - 48
     - The fit method was chosen among about ten variants with the held-out and crossover figures in view, so the
       held-out worst (4.75 % for pfet_01v8 in sf) is a selection figure and cannot be called held out in full.
     - high
     - The method is frozen, and a set of unseen points (the band's midpoints at -25, 10, 40, 60, 90 and 110 C,
       never swept before) is simulated by the report and the bench and gated at 5 % (fit.unseen_error_pct). The
       datasheet calls the held-out worst a selection figure. Worst unseen error 4.76 % (``python -m mivolt law``,
       21 December 2026).
     - tests/test_law.py (unseen points off every fitted point, unseen bound at 4.99 % and 5.01 %);
       ``unseen`` row of signoff/cells_ci.toml
     - yes
   * - 49
     - A section whose fit misses is left out of the rows, so a slip of nfet_01v8 in ff past 20 mV would leave
       signoff green, and the section's other written fit goes unjudged.
     - high
     - A fit that misses is left out and listed by name, as the mission asks of a model that misses, and
       ``python -m mivolt pending`` now fails CI unless each fit that is not written stands on signoff/pending. The
       other device of such a section is judged only by the test suite's run of the whole fit, not by signoff.
     - tests/test_report.py (unlisted fit fails the command, other device or crossover row does not count)
     - yes
   * - 50
     - CI's corners hold the tt and ss sections only, so ff, sf and fs are never judged by signoff in CI.
     - medium
     - None in signoff, because a bench runs at a configuration's corners. The test suite runs the whole fit in
       all five sections in CI and compares its report and parameters with the committed ones, and make acceptance
       judges all five with signoff. The rows name their corners.
     - tests/test_law.py (committed report and parameters are what the command writes); signoff/cells.toml
     - yes
   * - 51
     - The five pfet crossover rows on signoff/pending look like crossover gates, and in tt, ff and sf ngspice has no
       crossing up to 3.50 V.
     - medium
     - The rows say they are reported, not gated, that the pfet's own checks are met, and that ngspice finds none up
       to 3.50 V where it finds none. Their keys name no gated figure.
     - ``python -m mivolt pending``; tests/test_law.py (row text)
     - yes
   * - 52
     - The pfet's ss crossing could not be reproduced (2.9385 V against 2.978 V).
     - medium
     - None to the figure. The review's deck ran without the kit's ngspice set-up (``set ngbehavior=hsa``), and a
       single point at 2.90 V with it gives the sweep's currents exactly. The datasheet now gives the instance line,
       the rail, the current read and the set-up.
     - single-point decks outside the test suite, 21 December 2026
     - yes
   * - 53
     - Tests just past each bound, a garbled or missing point, the worst point in both orders, the worked example
       and the fault patches with their first lines were not in the plan.
     - medium
     - None needed in the code, where they stand. The datasheet names them.
     - tests/test_law.py, tests/faults/law_delta_sign.patch, tests/faults/law_crossover_exchange.patch
     - yes
   * - 54
     - A refused echo or failed run could leave a cached or default figure.
     - medium
     - None needed. A deck that fails is not cached, and the bench exits non-zero and prints no figure on any
       failed deck, refused point or missing fit. A missing ngspice now gives its own message.
     - tests/test_law.py (bench without ngspice, without a corner, without a section's fit; garbled and missing
       points)
     - yes
   * - 55
     - If reports/thresholds.txt were written again, a bench that read it would replay other voltages.
     - low
     - None needed. The bench reads the threshold stored with each fit in reports/device_law.toml.
     - tests/test_law.py (playback holds exactly the held-out points of the stored threshold)
     - yes
   * - 56
     - The worked example gives +0.45 mV with θnom = 298.15 K and 0.0 mV with 298 K.
     - low
     - None needed. The bench passes the example's 298 K to the one closed-form function that the report and bench
       share, and the exchange patch moves that same function.
     - tests/test_law.py (worked example, default θnom)
     - yes
   * - 57
     - The 16-norm stage was not pinned down, so two builds could land on either side of a thin margin.
     - low
     - The datasheet names lmfit's least_squares, the residual (r / 0.05)^8 and the start from the first stage.
     - tests/test_law.py (committed parameters are what the command writes)
     - yes
   * - 58
     - The figures of the fits that were tried come from scripts outside the repository, and section 8 of the
       architecture still describes the joint fit of g.
     - low
     - None. The tried fits are a study, not part of the product, and the datasheet names them as run outside the
       repository. The architecture is not kept in this repository, and the datasheet states the change.
     - none
     - no

14 Step-response derate
=======================

The step part of the derating was built with choices that the plan left open: the training points off the corner
list, α, Vt, δ and θk calibrated with m and g held at the device law's, and a domain rule on training and left-out
errors. Findings 59 to 66 were raised by one review that had only the requirements and the datasheet's section 11,
and which ran the eleven unseen tt corners again in ngspice. Each was checked against the code before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Built
   * - 59
     - Nothing held the rule, the bound or the domain once the unseen figures were known, so limits raised to 1.15
       after mv_mux2i S_positive fall measured 1.02 would pass every check.
     - medium
     - The datasheet states the freeze, and a test holds both limits, the bound and a hash of the tt domain as
       committed before phase two.
     - tests/test_derate.py (domain and bound fixed before phase two)
     - yes
   * - 60
     - The section gave no CI time and no whole sign-off run with the separable fault judged.
     - medium
     - The clean-clone CI run judges the ``[[fault]]`` entry, and its time is given in the closing note and in
       section 12 of the datasheet.
     - ``.ci/run`` on a clean clone
     - yes
   * - 61
     - The hand-calculated Der called the unpatched function, so it passed under the separable fault, and the report
       left out m and g, so Der could not be worked from it.
     - medium
     - The report prints m and g. The test computes Der from the printed parameters as 2.2623, holds the model's own
       value to it, and shows that the patched model moves it by 8 %.
     - tests/test_derate.py (Der from the printed parameters, separable fault)
     - yes
   * - 62
     - The proof test asked for a law miss at one load only, and never showed that one Der for every load fails.
     - low
     - The test asks for a miss of more than 12 % at every load and shows that the best load-independent Der misses
       the bound.
     - tests/test_derate.py (proof on the sf inverter)
     - yes
   * - 63
     - ``python -m mivolt pending`` checked only that an outside edge's key was listed, not that its row gave the
       model's error.
     - low
     - The row must give a figure at every unseen corner of the domain, and the datasheet gives the key's form.
     - tests/test_derate.py (an outside edge listed without its figures)
     - yes
   * - 64
     - The fit accepted a point that is neither a training point nor unseen (tt_050C_1v25).
     - low
     - The fit refuses any point outside its training plan.
     - tests/test_derate.py (a point outside the training plan)
     - yes
   * - 65
     - The bench judged only the entries that the model holds, so a model with an edge dropped read 0.686 instead of
       0.765 at tt_n40C_1v10.
     - low
     - The bench fails when a simulated step response has no model entry. CI also rebuilds the model.
     - tests/test_derate.py (a model without an entry that was simulated)
     - yes
   * - 66
     - If ``[[rebuilt]]`` compares text, a change in the last printed digit of one delay moves a parameter in its
       eighth digit and fails CI with an unchanged model.
     - low
     - None. CI rebuilds with the same ngspice build, the same decks and the same fit, which give the same bytes,
       and a failure there would show a changed input rather than be waived.
     - ``.ci/run`` on a clean clone
     - yes
