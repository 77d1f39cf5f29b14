import argparse
import os
import sys
import time
from pathlib import Path

from . import build, compare, files, liberty, picture, quantizer, results
from .characterise import CharacteriseError, characterise
from .command import Parser
from .extraction import ExtractionError
from .lef import AntennaError, CoverError
from .picture import PictureError
from .views import CORNERS
from .report import ReportError, budget_table, cells_page
from . import rules as kit_rules
from .place import PlacementError
from .route import RoutingError
from .rules import RuleError
from .schematic import SchematicError

# faults of the input or the setting; anything else is a fault of ours and keeps its traceback
REFUSED = (AntennaError, build.BuildError, CharacteriseError, CoverError, compare.CompareError, ExtractionError,
           files.WriteError, PictureError, PlacementError, quantizer.QuantizerError, ReportError, RoutingError, RuleError,
           SchematicError)


def count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is no count of runs")
    return int(text)


def page(text, output):
    if output:
        files.write_text(output, text)
    else:
        sys.stdout.write(text)


def cpu_seconds(written, error):
    return sum(results.read_figures(path, error, "run it again")["cpu_seconds"] for path in written)


def main(argv=None):
    parser = Parser(prog="elvane")
    commands = parser.add_subparsers(dest="command", required=True)
    for command, text in (("cells", "place, route and draw the slices"), ("solve", "place and route the slices"),
                          ("draw", "draw the solved slices into GDS, LEF and reports")):
        parser_of = commands.add_parser(command, help=text)
        parser_of.add_argument("names", nargs="*")
    listing = commands.add_parser("cell-list", help="write the makefile that names the slices of cells/cells.toml")
    listing.add_argument("output", type=Path)
    running = commands.add_parser("characterise", help="simulate the extracted slices into build/char")
    running.add_argument("names", nargs="*")
    running.add_argument("--corners", default=",".join(CORNERS))
    running.add_argument("-j", "--jobs", type=count, default=os.cpu_count())
    commands.add_parser("liberty", help="write build/lib and build/verilog from build/char")
    kit_cells = commands.add_parser("kit", help="extract the kit neighbours and characterise them into build/compare/char")
    kit_cells.add_argument("-j", "--jobs", type=count, default=os.cpu_count())
    comparing = commands.add_parser("compare", help="print doc/kit_comparison.md from build/char and build/compare/char")
    comparing.add_argument("-o", "--output", type=Path, help="write the page to this file instead")
    writing = commands.add_parser("benches", help="write the quantizer benches")
    writing.add_argument("folder", nargs="?", default="benches")
    kit = commands.add_parser("quantizer", help="run the quantizer benches on the kit neighbours into build/quantizer")
    kit.add_argument("-j", "--jobs", type=count, default=os.cpu_count())
    study = commands.add_parser("study", help="print doc/quantizer.md from the sign-off's report and the kit runs")
    study.add_argument("-o", "--output", type=Path, help="write the page to this file instead")
    commands.add_parser("plots", help="draw each slice's transfer curve and decision steps into build/quantizer/png")
    report = commands.add_parser("report", help="print doc/cells.md from the build reports")
    report.add_argument("-o", "--output", type=Path, help="write the page to this file instead")
    commands.add_parser("budget", help="print each slice's generation time on one core against its budget")
    drawing = commands.add_parser("pictures", help="draw each slice from its GDS into build/png")
    drawing.add_argument("names", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except REFUSED as error:
        print(f"elvane: {error}", file=sys.stderr)
        return 1
    return 0


def run(arguments):
    command = arguments.command
    if command == "benches":
        quantizer.write_benches(folder=arguments.folder)
        return
    if command in ("quantizer", "study", "plots"):
        if command == "quantizer":
            quantizer.run_kit(workers=arguments.jobs)
        elif command == "study":
            page(quantizer.study_page(), arguments.output)
        else:
            quantizer.plots()
        return

    table = build.cell_table()
    names = build.chosen(table, getattr(arguments, "names", []))
    if command == "cell-list":
        files.make_folder(arguments.output.parent)
        build.cell_list(table, arguments.output)
        return
    if command in ("cells", "solve", "draw"):
        rules = kit_rules.load()
        for name in names:
            if command in ("cells", "solve"):
                solution = build.solve(name, rules=rules)
                build.write_solution(name, solution)
                report = solution["report"]
                print(f"{name}: {report['width_nm'] / 1000:.2f} um, candidate {report['candidate'] + 1} "
                      f"of {report['candidates_tried']}, routing " + ", ".join(f"{stage['stage']} {stage['status']}" for stage in report["routing"])
                      + f", {report['cpu_seconds']} s")
            if command in ("cells", "draw"):
                solution = build.read_solution(name)
                cell = build.draw(name, solution, rules=rules)
                build.write_views(name, cell, solution, rules)
    elif command == "characterise":
        started = time.time()
        written = characterise(table, names, arguments.corners.split(","), workers=arguments.jobs)
        seconds = cpu_seconds(written, CharacteriseError)
        print(f"characterised {len(written)} cells and corners: {seconds:.1f} s of ngspice CPU time, "
              f"{time.time() - started:.1f} s wall with {arguments.jobs} runs at once")
    elif command == "liberty":
        liberty.write_all(table)
    elif command == "kit":
        started = time.time()
        written = compare.run(table, workers=arguments.jobs)
        seconds = cpu_seconds(written, compare.CompareError)
        print(f"characterised {len(written)} kit cells and corners: {seconds:.1f} s of ngspice CPU time, "
              f"{time.time() - started:.1f} s wall with {arguments.jobs} runs at once")
    elif command == "compare":
        page(compare.page(table), arguments.output)
    elif command == "report":
        page(cells_page(table), arguments.output)
    elif command == "budget":
        sys.stdout.write(budget_table(table))
    elif command == "pictures":
        pictures = {name: (Path("build/gds") / f"{name}.gds", Path("build/png") / f"{name}.png") for name in names}
        for gds, _ in pictures.values():
            if not gds.is_file():
                raise build.BuildError(f"{gds} is missing; run make cells")
        rules = kit_rules.load()
        files.make_folder("build/png")
        for gds, png in pictures.values():
            picture.draw(gds, png, rules)


if __name__ == "__main__":
    sys.exit(main())
