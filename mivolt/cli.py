# ----------------------------------------------------------------------------
# cli.py
# Command line of python -m mivolt
# ----------------------------------------------------------------------------

import argparse
import sys
import time

from . import bench, cells, characterize, configure, corners, derate, devicelaw, grid, law, liberty, release, report, spice, study, survey, tristate, twins
from .cells import ROOT
from .kit import Kit, KitError

DEFAULT_CORNER = "tt_n40C_1v10"


class UsageError(Exception):
    pass


# --- library ---------------------------------------------------------------------

def build_libraries(kit, targets, chosen, runner, cell_set="cells"):
    """{corner: (path or None, [errors], {(cell, group key): midpoint error}, {(cell, group key): run error})}.

    Every corner runs in one pool. A group past the bound between grid points is left out, and a cell whose every
    group is left out goes whole. A group whose deck failed is left out of a library that is still written.
    Twins read their own grids and the header of their corner's shipped library, and keep the kit's slew range.
    """
    twin = cell_set == "twins"
    jobs, left = [], {}
    for corner in targets:
        corner_grid = twins.load(kit, corner, chosen) if twin else grid.load(corner, chosen)
        left[corner] = grid.misses(corner_grid, chosen)
        if planned := grid.job(corner, corner_grid, chosen):
            jobs.append(planned)
    tables, errors = characterize.characterize(kit, jobs, runner, label=", ".join(corner.name for corner in targets))
    built = {}
    for corner in targets:
        if corner not in tables:
            built[corner] = (None, [f"every cell misses the bound between grid points at {corner.name}"], left[corner], {})
        elif errors[corner]:
            built[corner] = (None, errors[corner], left[corner], {})
        else:
            entries = [tables[corner][cell.name] for cell in chosen if cell.name in tables[corner]]
            command = f"python -m mivolt {'twins' if twin else 'library'} {corner.name}"
            text = liberty.render(kit, cell_set, corner, entries, command,
                                  header=kit.header(corner.name) if twin else None, closed=not twin)
            failed = {(entry.cell.name, key): error for entry in entries for key, error in entry.failed.items()}
            built[corner] = (liberty.write(liberty.library_path(runner.build, cell_set, corner), text), [], left[corner], failed)
    return built


