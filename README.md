# Mivolt

Mivolt writes Liberty corner libraries for the boundary logic of an SRAM-style macro on sky130: two inverters, a
four-input NAND and NOR, an inverting 2:1 mux and a tri-state driver, at supplies from 1.80 V down to 1.10 V and at
-40, 25 and 125 C in every process section. Every number in a library comes from the project's own ngspice 45 runs
on the kit's combined device models. The design is described in doc/datasheet.rst, and the cells, arcs and corners
that are not built yet are listed in signoff/pending.

## 1 Set-up

The machine needs Python 3.11, ngspice 45, OpenSTA (sta), Yosys, Icarus Verilog and the sky130A kit under
$PDK_ROOT. Each command below creates the virtual environment .venv and installs the package on first use.

Write the default corner library (the six own cells at tt_n40C_1v10) to
build/lib/cells/tt_n40C_1v10/mivolt_cells_tt_n40C_1v10.lib:

    make lib

Run the tests:

    make test

## 2 Sign-off

Mivolt needs the `signoff` command, which re-simulates every written library in ngspice and reads it with OpenSTA
and Yosys. Its last line is the verdict, and only SIGNOFF PASS is signed off. CI builds the own and the twin
libraries of the CI corners and the step derate model (`make derate-model`, phase one of `derate steps` into
build/derate) afresh and runs signoff/cells_ci.toml and signoff/twins_ci.toml whole:

    bash .ci/run

`make acceptance` builds all 72 new corners of the own cells with the tt base in one pool, and the twins at all
sixteen shipped corners, and runs signoff/cells.toml and signoff/twins.toml whole. `make release` builds the same
libraries, runs `signoff run --release` and writes every library and a manifest to build/release/. It refuses,
naming the rows, while signoff/pending holds a row. `python -m mivolt bench release` times the same build from an
empty cache. `make survey` runs signoff/twin_survey.toml on the twin libraries and writes the kit medians and error
histograms to reports/twin_survey.md.

## 3 Commands

The package is run as `python -m mivolt` from the virtual environment.

| Command                          | Action                                                                    |
|----------------------------------|---------------------------------------------------------------------------|
| `library [CORNER ...]`           | characterise corners and write their libraries (default tt_n40C_1v10)     |
| `library --ci`                   | the four corners of signoff/cells_ci.toml                                 |
| `library --section SECTION ...`  | every new corner of the sections (and the tt base with tt), in one pool   |
| `configure`                      | write signoff/cells_ci.toml and signoff/cells.toml from one template      |
| `release`                        | every corner signed off with --release into build/release/, or refused    |
| `corner-table`                   | the datasheet's corner table from the grids and signoff's reports         |
| `grid SECTION`                   | extend and refine the index grid of every corner of a section into grids/ |
| `grid twins [--corners ...]`     | refine the kit's index of each twin at the shipped corners                |
| `twins [CORNER ...]`             | the kit's twins at shipped corners, or `--ci` or `--all`, into build/lib/ |
| `survey [--plot]`                | kit medians and error histograms of the twins from signoff's report       |
| `corners`                        | list the 72 new corners and the shipped ones that are dropped             |
| `threshold`                      | constant-current thresholds of the three devices in every section         |
| `law`                            | fit the device law in every section into reports/device_law.md and .toml  |
| `bench points`                   | whole corners from an empty cache: points per core-second, cost a cell    |
| `bench release`                  | the release build from an empty cache: wall time, points per core-second  |
| `bench map [--library LIB]`      | map paths/decoder.v onto a library, count its cells, time it in OpenSTA   |
| `bench tristate [--set twins]`   | Z capacitance of a library against a second simulation                    |
| `bench enable --point ...`       | the enable tables of mv_ebufn against a deck that starts settled          |
| `bench law`                      | the device law's held-out points and crossings simulated again            |
| `derate steps --phase 1\|2`      | step derate: training runs, model and domain; then the unseen corners     |
| `bench derate`                   | the step derate at an unseen corner against direct step responses         |
| `study disable --phase 1\|2`     | the disable definition against the kit's ebufn_2 tables, in two phases    |
| `pending`                        | check signoff/pending: rows, accuracy gates, corners with no lib listed   |

Every command takes `-j` for the number of worker processes where it runs ngspice (default: one a core).

## 4 Packages

The package depends on numpy, scipy, lmfit, pandas, liberty-parser, jinja2, tqdm, matplotlib and pytest, all
installed from PyPI by name.
