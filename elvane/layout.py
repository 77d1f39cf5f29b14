from dataclasses import dataclass, field

import klayout.db as db

from . import files
from .geometry import Rect


@dataclass
class Shape:
    layer: str
    net: str
    rect: Rect = None
    path: tuple = None               # (width, begin extension, end extension, points)

    def region(self):
        if self.rect is not None:
            return db.Region(db.Box(self.rect.x1, self.rect.y1, self.rect.x2, self.rect.y2))
        width, begin, end, points = self.path
        return db.Region(db.Path([db.Point(x, y) for x, y in points], width, begin, end))


@dataclass
class CellLayout:
    name: str
    width: int
    height: int
    ports: tuple
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)       # (net, x, y)
    pins: dict = field(default_factory=dict)         # net -> Rect

    def add(self, layer, net, rect=None, path=None):
        self.shapes.append(Shape(layer, net, rect, path))

    def region(self, layer, net=None):
        region = db.Region()
        for shape in self.shapes:
            if shape.layer == layer and (net is None or shape.net == net):
                region += shape.region()
        return region.merged()


def assemble(schematic, frame, routing):
    cell = CellLayout(name=frame.cell, width=frame.width, height=frame.height, ports=schematic.ports)

    # DEVICES
    for _, rect in frame.activ:
        cell.add("Activ.drawing", None, rect)
    for rect in frame.ties:
        cell.add("Activ.drawing", None, rect)
    for finger, rect in frame.gates:
        cell.add("GatPoly.drawing", finger.gate, rect)
    for layer, rect in frame.wells:
        cell.add(layer, None, rect)
    for contact in frame.tie_contacts:
        cell.add("Cont.drawing", "VSS" if contact.y1 < frame.height // 2 else "VDD", contact)
    for net, rect in frame.rails.items():
        cell.add("Metal1.drawing", net, rect)
        cell.add("Metal1.pin", net, rect)
        cell.labels.append((net, rect.x1 + rect.width // 2, (rect.y1 + rect.y2) // 2))
    cell.add("prBoundary.boundary", None, Rect(0, 0, frame.width, frame.height))

    # ROUTING
    for key in sorted(routing.used, key=repr):
        net = routing.used[key]
        element = next(e for e in routing.elements if e.key == key)
        for layer, rect in sorted(element.shapes.items()):
            drawn = f"{layer}.drawing"
            if element.path is not None and element.path[0] == layer:
                _, width, begin, end, points = element.path
                cell.add(drawn, net, path=(width, begin, end, points))
            else:
                cell.add(drawn, net, rect)
        if element.kind == "pin":
            rect = element.shapes["Metal1"]
            cell.add("Metal1.pin", net, rect)
            cell.pins[net] = rect
            cell.labels.append((net, (rect.x1 + rect.x2) // 2 // 5 * 5, (rect.y1 + rect.y2) // 2 // 5 * 5))
    return cell


# CONNECTIVITY
CUTS = (("Cont", ("diffusion", "GatPoly", "Metal1")), ("Via1", ("Metal1", "Metal2")))


def centre(rect):
    return (rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2


def terminals(cell, frame, schematic):
    """Where each net must be reached: (net, what, layer, point), with no point for a pin that is not drawn."""
    found = [(finger.gate, f"the gate of {finger.name}", "GatPoly", centre(rect)) for finger, rect in frame.gates]
    for site in frame.sites:
        found.append((site.net, f"the {site.kind.upper()}MOS diffusion at x = {site.x} nm", "diffusion", (site.x, site.rows[0])))
    for net, rect in frame.rails.items():
        found.append((net, f"the {net} rail", "Metal1", centre(rect)))
    for net in schematic.signal_ports():
        rect = cell.pins.get(net)
        found.append((net, f"pin {net}", "Metal1", rect and centre(rect)))
    return found


def connected_pieces(regions, cuts):
    """The merged polygons of each layer, (layer, polygon), and a function from a piece's index to its group.

    cuts holds (cut region, layers that it joins); a cut joins every piece of those layers that it touches.
    """
    pieces = [(layer, polygon) for layer, region in regions.items() for polygon in region.merged().each()]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for region, joined in cuts:
        for cut in region.each():
            cut_region = db.Region(cut)
            touching = [index for index, (layer, polygon) in enumerate(pieces)
                        if layer in joined and polygon.bbox().overlaps(cut.bbox()) and not (cut_region & db.Region(polygon)).is_empty()]
            for index in touching[1:]:
                parent[root(index)] = root(touching[0])
    return pieces, root


def connection_faults(cell, frame, schematic):
    """Each net that the drawn shapes leave open or join to another net, as a message."""
    regions = {"diffusion": cell.region("Activ.drawing") - cell.region("GatPoly.drawing"), "GatPoly": cell.region("GatPoly.drawing"),
               "Metal1": cell.region("Metal1.drawing"), "Metal2": cell.region("Metal2.drawing")}
    pieces, root = connected_pieces(regions, [(cell.region(f"{cut}.drawing"), joined) for cut, joined in CUTS])

    # the piece under each terminal
    faults = []
    reached = {}
    for net, what, layer, point in terminals(cell, frame, schematic):
        piece = None
        if point is not None:
            piece = next((index for index, (name, polygon) in enumerate(pieces)
                          if name == layer and polygon.inside(db.Point(*point))), None)
        if piece is None:
            faults.append(f"{cell.name}: {what} of net {net} is not drawn")
            continue
        reached.setdefault(net, []).append((root(piece), what))
    owners = {}
    for net, ends in reached.items():
        first_group, first = ends[0]
        for group, what in ends[1:]:
            if group != first_group:
                faults.append(f"{cell.name}: net {net} is drawn open, {first} and {what} do not connect")
                break
        for group, what in ends:
            other = owners.setdefault(group, (net, what))
            if other[0] != net:
                faults.append(f"{cell.name}: nets {other[0]} and {net} are drawn shorted, {other[1]} and {what} connect")
    return faults


def write_gds(cell, rules, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    indexes = {}
    for name, (number, datatype) in rules.layers.items():
        indexes[name] = layout.layer(number, datatype)
    for shape in cell.shapes:
        target = top.shapes(indexes[shape.layer])
        if shape.rect is not None:
            target.insert(db.Box(shape.rect.x1, shape.rect.y1, shape.rect.x2, shape.rect.y2))
        else:
            width, begin, end, points = shape.path
            target.insert(db.Path([db.Point(x, y) for x, y in points], width, begin, end))
    for net, x, y in cell.labels:
        top.shapes(indexes["Metal1.text"]).insert(db.Text(net, db.Trans(db.Point(x, y))))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "elvane"
    files.write_gds(layout, path, options)
