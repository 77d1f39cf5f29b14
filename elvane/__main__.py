import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import build, liberty, picture, quantizer
from .characterise import CharacteriseError, characterise
from .views import CORNERS
from .report import budget_table, cells_page
from . import rules as kit_rules
from .place import PlacementError
from .route import RoutingError
from .rules import RuleError
from .schematic import SchematicError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elvane")
    commands = parser.add_subparsers(dest="command", required=True)
    for command, text in (("cells", "place, route and draw the slices"), ("solve", "place and route the slices"),
                          ("draw", "draw the solved slices into GDS, LEF and reports")):
        parser_of = commands.add_parser(command, help=text)
        parser_of.add_argument("names", nargs="*")
    running = commands.add_parser("characterise", help="simulate the extracted slices into build/char")
    running.add_argument("names", nargs="*")
    running.add_argument("--corners", default=",".join(CORNERS))
    running.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    commands.add_parser("liberty", help="write build/lib and build/verilog from build/char")
    writing = commands.add_parser("benches", help="write the quantizer benches")
    writing.add_argument("folder", nargs="?", default="benches")
    kit = commands.add_parser("quantizer", help="run the quantizer benches on the kit neighbours into build/quantizer")
    kit.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    commands.add_parser("study", help="print doc/quantizer.md from the sign-off's report and the kit runs")
    commands.add_parser("plots", help="draw each slice's transfer curve and decision steps into build/quantizer/png")
    commands.add_parser("report", help="print doc/cells.md from the build reports")
    commands.add_parser("budget", help="print each slice's generation time on one core against its budget")
    drawing = commands.add_parser("pictures", help="draw each slice from its GDS into build/png")
    drawing.add_argument("names", nargs="*")
    arguments = parser.parse_args(argv)

    if arguments.command in ("cells", "solve", "draw"):
        try:
            rules = kit_rules.load()
            for name in arguments.names or list(build.cell_table()):
                if arguments.command in ("cells", "solve"):
                    solution = build.solve(name, rules=rules)
                    build.write_solution(name, solution)
                    report = solution["report"]
                    print(f"{name}: {report['width_nm'] / 1000:.2f} um, candidate {report['candidate'] + 1} "
                          f"of {report['candidates_tried']}, routing " + ", ".join(f"{stage['stage']} {stage['status']}" for stage in report["routing"])
                          + f", {report['cpu_seconds']} s")
                if arguments.command in ("cells", "draw"):
                    solution = build.read_solution(name)
                    cell = build.draw(name, solution, rules=rules)
                    build.write_views(name, cell, solution, rules)
        except (build.BuildError, PlacementError, RoutingError, RuleError, SchematicError) as error:
            print(f"elvane: {error}", file=sys.stderr)
            return 1
    if arguments.command in ("characterise", "liberty"):
        table = build.cell_table()
        try:
            if arguments.command == "characterise":
                started = time.time()
                written = characterise(table, arguments.names or list(table), arguments.corners.split(","),
                                       workers=arguments.jobs)
                seconds = sum(json.loads(path.read_text())["cpu_seconds"] for path in written)
                print(f"characterised {len(written)} cells and corners: {seconds:.1f} s of ngspice CPU time, "
                      f"{time.time() - started:.1f} s wall with {arguments.jobs} runs at once")
            else:
                liberty.write_all(table)
        except CharacteriseError as error:
            print(f"elvane: {error}", file=sys.stderr)
            return 1
    if arguments.command == "benches":
        quantizer.write_benches(folder=arguments.folder)
    if arguments.command in ("quantizer", "study", "plots"):
        try:
            if arguments.command == "quantizer":
                quantizer.run_kit(workers=arguments.jobs)
            elif arguments.command == "study":
                sys.stdout.write(quantizer.study_page())
            else:
                quantizer.plots()
        except quantizer.QuantizerError as error:
            print(f"elvane: {error}", file=sys.stderr)
            return 1
    if arguments.command == "report":
        sys.stdout.write(cells_page(build.cell_table()))
    if arguments.command == "budget":
        sys.stdout.write(budget_table(build.cell_table()))
    if arguments.command == "pictures":
        rules = kit_rules.load()
        Path("build/png").mkdir(parents=True, exist_ok=True)
        for name in arguments.names or list(build.cell_table()):
            picture.draw(Path("build/gds") / f"{name}.gds", Path("build/png") / f"{name}.png", rules)
    return 0


if __name__ == "__main__":
    sys.exit(main())
