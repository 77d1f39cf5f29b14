import math
from pathlib import Path

import klayout.db as db

from .layout import connected_pieces
from .schematic import SUPPLIES


WIRES = ("Metal1.drawing", "GatPoly.drawing", "Metal2.drawing")
CUTS = {"Cont.drawing": ("Metal1.drawing", "GatPoly.drawing"), "Via1.drawing": ("Metal1.drawing", "Metal2.drawing")}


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


def wire_lengths(gds, name, seeds, rules, by_layer=False):
    """Routed length of each seeded net: path centrelines on Metal1, GatPoly and Metal2, and pin strips.

    Nets are traced on the GDS alone, through Metal1, GatPoly, Metal2 and the Cont and Via1 cuts between
    them. With by_layer the length of each net is split into its Metal1, GatPoly, Metal2 and pin parts.
    """
    layout, cell = read_cell(gds, name)
    index = {key: layout.find_layer(*rules.layers[key]) for key in
             ("Metal1.drawing", "GatPoly.drawing", "Metal2.drawing", "Cont.drawing", "Via1.drawing",
              "Metal1.pin", "Metal1.text")}
    if index["Metal1.drawing"] is None:
        raise MeasureError(f"{gds} has no Metal1")

    def drawn(layer):
        return db.Region(cell.begin_shapes_rec(index[layer])) if index[layer] is not None else db.Region()

    # CONNECTED PIECES
    pieces, find = connected_pieces({layer: drawn(layer) for layer in WIRES},
                                    [(drawn(cut), layers) for cut, layers in CUTS.items()])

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
    lengths = {net: {"Metal1": 0, "GatPoly": 0, "Metal2": 0, "pin": 0} for net in seeds}

    # PATHS
    for layer in WIRES:
        if index[layer] is None:
            continue
        for shape in cell.shapes(index[layer]).each():
            if not shape.is_path():
                continue
            points = list(shape.path.each_point())
            if len(points) < 2:
                raise MeasureError(f"a path of one point on {layer} in {name}")
            piece = piece_at(points[0], (layer,))
            if piece is None:
                raise MeasureError(f"a path on {layer} in {name} starts off the metal at ({points[0].x}, {points[0].y}) nm")
            net = owner.get(piece)
            if net is not None:
                length = sum(round(math.hypot(b.x - a.x, b.y - a.y)) for a, b in zip(points, points[1:]))
                lengths[net][layer.split(".")[0]] += length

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
                lengths[net]["pin"] += max(box.width(), box.height()) - width
    if by_layer:
        return lengths
    return {net: sum(parts.values()) for net, parts in lengths.items()}
