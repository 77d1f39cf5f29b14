import argparse
import sys
from pathlib import Path

from . import build, picture, views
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
    commands.add_parser("views", help="write the Verilog models and the function Liberty files")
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
    if arguments.command == "views":
        views.write_all(build.cell_table())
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
