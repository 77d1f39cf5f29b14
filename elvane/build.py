import json
import tomllib
from pathlib import Path

from . import devices, layout, lef, place, route
from . import rules as kit_rules
from . import schematic as schematics
from . import template as templates

COMMAND = "make cells"
CANDIDATES = 8
EXTRA_SITES = 3
PLACEMENT_LIMIT = 20.0
ROUTING_LIMITS = {"wire": 30.0, "contacts": 10.0, "tie-break": 10.0}


class BuildError(Exception):
    pass


def cell_table(root="."):
    path = Path(root) / "cells" / "cells.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def generate(name, root=".", rules=None, template=None, candidates=CANDIDATES, trace=None):
    root = Path(root)
    rules = rules or kit_rules.load()
    template = template or templates.sg13g2_core(rules)
    schematic = schematics.parse(root / "cells" / f"{name}.spice", name)
    tried = []
    seen = {}
    least = None
    for extra in range(EXTRA_SITES + 1):
        sites = None if least is None else least + extra
        model = place.PlacementModel(schematic, template, rules, sites=sites)
        for index in range(candidates):
            placement, stages = model.next_candidate(PLACEMENT_LIMIT)
            if placement is None:
                break
            if least is None:
                least = placement.width // template.site
                model.fixed_sites = least
            signature = layout_signature(placement, schematic)
            number = len(tried)
            if signature in seen:
                tried.append({"candidate": number, "same as": seen[signature]})
                continue
            seen[signature] = number
            frame = devices.build_frame(placement, template, rules)
            routing_model = route.RoutingModel(schematic, placement, frame, template, rules)
            routing, routing_stages = routing_model.solve(ROUTING_LIMITS)
            tried.append({"candidate": number, "width": placement.width, "placement": stages, "routing": routing_stages})
            if trace:
                trace(f"{name} candidate {number}: {placement.width} nm, spread {placement.spread}, "
                      f"{[[slot[k].name if slot[k] else '-' for k in 'np'] for slot in placement.columns]}, "
                      f"routing {[(s['stage'], s['status'], s.get('objective')) for s in routing_stages]}")
            if routing is not None:
                cell = layout.assemble(schematic, frame, routing)
                check_areas(cell, rules)
                report = make_report(schematic, placement, frame, routing, tried, routing_model)
                return cell, report
    groups = "; ".join(f"candidate {t['candidate']} at {t['width']} nm: " + ", ".join(f"{s['stage']} {s['status']}" for s in t["routing"])
                       for t in tried if "routing" in t)
    raise BuildError(f"{name}: no placement of the {len(tried)} tried could be routed ({groups})")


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
    for site in frame.sites:
        seeds.setdefault(site.net, [site.x, site.rows[0]])
    for finger, rect in frame.gates:
        seeds.setdefault(finger.gate, [(rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2])
    return {
        "cell": schematic.name,
        "width_nm": placement.width,
        "height_nm": frame.height,
        "transistors": len(schematic.devices),
        "fingers": sum(1 for slot in placement.columns for f in slot.values() if f),
        "columns": [[slot[k].name if slot[k] else None for k in "np"] for slot in placement.columns],
        "gate_x_nm": placement.xs,
        "candidate": tried[-1]["candidate"],
        "tried": tried,
        "switching_nets": sorted(model.switching & set(model.routed)),
        "wire_length_nm": {net: routing.wire_length[net] for net in sorted(model.routed)},
        "seeds_nm": {net: seeds[net] for net in sorted(model.routed) if net in seeds},
        "metal2": False,
    }


def write_views(name, cell, report, rules, root="."):
    root = Path(root)
    for folder in ("gds", "lef", "report"):
        (root / "build" / folder).mkdir(parents=True, exist_ok=True)
    layout.write_gds(cell, rules, root / "build" / "gds" / f"{name}.gds")
    schematic = schematics.parse(root / "cells" / f"{name}.spice", name)
    lef.write_lef(cell, schematic, root / "build" / "lef" / f"{name}.lef", COMMAND)
    (root / "build" / "report" / f"{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
