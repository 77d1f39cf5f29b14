import argparse
import sys

from . import build, views
from . import rules as kit_rules
from .rules import RuleError
from .schematic import SchematicError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elvane")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("cells", help="place, route and write the slices")
    making.add_argument("names", nargs="*")
    commands.add_parser("views", help="write the Verilog models and the function Liberty files")
    arguments = parser.parse_args(argv)

    if arguments.command == "cells":
        try:
            rules = kit_rules.load()
            names = arguments.names or list(build.cell_table())
            for name in names:
                cell, report = build.generate(name, rules=rules)
                build.write_views(name, cell, report, rules)
                print(f"{name}: {report['width_nm'] / 1000:.2f} um, candidate {report['candidate']}, "
                      f"wire {report['wire_length_nm']}")
        except (build.BuildError, RuleError, SchematicError) as error:
            print(f"elvane: {error}", file=sys.stderr)
            return 1
    if arguments.command == "views":
        views.write_all(build.cell_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
