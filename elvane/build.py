import json
import re
import time
import tomllib
from dataclasses import replace
from pathlib import Path

from . import devices, files, layout, lef, place, route
from .place import PlacementError
from . import rules as kit_rules
from . import schematic as schematics
from . import template as templates

COMMAND = "make cells"
CANDIDATES = 12
EXTRA_SITES = 3
PLACEMENT_LIMITS = {"width": 20.0, "wiring": 5.0, "order": 5.0, "flips": 5.0, "spread": 5.0}
ROUTING_LIMITS = {"first": 30.0, "polish": 0.5, "whole": 2.0}
CELL_KEYS = ("neighbour", "function", "three_state", "footprint", "max_load")      # each cell's entry in cells/cells.toml
CELL_NAME = r"elv_[a-z0-9_]+"
SOLUTION_KEYS = ("placement", "used", "wire_length", "report")
PLACEMENT_KEYS = ("cell", "width", "gate_length", "columns", "xs", "flips", "gaps", "spread")


class BuildError(Exception):
    pass


def cell_table(root="."):
    """The cells of cells/cells.toml, each held to the shape that the views read."""
    path = Path(root) / "cells" / "cells.toml"
    if not path.is_file():
        raise BuildError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except ValueError as error:
        raise BuildError(f"{path}: {error}") from None
    if not table:
        raise BuildError(f"{path} names no cell")
    for name, entry in table.items():
        if not re.fullmatch(CELL_NAME, name):
            raise BuildError(f"{path}: {name!r} is no slice name (elv_ and then lower-case letters, digits and underscores)")
        if not isinstance(entry, dict):
            raise BuildError(f"{path}: {name} is not a table")
        unknown = [key for key in entry if key not in CELL_KEYS]
        if unknown:
            raise BuildError(f"{path}: {name} has the unknown key {unknown[0]} (known: {', '.join(CELL_KEYS)})")
        schematic = Path(root) / "cells" / f"{name}.spice"
        if not schematic.is_file():
            raise BuildError(f"{path}: {name} has no schematic {schematic}")
        if not isinstance(entry.get("neighbour"), str):
            raise BuildError(f"{path}: {name} names no kit neighbour")
        functions, enables = entry.get("function"), entry.get("three_state", {})
        if not isinstance(functions, dict) or not functions:
            raise BuildError(f"{path}: {name} has no function table")
        if not isinstance(enables, dict):
            raise BuildError(f"{path}: {name} gives a three_state that is no table")
        for key, texts in (("function", functions), ("three_state", enables)):
            for output, text in texts.items():
                if not isinstance(text, str):
                    raise BuildError(f"{path}: {name} gives the {key} of {output} as {text!r}, which is no text")
        for output in enables:
            if output not in functions:
                raise BuildError(f"{path}: {name} gives a three_state for {output}, which has no function")
    return table


def chosen(table, names):
    """The cells named on a command line, or every cell of the table."""
    for name in names:
        if name not in table:
            raise BuildError(f"{name} is not in cells/cells.toml")
    return list(names) or list(table)


def solve(name, root=".", rules=None, template=None, candidates=CANDIDATES, trace=None):
    """Place and route one slice; the solution names the placement and every element used."""
    started = time.process_time()
    root = Path(root)
    rules = rules or kit_rules.load()
    template = template or templates.sg13g2_core(rules)
    schematic = schematics.parse(root / "cells" / f"{name}.spice", name, rules)
    check_fingers(schematic, template, rules)
    tried = []
    seen = {}
    least = None
    for extra in range(EXTRA_SITES + 1):
        sites = None if least is None else least + extra
        model = place.PlacementModel(schematic, template, rules, sites=sites)
        for index in range(candidates):
            mark = time.process_time()
            placement, stages = model.next_candidate(PLACEMENT_LIMITS)
            if placement is None:
                tried.append({"exhausted": model.fixed_sites and model.fixed_sites * template.site, "placement": stages,
                              "cpu_seconds": round(time.process_time() - mark, 1)})
                break
            if least is None:
                least = placement.width // template.site
                model.fixed_sites = least
            signature = layout_signature(placement, schematic)
            number = sum(1 for entry in tried if "candidate" in entry)
            if signature in seen:
                tried.append({"candidate": number, "same as": seen[signature], "cpu_seconds": round(time.process_time() - mark, 1)})
                continue
            seen[signature] = number
            frame = devices.build_frame(placement, template, rules)
            routing_model = route.RoutingModel(schematic, placement, frame, template, rules)
            routing, routing_stages = routing_model.solve(ROUTING_LIMITS)
            tried.append({"candidate": number, "width": placement.width, "placement": stages, "routing": routing_stages,
                          "cpu_seconds": round(time.process_time() - mark, 1)})
            if trace:
                trace(f"{name} candidate {number}: {placement.width} nm, spread {placement.spread}, "
                      f"{[[slot[k].name if slot[k] else '-' for k in 'np'] for slot in placement.columns]}, "
                      f"routing {[(s['stage'], s['status'], s.get('objective')) for s in routing_stages]}")
            if routing is not None:
                report = make_report(schematic, placement, frame, routing, tried, routing_model)
                report["cpu_seconds"] = round(time.process_time() - started, 1)
                return {"placement": place.to_record(placement),
                        "used": [[list(key), net] for key, net in sorted(routing.used.items(), key=repr)],
                        "wire_length": routing.wire_length,
                        "report": report}
        if least is None:
            break
    groups = "; ".join(f"candidate {t['candidate']} at {t['width']} nm: " + ", ".join(f"{s['stage']} {s['status']}" for s in t["routing"])
                       for t in tried if "routing" in t)
    count = sum(1 for entry in tried if "candidate" in entry)
    raise BuildError(f"{name}: no placement of the {count} tried could be routed ({groups})")