def report_built(built, chosen):
    """Print what each corner wrote and left out; 1 if any corner wrote nothing or any deck failed."""
    groups = {cell.name: len(cell.groups) for cell in chosen}
    failed = False
    for corner, (path, errors, left, broken) in built.items():
        for (name, key), error in broken.items():
            print(f"error: {error}", file=sys.stderr)
            print(f"{corner.name}: {name} {key} left out, its deck failed; list it as mivolt:arc:{name}/{key}/{corner.name}",
                  file=sys.stderr)
            failed = True
        for name in sorted({name for name, _ in left}):
            missed = [(key, value) for (cell, key), value in left.items() if cell == name]
            whole = len(missed) == groups[name]
            for key, value in missed:
                print(f"{corner.name}: {name} {key} left out, its grid midpoints reach {grid.share(value)} of the 5 % or 2 ps bound",
                      file=sys.stderr)
            print(f"{corner.name}: list it as " + (f"NAME:liberty:{name}/{corner.name}/present" if whole else
                  f"mivolt:arc:{name}/" + "+".join(key for key, _ in missed) + f"/{corner.name}"), file=sys.stderr)
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        if errors:
            print(f"{corner.name}: no library written; earlier results are kept", file=sys.stderr)
            failed = True
        else:
            print(f"{corner.name}: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 1 if failed else 0


def library_command(arguments):
    kit = Kit()
    chosen = cells.chosen(arguments.cells)
    runner = spice.Runner(arguments.build, arguments.jobs)
    if sum((arguments.ci, bool(arguments.sections), arguments.acceptance)) > 1:
        raise UsageError("give one of --ci, --section and --acceptance")
    if arguments.acceptance:
        arguments.sections = configure.ACCEPTANCE_SECTIONS
    if arguments.sections:
        targets = [corner for section in dict.fromkeys(arguments.sections) for corner in grid.written_corners(kit, section)]
        targets += [corners.parse(name) for name in arguments.corners if corners.parse(name) not in targets]
    else:
        targets = [corners.parse(name) for name in (configure.CI_CORNERS if arguments.ci else arguments.corners or [DEFAULT_CORNER])]
    allowed = set(corners.simulated(kit))
    if outside := [corner.name for corner in targets if corner not in allowed]:
        raise UsageError(f"{', '.join(outside)} is no corner of the set (python -m mivolt corners lists it)")
    began = time.monotonic()
    built = build_libraries(kit, targets, chosen, runner)
    seconds = time.monotonic() - began
    code = report_built(built, chosen)
    # cache hits are not counted
    rate = f", {bench.rate(runner.points, seconds, runner.jobs):.1f} points per core-second" if runner.points else ""
    print(f"{len(targets)} corners: {runner.points} points simulated in {seconds:.0f} s on {runner.jobs} workers{rate}")
    return code


def twins_command(arguments):
    kit = Kit()
    chosen = twins.chosen(kit, arguments.cells)
    if sum((bool(arguments.corners), arguments.ci, arguments.all)) != 1:
        raise UsageError("name the shipped corners, or give --ci or --all, one of the three")
    names = twins.CI_CORNERS if arguments.ci else list(kit.shipped) if arguments.all else arguments.corners
    targets = [twins.shipped_corner(kit, name) for name in names]
    runner = spice.Runner(arguments.build, arguments.jobs)
    return report_built(build_libraries(kit, targets, chosen, runner, "twins"), chosen)


# --- corners ------------------------------------------------------------------------

def corners_command(arguments):
    kit = Kit(arguments.kit)
    dropped = corners.shipped(kit)
    fresh = corners.new(kit)
    print(f"{len(fresh)} new corners; shipped by kit {kit.name} and dropped: {', '.join(corner.name for corner in dropped)}")
    for corner in fresh:
        print(corner.name)
    return 0


# --- Entry -----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python -m mivolt", description="Liberty corner libraries of the Mivolt cells")
    commands = top.add_subparsers(dest="command", required=True)

    library = commands.add_parser("library", help="characterise corners and write their libraries")
    library.add_argument("corners", nargs="*", help=f"corner names (default {DEFAULT_CORNER})")
    library.add_argument("--ci", action="store_true", help=f"the CI corners: {', '.join(configure.CI_CORNERS)}")
    library.add_argument("--section", dest="sections", nargs="+", choices=corners.PROCESSES,
                         help="every new corner of these sections, and the tt base with tt")
    library.add_argument("--acceptance", action="store_true",
                         help="every corner that signoff/cells.toml gives a lib, and the tt base")
    library.add_argument("--cells", nargs="+", help="own cells (default: every characterised cell)")
    library.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    library.add_argument("--build", default=ROOT / "build", help="build folder")
    library.set_defaults(handler=library_command)

    shipped = commands.add_parser("twins", help="characterise the kit's twins at shipped corners and write their libraries")
    shipped.add_argument("corners", nargs="*", help="shipped corner names")
    shipped.add_argument("--ci", action="store_true", help="the corners of signoff/twins_ci.toml")
    shipped.add_argument("--all", action="store_true", help="every corner that the kit ships")
    shipped.add_argument("--cells", nargs="+", help=f"twins (default: {', '.join(twins.SURVEYED)})")
    shipped.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    shipped.add_argument("--build", default=ROOT / "build", help="build folder")
    shipped.set_defaults(handler=twins_command)

    listing = commands.add_parser("corners", help="list the new corners")
    listing.add_argument("--kit", help="kit name under $PDK_ROOT (default $PDK)")
    listing.set_defaults(handler=corners_command)

    grid.add_parser(commands, twins.grid_command)
    devicelaw.add_parser(commands)
    law.add_parser(commands)
    derate.add_parser(commands)
    report.add_parsers(commands)
    benches = bench.add_parser(commands)
    survey.add_parser(commands)
    study.add_parser(commands)
    configure.add_parser(commands)
    release.add_parser(commands, build_libraries)
    release.add_bench_parser(benches, build_libraries)
    derate.add_bench_parser(benches)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, UsageError, cells.CellError, corners.CornerError, grid.GridError, spice.SpiceError,
            liberty.LibertyError, characterize.CharacterizeError, report.PendingError, bench.BenchError, twins.TwinError,
            survey.SurveyError, tristate.TristateError, study.StudyError, configure.ConfigureError,
            release.ReleaseError, law.LawError, derate.DerateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
