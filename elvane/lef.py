import math

import klayout.db as db
import numpy
from ortools.sat.python import cp_model

from . import constraints as rule
from . import files
from . import rules as kit_rules
from .geometry import Rect, distance
from .place import input_nets
from .schematic import SUPPLIES

COVER_LIMIT = 20.0               # deterministic time for one layer's cover


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


class AntennaError(Exception):
    pass


class CoverError(Exception):
    pass


class LefError(Exception):
    pass


# OBSTRUCTION COVER
def box_region(boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(x1, y1, x2, y2))
    return region.merged()


def nearest(boxes, others):
    """Least distance in nm between two sets of rectangles."""
    return min(distance(Rect(*a), Rect(*b)) for a in boxes for b in others)


def maximal_rectangles(allowed, target):
    """Every rectangle of grid cells inside allowed that no side can grow, and that holds some target cell."""
    rows, columns = allowed.shape
    found = []
    for bottom in range(rows):
        run = numpy.ones(columns, dtype=bool)
        for top in range(bottom, rows):
            run &= allowed[top]
            if not run.any():
                break
            edges = numpy.flatnonzero(numpy.diff(numpy.concatenate(([0], run.astype(numpy.int8), [0]))))
            for left, right in zip(edges[::2], edges[1::2]):
                if bottom > 0 and allowed[bottom - 1, left:right].all():
                    continue
                if top + 1 < rows and allowed[top + 1, left:right].all():
                    continue
                if target[bottom:top + 1, left:right].any():
                    found.append((left, bottom, right, top + 1))
    return found


def obstruction_cover(metal, pins, outline, margin, zone=None, grid=5, limit=COVER_LIMIT):
    """The fewest rectangles that cover the metal, and each the bounding box of the metal that it covers.

    A rectangle may reach past the metal only inside the outline, margin from its sides, out of the zone
    and no nearer a pin than the metal comes. With no margin it keeps to the metal.
    """
    metal = metal.merged()
    if metal.is_empty():
        return []
    metal_boxes = rectangles(metal)
    x1, y1, x2, y2 = outline
    if margin is None or x2 - x1 <= 2 * margin:
        free = db.Region()
    else:
        free = db.Region(db.Box(x1 + margin, y1, x2 - margin, y2))
    if zone is not None:
        free -= zone
    for pin in pins:
        if pin.is_empty() or free.is_empty():
            continue
        free -= pin.sized(math.ceil(nearest(metal_boxes, rectangles(pin)) / grid) * grid)
    allowed_boxes = rectangles(free + metal)

    # GRID OF EVERY EDGE
    xs = sorted({x for box in allowed_boxes + metal_boxes for x in (box[0], box[2])})
    ys = sorted({y for box in allowed_boxes + metal_boxes for y in (box[1], box[3])})
    column = {x: i for i, x in enumerate(xs)}
    row = {y: j for j, y in enumerate(ys)}
    allowed = numpy.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    target = numpy.zeros_like(allowed)
    for mask, boxes in ((allowed, allowed_boxes), (target, metal_boxes)):
        for bx1, by1, bx2, by2 in boxes:
            mask[row[by1]:row[by2], column[bx1]:column[bx2]] = True

    # SET COVER OVER THE MAXIMAL RECTANGLES
    candidates = maximal_rectangles(allowed, target)
    covering = {}
    for number, (left, bottom, right, top) in enumerate(candidates):
        for j, i in numpy.argwhere(target[bottom:top, left:right]):
            covering.setdefault((bottom + j, left + i), []).append(number)
    model = cp_model.CpModel()
    chosen = [model.NewBoolVar("") for _ in candidates]
    for group in sorted({tuple(numbers) for numbers in covering.values()}):
        model.AddBoolOr([chosen[number] for number in group])
    model.Minimize(sum(chosen))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 11
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise CoverError(f"the cover of {len(metal_boxes)} rectangles of metal is {solver.StatusName(status)}, not proved least")

    # each chosen rectangle shrinks to the metal that it covers
    boxes = []
    for number, (left, bottom, right, top) in enumerate(candidates):
        if solver.Value(chosen[number]):
            rows, columns = numpy.nonzero(target[bottom:top, left:right])
            boxes.append((xs[left + columns.min()], ys[bottom + rows.min()],
                          xs[left + columns.max() + 1], ys[bottom + rows.max() + 1]))
    return sorted(boxes)


def gate_area(cell, net):
    """Drawn gate area on a net, in um2: its GatPoly over Activ."""
    return (cell.region("GatPoly.drawing", net) & cell.region("Activ.drawing")).area() / 1e6


