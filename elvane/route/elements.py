from collections import defaultdict
from dataclasses import dataclass, field

from .. import constraints as rule
from ..geometry import Rect, centred, distance
from ..schematic import SUPPLIES


class RoutingError(Exception):
    pass


@dataclass
class Element:
    key: tuple
    kind: str
    shapes: dict                     # layer -> Rect
    nets: tuple                      # nets that may use it
    ends: tuple = ()                 # graph nodes that it joins
    length: int = 0                  # wire length in nm
    path: tuple = None               # (layer, width, begin extension, end extension, points)
    fixed: str = None                # the net of a fixed element
    covers: tuple = ()               # graph nodes under a pin


@dataclass
class Routing:
    cell: str
    elements: list
    used: dict                       # element key -> net
    wire_length: dict                # net -> nm, paths and pins
    pins: dict                       # net -> Rect
    status: list = field(default_factory=list)


class Candidates:
    """Every shape that the routing of one placement may use, with the fixed shapes and the terminals."""

    def __init__(self, schematic, placement, frame, template, rules):
        self.schematic = schematic
        self.placement = placement
        self.frame = frame
        self.template = template
        self.rules = rules
        self.gate_nets = sorted({finger.gate for slot in placement.columns for finger in slot.values() if finger})
        self.nets = sorted(schematic.nets)
        self.elements = []
        self.fixed = []
        self.terminals = defaultdict(list)
        self.make()
        self.prune()

    def add(self, element):
        self.elements.append(element)
        return element

    def make(self):
        frame, template, rules = self.frame, self.template, self.rules
        columns = frame.columns
        rows = template.rows
        metal_half = rule.width(rules, "Metal1") // 2
        poly_half = rule.width(rules, "GatPoly") // 2
        pad_half = rule.poly_pad(rules) // 2
        contact_half = rules["Cnt_a"] // 2
        cap = contact_half + rule.metal_endcap(rules)
        signals = tuple(net for net in self.nets if net not in SUPPLIES)
        landings = (("v", (metal_half, cap)), ("h", (cap, metal_half)))

        # FIXED SHAPES
        for net, rect in frame.rails.items():
            self.fixed.append(Element(("rail", net), "rail", {"Metal1": rect}, (net,), fixed=net))
        for finger, rect in frame.gates:
            self.fixed.append(Element(("gate", finger.name), "gate", {"GatPoly": rect}, (finger.gate,), fixed=finger.gate))
            self.terminals[finger.gate].append(("gate", finger.name))
        for contact in frame.tie_contacts:
            self.fixed.append(Element(("tie contact", contact.x1, contact.y1), "contact", {"Cont": contact}, ("",), fixed="tie"))

        # the gap rows also get columns beside each gate, for its contact
        gap_rows = set(template.gap_rows)
        lanes = {y: (sorted(set(columns) | set(frame.offsets)) if y in gap_rows else list(columns)) for y in rows}

        # DIFFUSION CONTACTS
        for site in frame.sites:
            if site.net not in SUPPLIES:
                self.terminals[site.net].append(("diffusion", site.index))
            for y in site.rows:
                r = rows.index(y)
                for variant, (hx, hy) in landings:
                    self.add(Element(("dc", site.index, r, variant), "diffusion contact",
                                     {"Cont": centred(site.x, y, contact_half, contact_half),
                                      "Metal1": centred(site.x, y, hx, hy)},
                                     (site.net,), ends=(("diffusion", site.index), ("m", site.x, r))))

        # wires over the contacts of one diffusion belong to the diffusion, not to the routing
        for site in frame.sites:
            for y1, y2 in zip(site.rows, site.rows[1:]):
                r = rows.index(y1)
                self.add(Element(("strip", site.index, r), "strip wire",
                                 {"Metal1": Rect(site.x - metal_half, y1 - metal_half, site.x + metal_half, y2 + metal_half)},
                                 (site.net,), ends=(("m", site.x, r), ("m", site.x, r + 1))))

        # METAL NODES, WIRES AND RAIL DROPS
        for r, y in enumerate(rows):
            for x in lanes[y]:
                self.add(Element(("m", x, r), "node", {"Metal1": centred(x, y, metal_half, metal_half)}, tuple(self.nets)))
            for x1, x2 in zip(lanes[y], lanes[y][1:]):
                self.add(Element(("mh", x1, r), "wire", {"Metal1": Rect(x1 - metal_half, y - metal_half, x2 + metal_half, y + metal_half)},
                                 signals, ends=(("m", x1, r), ("m", x2, r)), length=x2 - x1,
                                 path=("Metal1", 2 * metal_half, metal_half, metal_half, ((x1, y), (x2, y)))))
        for r in range(len(rows) - 1):
            y1, y2 = rows[r], rows[r + 1]
            for x in sorted(set(lanes[y1]) & set(lanes[y2])):
                self.add(Element(("mv", x, r), "wire", {"Metal1": Rect(x - metal_half, y1 - metal_half, x + metal_half, y2 + metal_half)},
                                 signals, ends=(("m", x, r), ("m", x, r + 1)), length=y2 - y1,
                                 path=("Metal1", 2 * metal_half, metal_half, metal_half, ((x, y1), (x, y2)))))
        # each supply diffusion drops straight to its rail from its outermost contact
        for site in frame.sites:
            if site.net not in SUPPLIES:
                continue
            x = site.x
            if site.net == "VSS":
                rect, points, row = Rect(x - metal_half, 0, x + metal_half, rows[0] + metal_half), ((x, 0), (x, rows[0])), 0
            else:
                rect, points, row = Rect(x - metal_half, rows[-1] - metal_half, x + metal_half, frame.height), ((x, rows[-1]), (x, frame.height)), len(rows) - 1
            self.add(Element(("drop", site.net, site.index), "drop", {"Metal1": rect}, (site.net,),
                             ends=(("rail", site.net), ("m", x, row)), length=abs(points[1][1] - points[0][1]),
                             path=("Metal1", 2 * metal_half, *((0, metal_half) if site.net == "VSS" else (metal_half, 0)), points)))

        self.make_straps(signals)

        # PINS
        pin_half = template.pin_width // 2
        for net in self.schematic.signal_ports():
            self.terminals[net].append(("pin", net))
            gap_index = [rows.index(y) for y in template.gap_rows]
            for first in range(gap_index[0] - template.pin_rows + 1, gap_index[-1] + 1):
                last = first + template.pin_rows - 1
                if first < 0 or last >= len(rows):
                    continue
                shared = set(lanes[rows[first]])
                for r in range(first + 1, last + 1):
                    shared &= set(lanes[rows[r]])
                y1, y2 = rows[first], rows[last]
                for x in sorted(shared):
                    self.add(Element(("pin", net, x, first, last), "pin",
                                     {"Metal1": Rect(x - pin_half, y1 - metal_half, x + pin_half, y2 + metal_half)},
                                     (net,), length=y2 - y1,
                                     covers=tuple(("m", x, r) for r in range(first, last + 1))))

        # POLY IN THE GAP AND BEYOND THE ROWS
        poly_rows = self.poly_rows()
        gates = tuple(net for net in signals if net in self.gate_nets)
        gap = [r for r, (kind, _) in poly_rows.items() if kind == "gap"]
        gap_lane = lanes[rows[gap[0]]]
        for r, (kind, y) in poly_rows.items():
            lane = gap_lane if kind == "gap" else list(columns)
            for x in lane:
                self.add(Element(("p", x, r), "node", {"GatPoly": centred(x, y, poly_half, poly_half)}, gates))
            for x1, x2 in zip(lane, lane[1:]):
                self.add(Element(("ph", x1, r), "wire", {"GatPoly": Rect(x1 - poly_half, y - poly_half, x2 + poly_half, y + poly_half)},
                                 gates, ends=(("p", x1, r), ("p", x2, r)), length=x2 - x1,
                                 path=("GatPoly", 2 * poly_half, poly_half, poly_half, ((x1, y), (x2, y)))))
                if kind == "gap":
                    self.add(Element(("pH", x1, r), "wire", {"GatPoly": Rect(x1 - poly_half, y - pad_half, x2 + poly_half, y + pad_half)},
                                     gates, ends=(("p", x1, r), ("p", x2, r)), length=x2 - x1,
                                     path=("GatPoly", 2 * pad_half, poly_half, poly_half, ((x1, y), (x2, y)))))
        for x in gap_lane:
            for r1, r2 in zip(gap, gap[1:]):
                y1, y2 = rows[r1], rows[r2]
                self.add(Element(("pv", x, r1), "wire", {"GatPoly": Rect(x - poly_half, y1 - poly_half, x + poly_half, y2 + poly_half)},
                                 gates, ends=(("p", x, r1), ("p", x, r2)), length=y2 - y1,
                                 path=("GatPoly", 2 * poly_half, poly_half, poly_half, ((x, y1), (x, y2)))))

        # GATES INTO THE POLY ROWS
        below = [r for r, (kind, _) in poly_rows.items() if kind == "below"]
        above = [r for r, (kind, _) in poly_rows.items() if kind == "above"]
        for finger, rect in frame.gates:
            if finger.gate not in signals:
                continue
            x = self.placement.xs[frame.gate_columns[finger.name]]
            activ = [a for name, a in frame.activ if name == finger.name and a.x1 <= x <= a.x2][0]
            if finger.kind == "n":
                r = gap[0]
                y1, y2 = activ.y2, rows[r]
                shape = Rect(x - poly_half, y1, x + poly_half, y2 + poly_half)
                extensions = (0, poly_half)
                outer = below
            else:
                r = gap[-1]
                y1, y2 = rows[r], activ.y1
                shape = Rect(x - poly_half, y1 - poly_half, x + poly_half, y2)
                extensions = (poly_half, 0)
                outer = above
            self.add(Element(("stub", finger.name), "wire", {"GatPoly": shape}, (finger.gate,),
                             ends=(("gate", finger.name), ("p", x, r)), length=abs(y2 - y1),
                             path=("GatPoly", 2 * poly_half, extensions[0], extensions[1], ((x, y1), (x, y2)))))
            for r in outer:
                self.add(Element(("endcap", finger.name), "tap", {}, (finger.gate,),
                                 ends=(("gate", finger.name), ("p", x, r))))

        # GATE CONTACTS
        for x in gap_lane:
            for r in gap:
                y = rows[r]
                for variant, (hx, hy) in landings:
                    self.add(Element(("pc", x, r, variant), "gate contact",
                                     {"GatPoly": centred(x, y, pad_half, pad_half),
                                      "Cont": centred(x, y, contact_half, contact_half),
                                      "Metal1": centred(x, y, hx, hy)},
                                     gates, ends=(("p", x, r), ("m", x, r))))

    def make_straps(self, signals):
        """Vertical Metal2 on the routing columns, and a Via1 at every Metal1 node below it."""
        rules, rows = self.rules, self.template.rows
        strap_half = rule.strap_width(rules) // 2
        pad_across, pad_along = rule.strap_pad(rules)
        cut_half = rules["V1_a"] // 2
        short, long = rule.via_landing(rules)
        landings = (("v", (short // 2, long // 2)), ("h", (long // 2, short // 2)))
        for x in self.frame.columns:
            for r, y in enumerate(rows):
                self.add(Element(("m2", x, r), "node", {"Metal2": centred(x, y, strap_half, strap_half)}, signals))
                for variant, (hx, hy) in landings:
                    self.add(Element(("v1", x, r, variant), "via",
                                     {"Via1": centred(x, y, cut_half, cut_half),
                                      "Metal1": centred(x, y, hx, hy),
                                      "Metal2": centred(x, y, pad_across // 2, pad_along // 2)},
                                     signals, ends=(("m", x, r), ("m2", x, r))))
            for r in range(len(rows) - 1):
                y1, y2 = rows[r], rows[r + 1]
                self.add(Element(("s2", x, r), "strap", {"Metal2": Rect(x - strap_half, y1, x + strap_half, y2)},
                                 signals, ends=(("m2", x, r), ("m2", x, r + 1)), length=y2 - y1,
                                 path=("Metal2", 2 * strap_half, 0, 0, ((x, y1), (x, y2)))))

    def poly_rows(self):
        """Poly routing rows: the gap rows, one below the NMOS row and one above the PMOS row."""
        template = self.template
        rows = {template.rows.index(y): ("gap", y) for y in template.gap_rows}
        tie_half = template.tie_height // 2
        below = (tie_half + template.n_bottom) // 2 // 5 * 5
        above = (template.p_top + template.height - tie_half) // 2 // 5 * 5
        rows[-1] = ("below", below)
        rows[len(template.rows)] = ("above", above)
        return dict(sorted(rows.items()))

    def regions(self):
        """The part of the cell that each net may use: around its terminals, and supplies in their own row."""
        frame, template = self.frame, self.template
        margin = 2 * rule.metal_pitch(self.rules)
        xs = defaultdict(list)
        for site in frame.sites:
            xs[site.net].append(site.x)
        for finger, rect in frame.gates:
            xs[finger.gate].append((rect.x1 + rect.x2) // 2)
        middle = (template.n_top + template.p_bottom) // 2
        regions = {}
        for net, points in xs.items():
            low, high = -frame.height, 2 * frame.height
            if net == "VSS":
                high = middle
            elif net == "VDD":
                low = middle
            regions[net] = (min(points) - margin, max(points) + margin, low, high)
        return regions

    def prune(self):
        """Drop candidates that break a rule against the fixed layout, and nets from places they never need."""
        frame, rules = self.frame, self.rules
        regions = self.regions()
        for element in self.elements:
            rects = list(element.shapes.values())
            if not rects:
                continue
            x = sum(r.x1 + r.x2 for r in rects) // (2 * len(rects))
            y = sum(r.y1 + r.y2 for r in rects) // (2 * len(rects))
            element.nets = tuple(net for net in element.nets
                                 if net not in regions or (regions[net][0] <= x <= regions[net][1] and regions[net][2] <= y <= regions[net][3]))
        width = frame.width
        clearance = {layer: rule.side_clearance(rules, layer) for layer in ("Metal1", "GatPoly", "Metal2", "Via1")}
        diffusion_cuts = [e.shapes["Cont"] for e in self.elements if e.kind == "diffusion contact"]
        fixed_cuts = [e.shapes["Cont"] for e in self.fixed if "Cont" in e.shapes]
        kept = []
        for element in self.elements:
            poly = element.shapes.get("GatPoly")
            cut = element.shapes.get("Cont")
            if any(rect.x1 < clearance[layer] or rect.x2 > width - clearance[layer]
                   for layer, rect in element.shapes.items() if layer in clearance):
                continue
            if poly:
                activ = [rect for _, rect in frame.activ] + frame.ties
                if element.key[0] == "stub":
                    # a stub continues its gate out of the row, so only diffusion beside it counts
                    activ = [rect for rect in activ if rect.y2 > poly.y1 and rect.y1 < poly.y2]
                if any(distance(poly, rect) < rule.poly_to_activ(rules) for rect in activ):
                    continue
                if any(distance(poly, cut_rect) < rule.contact_to_gate(rules) for cut_rect in diffusion_cuts):
                    continue
            if cut and element.kind == "gate contact":
                if any(distance(cut, rect) < rule.poly_contact_to_activ(rules) for _, rect in frame.activ):
                    continue
            if cut and any(distance(cut, other) < rule.spacing(rules, "Cont") for other in fixed_cuts):
                continue
            kept.append(element)
        kept = [element for element in kept if element.nets]
        keys = {element.key for element in kept}
        graph_nodes = {key for key in keys if key[0] in ("m", "p", "m2")}
        # a connector whose grid node was dropped goes too, and carries only the nets of its nodes
        nodes = {e.key: e for e in kept if e.key in graph_nodes}
        self.elements = []
        for element in kept:
            if any(end[0] in ("m", "p", "m2") and end not in nodes for end in element.ends):
                continue
            for end in element.ends:
                if end in nodes:
                    element.nets = tuple(net for net in element.nets if net in nodes[end].nets)
            for covered in element.covers:
                if covered in nodes:
                    element.nets = tuple(net for net in element.nets if net in nodes[covered].nets)
            if element.nets and element.kind != "node":
                self.elements.append(element)
        # grid nodes only join connectors, whose shapes cover them
        self.nodes = nodes
        self.by_key = {element.key: element for element in self.elements}