def check_fingers(schematic, template, rules):
    """Every finger must hold a row of diffusion contacts, which the kit's least width does not ensure."""
    for finger in place.fingers_of(schematic, template)[0]:
        def holds(width):
            low, high = devices.finger_span(replace(finger, width=width), template)
            return bool(devices.contact_rows_in(low, high, template, rules))

        if holds(finger.width):
            continue
        row = "NMOS" if finger.kind == "n" else "PMOS"
        least = next((width for width in range(finger.width, template.finger_max(finger.kind) + 5, 5) if holds(width)), None)
        reason = f"narrower than the {least} nm that hold" if least else "and no finger holds"
        raise PlacementError(f"{schematic.name}: {finger.device} has fingers of {finger.width} nm, {reason} a contact row in the {row} row")


def draw(name, solution, root=".", rules=None, template=None):
    """The layout of a solved slice."""
    root = Path(root)
    rules = rules or kit_rules.load()
    template = template or templates.sg13g2_core(rules)
    schematic = schematics.parse(root / "cells" / f"{name}.spice", name, rules)
    fault = solution_fault(name, solution, schematic, template)
    if fault:
        raise BuildError(f"{name}: the solution's {fault}; solve the slice again")
    placement = place.from_record(solution["placement"], schematic, template)
    frame = devices.build_frame(placement, template, rules)
    model = route.RoutingModel(schematic, placement, frame, template, rules)
    used = {tuple(key): net for key, net in solution["used"]}
    unknown = [key for key in used if key not in model.by_key]
    if unknown:
        raise BuildError(f"{name}: the solution names elements that this generator does not make, such as {unknown[0]}")
    routing = route.Routing(cell=name, elements=model.elements, used=used, wire_length=solution["wire_length"], pins={})
    cell = layout.assemble(schematic, frame, routing)
    faults = layout.connection_faults(cell, frame, schematic)
    if faults:
        raise BuildError(f"{faults[0]}; solve the slice again")
    check_areas(cell, rules)
    return cell


def generate(name, root=".", rules=None, template=None, trace=None):
    rules = rules or kit_rules.load()
    solution = solve(name, root, rules, template, trace=trace)
    return draw(name, solution, root, rules, template), solution


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def solution_fault(name, solution, schematic, template):
    """What keeps a solution read from a file from fitting the schematic, or None."""
    record = solution["placement"]
    fingers = {finger.name: finger for finger in place.fingers_of(schematic, template)[0]}
    columns, xs, flips, gaps = record["columns"], record["xs"], record["flips"], record["gaps"]
    used, wire_length = solution["used"], solution["wire_length"]

    if record["cell"] != name:
        return f"placement is of {record['cell']!r}"
    if not (whole(record["width"]) and whole(record["gate_length"])):
        return "placement width and gate length are not whole numbers of nm"
    if not (isinstance(columns, list) and all(isinstance(pair, list) and len(pair) == 2 for pair in columns)
            and sorted(map(str, (finger for pair in columns for finger in pair if finger is not None))) == sorted(fingers)):
        return f"placement columns do not hold each finger of {schematic.path} once"
    if not (isinstance(xs, list) and len(xs) == len(columns) and all(map(whole, xs))):
        return "placement xs are not one whole number for each column"
    if not (isinstance(flips, dict) and sorted(flips) == sorted(fingers)
            and all(isinstance(sides, list) and sorted(map(str, sides)) == sorted((fingers[finger].source, fingers[finger].drain))
                    for finger, sides in flips.items())):
        return "placement flips do not give each finger its source and drain"
    if not (isinstance(gaps, list) and all(isinstance(gap, list) and len(gap) == 4 and gap[0] in ("n", "p") and whole(gap[1])
                                           and isinstance(gap[2], str) and gap[3] in (True, False, None) for gap in gaps)):
        return "placement gaps are not [row, column, kind, contacted]"
    if not (isinstance(record["spread"], list) and all(isinstance(flag, bool) for flag in record["spread"])):
        return "placement spread is not a list of flags"
    if not (isinstance(used, list) and all(isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], list)
                                           and entry[1] in schematic.nets for entry in used)):
        return f"used elements are not [key, net] with a net of {schematic.path}"
    if not (isinstance(wire_length, dict) and all(map(whole, wire_length.values()))):
        return "wire lengths are not whole numbers of nm"
    return None


