import math
from pathlib import Path

import klayout.db as db

from .schematic import SUPPLIES


class MeasureError(Exception):
    pass


def read_cell(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{gds} cannot be read: {error}") from None
    if not layout.has_cell(name):
        raise MeasureError(f"{gds} has no cell {name}")
    return layout, layout.cell(name)


def wire_lengths(gds, name, seeds, rules):
    """Routed length of each seeded net: path centrelines on Metal1 and GatPoly, and pin strips.

    Nets are traced on the GDS alone, through Metal1, GatPoly and the contacts between them.
    """
    layout, cell = read_cell(gds, name)
    index = {key: layout.find_layer(*rules.layers[key]) for key in
             ("Metal1.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.pin", "Metal1.text")}
    if index["Metal1.drawing"] is None:
        raise MeasureError(f"{gds} has no Metal1")

    # CONNECTED PIECES
    pieces = []
    for layer in ("Metal1.drawing", "GatPoly.drawing"):
        region = db.Region(cell.begin_shapes_rec(index[layer])) if index[layer] is not None else db.Region()
        for polygon in region.merged().each():
            pieces.append((layer, polygon))
    parent = list(range(len(pieces)))

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    cuts = db.Region(cell.begin_shapes_rec(index["Cont.drawing"])) if index["Cont.drawing"] is not None else db.Region()
    for cut in cuts.each():
        joined = [number for number, (_, polygon) in enumerate(pieces) if db.Region(polygon).interacting(db.Region(cut)).count()]
        layers = {pieces[number][0] for number in joined}
        if layers == {"Metal1.drawing", "GatPoly.drawing"}:
            for number in joined[1:]:
                parent[find(number)] = find(joined[0])

    def piece_at(point, layers):
        for number, (layer, polygon) in enumerate(pieces):
            if layer in layers and polygon.inside(point):
                return find(number)
        return None

    # SEEDS
    owner = {}
    for net, (x, y) in sorted(seeds.items()):
        piece = piece_at(db.Point(x, y), ("Metal1.drawing", "GatPoly.drawing"))
        if piece is None:
            raise MeasureError(f"the seed of {net} at ({x}, {y}) nm lies on no Metal1 or GatPoly of {name}")
        if piece in owner:
            raise MeasureError(f"{net} and {owner[piece]} are one piece of metal in {name}")
        owner[piece] = net
    lengths = {net: 0 for net in seeds}

    # PATHS
    for layer in ("Metal1.drawing", "GatPoly.drawing"):
        if index[layer] is None:
            continue
        for shape in cell.shapes(index[layer]).each():
            if not shape.is_path():
                continue
            points = list(shape.path.each_point())
            if len(points) < 2:
                raise MeasureError(f"a path of one point on {layer} in {name}")
            piece = piece_at(points[0], (layer,))
            net = owner.get(piece)
            if net is not None:
                lengths[net] += sum(round(math.hypot(b.x - a.x, b.y - a.y)) for a, b in zip(points, points[1:]))

    # PINS
    width = rules["M1_a"]
    labels = []
    if index["Metal1.text"] is not None:
        for shape in cell.shapes(index["Metal1.text"]).each():
            if shape.is_text():
                labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    if index["Metal1.pin"] is not None:
        for shape in cell.shapes(index["Metal1.pin"]).each():
            box = shape.bbox()
            names = [text for text, point in labels if box.contains(point)]
            if not names or names[0] in SUPPLIES:
                continue
            piece = piece_at(box.center(), ("Metal1.drawing",))
            net = owner.get(piece)
            if net is not None:
                lengths[net] += max(box.width(), box.height()) - width
    return lengths