def diffusion_area(cell, net):
    """Drawn diffusion area joined to a net through its contacts, in um2.

    Each piece of Activ outside the gates belongs to the nets of the contacts on it. A piece with no
    contact (the node inside a series stack) belongs to none, and a piece with contacts of two nets
    is a short."""
    pieces = cell.region("Activ.drawing") - cell.region("GatPoly.drawing")
    contacts = [shape for shape in cell.shapes if shape.layer == "Cont.drawing"]
    total = 0
    for polygon in pieces.each():
        piece = db.Region(polygon)
        nets = {shape.net for shape in contacts if not (piece & shape.region()).is_empty()}
        if len(nets) > 1:
            box = polygon.bbox()
            raise AntennaError(f"{cell.name}: the diffusion at ({box.left}, {box.bottom}) nm has contacts of "
                               f"{' and '.join(sorted(map(str, nets)))}")
        if nets == {net}:
            total += polygon.area()
    return total / 1e6


def antenna_lines(cell, port, inputs, layers=("Metal1",)):
    if port in inputs:
        area = gate_area(cell, port)
        if area <= 0:
            raise AntennaError(f"{cell.name}: input {port} reaches no drawn gate")
        return ["    ANTENNAMODEL OXIDE1 ;"] + [f"      ANTENNAGATEAREA {area:.4f} LAYER {layer} ;" for layer in layers]
    area = diffusion_area(cell, port)
    if area <= 0:
        raise AntennaError(f"{cell.name}: output {port} reaches no drawn diffusion")
    return [f"    ANTENNADIFFAREA {area:.4f} LAYER {layer} ;" for layer in layers]


def internal_metal(cell, layer):
    region = db.Region()
    for shape in cell.shapes:
        if shape.layer == f"{layer}.drawing" and shape.net not in cell.ports:
            region += shape.region()
    return region.merged()