def layout_signature(placement, schematic):
    """The placement with internal nets renamed in order of appearance."""
    names = {}
    keep = set(schematic.ports)
    keep.update(device.gate for device in schematic.devices)

    def canonical(net):
        if net in keep:
            return net
        return names.setdefault(net, f"_{len(names)}")

    signature = []
    for slot in placement.columns:
        for kind in "np":
            finger = slot[kind]
            if finger is None:
                signature.append(None)
                continue
            left, right = placement.flips[finger.name]
            signature.append((kind, finger.gate, finger.width, canonical(left), canonical(right)))
    return tuple(signature) + (placement.width, tuple(placement.spread))


def check_areas(cell, rules):
    from . import constraints as rule
    for layer in ("Metal1", "GatPoly"):
        least = rule.min_area(rules, layer)
        for polygon in cell.region(f"{layer}.drawing").each():
            if polygon.area() < least:
                box = polygon.bbox()
                raise BuildError(f"{cell.name}: {layer} piece at ({box.left}, {box.bottom}) nm has {polygon.area()} nm2, under the rule's {least}")


def make_report(schematic, placement, frame, routing, tried, model):
    seeds = {}
    elements = {element.key: element for element in routing.elements}
    for key in sorted(routing.used, key=repr):
        net = routing.used[key]
        shapes = elements[key].shapes
        rect = shapes.get("Metal1") or shapes.get("GatPoly")
        if rect is not None and net not in seeds:
            seeds[net] = [(rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2]
    last = tried[-1]
    return {
        "cell": schematic.name,
        "width_nm": placement.width,
        "height_nm": frame.height,
        "transistors": len(schematic.devices),
        "fingers": sum(1 for slot in placement.columns for f in slot.values() if f),
        "columns": [[slot[k].name if slot[k] else None for k in "np"] for slot in placement.columns],
        "gate_x_nm": placement.xs,
        "spread": placement.spread,
        "candidate": last["candidate"],
        "candidates_tried": sum(1 for entry in tried if "candidate" in entry),
        "tried": tried,
        "placement": last["placement"],
        "routing": last["routing"],
        "switching_nets": sorted(model.switching & set(model.routed)),
        "wire_length_nm": {net: routing.wire_length[net] for net in sorted(seeds)},
        "seeds_nm": seeds,
        "layers": sorted({layer for key in routing.used for layer in elements[key].shapes}),
        "metal2_nm": {net: sum(elements[key].length for key, owner in routing.used.items()
                               if owner == net and elements[key].kind == "strap") for net in sorted(seeds)},
        "vias": sum(1 for key in routing.used if elements[key].kind == "via"),
    }


def write_solution(name, solution, root="."):
    folder = Path(root) / "build" / "solution"
    files.make_folder(folder)
    files.write_text(folder / f"{name}.json", json.dumps(solution, indent=1, sort_keys=True) + "\n")


def read_solution(name, root="."):
    path = Path(root) / "build" / "solution" / f"{name}.json"
    solution = files.read_json(path, BuildError, "solve the slice", SOLUTION_KEYS)
    record = solution["placement"]
    for key in PLACEMENT_KEYS:
        if not isinstance(record, dict) or key not in record:
            raise BuildError(f"{path} has no placement {key}; solve the slice")
    for known, keys, where in ((SOLUTION_KEYS, solution, ""), (PLACEMENT_KEYS, record, "placement ")):
        unknown = [key for key in keys if key not in known]
        if unknown:
            raise BuildError(f"{path} has the unknown {where}key {unknown[0]}; solve the slice")
    return solution


def cell_list(table, path):
    """The slices for make, as a makefile that sets CELLS."""
    files.write_text(path, f"CELLS := {' '.join(table)}\n")


def write_views(name, cell, solution, rules, root=".", out=None):
    root = Path(root)
    out = Path(out) if out is not None else root / "build"
    schematic = schematics.parse(root / "cells" / f"{name}.spice", name, rules)
    lef_text = lef.lef_text(cell, schematic, COMMAND, rules)
    report_text = json.dumps(solution["report"], indent=1, sort_keys=True) + "\n"
    for folder in ("gds", "lef", "report"):
        files.make_folder(out / folder)

    # the LEF and the report are renamed into place only once the GDS has been
    with files.replacing(out / "lef" / f"{name}.lef") as lef_temporary, \
            files.replacing(out / "report" / f"{name}.json") as report_temporary:
        lef_temporary.write_text(lef_text)
        report_temporary.write_text(report_text)
        layout.write_gds(cell, rules, out / "gds" / f"{name}.gds")