def access_zone(cell, rules):
    """Metal1 that the router's Via1 on a pin may need clear: each Via1 site that is legal now, grown by the spacing.

    Sites are tried at every point of the manufacturing grid on a pin, with the Via1 pad upright and
    across, against the cell's Metal1 of other nets. The supplies are reached only by the grid's vias,
    which stand inside their rails.
    """
    space = rule.spacing(rules, "Metal1")
    step = rules["grid"]
    short, long = rule.pin_via_site(rules)
    pads = ((short // 2, long // 2), (long // 2, short // 2))
    zone = db.Region()
    for port in cell.ports:
        others = [box for shape in cell.shapes if shape.layer == "Metal1.drawing" and shape.net != port
                  for box in rectangles(shape.region())]
        for x1, y1, x2, y2 in rectangles(cell.region("Metal1.drawing", port)):
            xs = numpy.arange(-(-x1 // step) * step, x2 + 1, step)
            ys = numpy.arange(-(-y1 // step) * step, y2 + 1, step)
            cx, cy = numpy.meshgrid(xs, ys)
            for hx, hy in pads:
                if port in SUPPLIES:
                    legal = (cx - hx >= x1) & (cx + hx <= x2) & (cy - hy >= y1) & (cy + hy <= y2)
                else:
                    legal = numpy.ones(cx.shape, dtype=bool)
                for ox1, oy1, ox2, oy2 in others:
                    dx = numpy.maximum(0, numpy.maximum(ox1 - (cx + hx), (cx - hx) - ox2))
                    dy = numpy.maximum(0, numpy.maximum(oy1 - (cy + hy), (cy - hy) - oy2))
                    legal &= dx * dx + dy * dy >= space * space
                # each run of legal centres along a row of the grid grows into one box
                for j, y in enumerate(ys):
                    edges = numpy.flatnonzero(numpy.diff(numpy.concatenate(([0], legal[j].astype(numpy.int8), [0]))))
                    for start, end in zip(edges[::2], edges[1::2]):
                        zone.insert(db.Box(int(xs[start]) - hx - space, int(y) - hy - space,
                                           int(xs[end - 1]) + hx + space, int(y) + hy + space))
    return zone.merged()


def obstructions(cell, rules):
    """Each metal layer's OBS: the fewest rectangles over the metal of the nets that are not ports.

    Metal1 fill keeps out of the zone of the router's Via1 sites. Metal2 gets no fill, since it would
    take tracks from the wires that the block routes over the cell.
    """
    found = []
    for layer in ("Metal1", "Metal2"):
        pins = [cell.region(f"{layer}.drawing", port) for port in cell.ports]
        if layer == "Metal1":
            margin, zone = rule.obstruction_margin(rules), access_zone(cell, rules)
        else:
            margin, zone = None, None
        try:
            boxes = obstruction_cover(internal_metal(cell, layer), pins, (0, 0, cell.width, cell.height), margin, zone,
                                      rules["grid"])
        except CoverError as error:
            raise CoverError(f"{cell.name}: {layer}: {error}") from None
        if boxes:
            found.append((layer, boxes))
    return found


def write_lef(cell, schematic, path, command, rules=None):
    files.write_text(path, lef_text(cell, schematic, command, rules))


def lef_text(cell, schematic, command, rules=None):
    rules = rules or kit_rules.load()
    inputs = input_nets(schematic)
    lines = [
        f"# Generated by {command} from the geometry of build/gds/{cell.name}.gds; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(cell.width)} BY {um(cell.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in cell.ports:
        # a strap on the port's own net is part of its pin, with the Via1 under each end
        shapes = [(layer, rectangles(cell.region(f"{layer}.drawing", port))) for layer in ("Metal1", "Metal2", "Via1")]
        shapes = [(layer, boxes) for layer, boxes in shapes if boxes]
        lines.append(f"  PIN {port}")
        if port == "VDD":
            lines += ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif port == "VSS":
            lines += ["    DIRECTION INOUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "INPUT" if port in inputs else "OUTPUT"
            metals = tuple(layer for layer, _ in shapes if layer.startswith("Metal"))
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"] + antenna_lines(cell, port, inputs, metals)
        lines.append("    PORT")
        for layer, boxes in shapes:
            lines.append(f"      LAYER {layer} ;")
            for x1, y1, x2, y2 in boxes:
                lines.append(f"        RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;")
        lines += ["    END", f"  END {port}"]

    blocked = obstructions(cell, rules)
    if blocked:
        lines.append("  OBS")
        for layer, boxes in blocked:
            lines.append(f"    LAYER {layer} ;")
            for x1, y1, x2, y2 in boxes:
                lines.append(f"      RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# READING AN ABSTRACT BACK
def nm(text, line):
    try:
        value = float(text) * 1000
    except ValueError:
        raise LefError(f"line {line}: {text!r} is not a number") from None
    return round(value)


def read_lef(text):
    """The macro's size, each pin's rectangles by layer and the OBS rectangles by layer, in nm."""
    abstract = {"size": None, "pins": {}, "directions": {}, "obstructions": {}}
    pin, shapes, layer = None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY":
                raise LefError(f"line {number}: SIZE is not 'SIZE w BY h ;'")
            abstract["size"] = (nm(words[1], number), nm(words[3], number))
        elif keyword == "PIN":
            pin = words[1]
            abstract["pins"].setdefault(pin, {})
        elif keyword == "DIRECTION" and pin is not None:
            abstract["directions"][pin] = words[1]
        elif keyword == "PORT" and pin is not None:
            shapes = abstract["pins"][pin]
        elif keyword == "OBS":
            shapes = abstract["obstructions"]
        elif keyword == "LAYER" and shapes is not None:
            layer = shapes.setdefault(words[1], [])
        elif keyword == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise LefError(f"line {number}: RECT outside a layer or not 'RECT x1 y1 x2 y2 ;'")
            x1, y1, x2, y2 = (nm(word, number) for word in words[1:5])
            if x2 <= x1 or y2 <= y1:
                raise LefError(f"line {number}: the rectangle is empty or inverted")
            layer.append((x1, y1, x2, y2))
        elif keyword == "END":
            if shapes is not None:
                shapes, layer = None, None
            elif pin is not None and words[1:2] == [pin]:
                pin = None
    if abstract["size"] is None:
        raise LefError("the LEF gives no SIZE")
    if not abstract["pins"]:
        raise LefError("the LEF gives no PIN")
    return abstract


def abstract_problems(cell, text, rules=None):
    """What the abstract hides or overstates: metal of other nets left out of OBS, OBS nearer a pin than that
    metal, and Metal1 OBS past the metal where it blocks a Via1 site on a pin."""
    rules = rules or kit_rules.load()
    abstract = read_lef(text)
    problems = []
    for layer in ("Metal1", "Metal2"):
        metal = internal_metal(cell, layer)
        cover = abstract["obstructions"].get(layer, [])
        for x1, y1, x2, y2 in rectangles(metal - box_region(cover)):
            problems.append(f"{layer} at ({x1}, {y1}) to ({x2}, {y2}) nm is in no OBS")
        if metal.is_empty():
            continue
        metal_boxes = rectangles(metal)
        for port, layers in sorted(abstract["pins"].items()):
            pin = layers.get(layer)
            if not pin:
                continue
            least = nearest(metal_boxes, pin)
            for box in cover:
                apart = nearest([box], pin)
                if apart < least:
                    problems.append(f"{layer} OBS {box} is {apart:.0f} nm from {port}, nearer than the metal's {least:.0f} nm")
        if layer == "Metal1":
            for x1, y1, x2, y2 in rectangles((box_region(cover) - metal) & access_zone(cell, rules)):
                problems.append(f"Metal1 OBS at ({x1}, {y1}) to ({x2}, {y2}) nm blocks a Via1 site on a pin")
    return problems
