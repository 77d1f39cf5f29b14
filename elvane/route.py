from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from . import constraints as rule
from .geometry import Rect, centred, distance, gap_box, touching
from .place import SWITCHING_WEIGHT, switching_nets
from .schematic import SUPPLIES

BUCKET = 400
CONNECTORS = ("wire", "gate contact", "diffusion contact", "tap", "drop", "strip wire")
FREE = ("diffusion contact", "strip wire", "drop")
AREA_ROUNDS = 6
LINEARIZATION = 2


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


class Index:
    """Rectangles bucketed by position, to find neighbours quickly."""

    def __init__(self, entries):
        self.buckets = defaultdict(list)
        for number, (element, rect) in enumerate(entries):
            for bx in range(rect.x1 // BUCKET, rect.x2 // BUCKET + 1):
                for by in range(rect.y1 // BUCKET, rect.y2 // BUCKET + 1):
                    self.buckets[bx, by].append(number)
        self.entries = entries

    def near(self, rect, margin):
        found = set()
        for bx in range((rect.x1 - margin) // BUCKET, (rect.x2 + margin) // BUCKET + 1):
            for by in range((rect.y1 - margin) // BUCKET, (rect.y2 + margin) // BUCKET + 1):
                found.update(self.buckets.get((bx, by), ()))
        return sorted(found)


class RoutingModel:
    """Contacts, poly and Metal1 of one placement as a CP-SAT model."""

    def __init__(self, schematic, placement, frame, template, rules):
        self.schematic = schematic
        self.placement = placement
        self.frame = frame
        self.template = template
        self.rules = rules
        self.gate_nets = sorted({finger.gate for slot in placement.columns for finger in slot.values() if finger})
        self.nets = sorted(schematic.nets)
        self.switching = switching_nets(schematic)
        self.elements = []
        self.fixed = []
        self.terminals = defaultdict(list)
        self.make_elements()

    # ELEMENTS
    def add(self, element):
        self.elements.append(element)
        return element

    def make_elements(self):
        frame, template, rules = self.frame, self.template, self.rules
        columns = frame.columns
        rows = template.rows
        metal_half = rule.width(rules, "Metal1") // 2
        poly_half = rule.width(rules, "GatPoly") // 2
        pad_half = rule.poly_pad(rules) // 2
        contact_half = rules["Cnt_a"] // 2
        cap = contact_half + rule.metal_endcap(rules)
        signals = tuple(net for net in self.nets if net not in SUPPLIES)
        everyone = signals
        gates = tuple(net for net in signals if net in self.gate_nets)
        landings = (("v", (metal_half, cap)), ("h", (cap, metal_half)))

        # FIXED SHAPES
        for net, rect in frame.rails.items():
            self.fixed.append(Element(("rail", net), "rail", {"Metal1": rect}, (net,), fixed=net))
        for finger, rect in frame.gates:
            self.fixed.append(Element(("gate", finger.name), "gate", {"GatPoly": rect}, (finger.gate,), fixed=finger.gate))
            self.terminals[finger.gate].append(("gate", finger.name))
        for contact in frame.tie_contacts:
            self.fixed.append(Element(("tie contact", contact.x1, contact.y1), "contact", {"Cont": contact}, ("",), fixed="tie"))

        # COLUMNS: the gap rows also get columns beside each gate, for its contact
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
                                 everyone, ends=(("m", x1, r), ("m", x2, r)), length=x2 - x1,
                                 path=("Metal1", 2 * metal_half, metal_half, metal_half, ((x1, y), (x2, y)))))
        for r in range(len(rows) - 1):
            y1, y2 = rows[r], rows[r + 1]
            for x in sorted(set(lanes[y1]) & set(lanes[y2])):
                self.add(Element(("mv", x, r), "wire", {"Metal1": Rect(x - metal_half, y1 - metal_half, x + metal_half, y2 + metal_half)},
                                 everyone, ends=(("m", x, r), ("m", x, r + 1)), length=y2 - y1,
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

        self.prune()

    def poly_rows(self):
        """Poly routing rows: the gap rows, one below the NMOS row and one above the PMOS row."""
        template, rules = self.template, self.rules
        rows = {self.template.rows.index(y): ("gap", y) for y in template.gap_rows}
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
        metal_side = rule.side_clearance(rules, "Metal1")
        poly_side = rule.side_clearance(rules, "GatPoly")
        diffusion_cuts = [e.shapes["Cont"] for e in self.elements if e.kind == "diffusion contact"]
        fixed_cuts = [e.shapes["Cont"] for e in self.fixed if "Cont" in e.shapes]
        kept = []
        for element in self.elements:
            metal = element.shapes.get("Metal1")
            poly = element.shapes.get("GatPoly")
            cut = element.shapes.get("Cont")
            if metal and (metal.x1 < metal_side or metal.x2 > width - metal_side):
                continue
            if poly and (poly.x1 < poly_side or poly.x2 > width - poly_side):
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
        graph_nodes = {key for key in keys if key[0] in ("m", "p")}
        # a connector whose grid node was dropped goes too, and carries only the nets of its nodes
        nodes = {e.key: e for e in kept if e.key in graph_nodes}
        self.elements = []
        for element in kept:
            if any(end[0] in ("m", "p") and end not in nodes for end in element.ends):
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

    # GEOMETRY BETWEEN CANDIDATES
    def analyse(self):
        """Every rule relation between two shapes, found once for the placement."""
        by_layer = defaultdict(list)
        for element in self.elements + self.fixed:
            for layer, rect in element.shapes.items():
                by_layer[layer].append((element, rect))
        self.relations = []
        self.barred = defaultdict(set)         # element key -> nets it may not carry
        self.neighbours = defaultdict(set)
        for layer, entries in by_layer.items():
            space = rule.spacing(self.rules, layer)
            reach = max(space, rule.wide_spacing(self.rules)[0])
            index = Index(entries)
            for i, (a, ra) in enumerate(entries):
                for j in index.near(ra, reach):
                    if j <= i:
                        continue
                    b, rb = entries[j]
                    if a.fixed and b.fixed:
                        continue
                    self.relate(layer, a, ra, b, rb, space, index)
        self.conflicts = len(self.relations)

    def bar(self, element, nets):
        self.barred[element.key].update(nets)

    def relate(self, layer, a, ra, b, rb, space, index):
        if layer == "Metal1" and (a.kind == "rail" or b.kind == "rail"):
            space = max(space, rule.wide_spacing(self.rules)[0])
        near = touching(ra, rb)
        if not near and distance(ra, rb) >= space:
            return
        if layer == "Cont":
            if a.fixed or b.fixed:
                free = b if a.fixed else a
                self.bar(free, free.nets)
            elif a.key[:3] != b.key[:3]:
                self.relations.append(("apart", a, b))
            return
        if near:
            if layer == "Metal1":
                self.neighbours[a.key].add(b.key)
                self.neighbours[b.key].add(a.key)
            if a.fixed or b.fixed:
                fixed, free = (a, b) if a.fixed else (b, a)
                self.bar(free, [net for net in free.nets if net != fixed.fixed])
                return
            self.relations.append(("same", a, b))
            return
        box = gap_box(ra, rb)
        if box is None:
            self.corner(a, ra, b, rb, index)
            return
        bridges = []
        for j in index.near(box, 0):
            element, rect = index.entries[j]
            if element is a or element is b:
                continue
            if rect.contains(box) and touching(rect, ra) and touching(rect, rb):
                if element.fixed:
                    return
                bridges.append(element)
        if a.fixed or b.fixed:
            fixed, free = (a, b) if a.fixed else (b, a)
            self.relations.append(("needs", free, bridges))
        else:
            self.relations.append(("bridged", a, b, bridges))

    def corner(self, a, ra, b, rb, index):
        """Two shapes close across a corner: one net, and neither pair of facing sides left bare.

        The sides that face each other across the corner are the vertical pair and the horizontal
        pair. Each pair is safe once a shape of the same net runs over one of its two sides.
        """
        if a.fixed or b.fixed:
            fixed, free = (a, b) if a.fixed else (b, a)
            self.bar(free, [net for net in free.nets if net != fixed.fixed])
        else:
            self.relations.append(("same", a, b))
        left, right = ((a, ra), (b, rb)) if ra.x2 <= rb.x1 else ((b, rb), (a, ra))
        low, high = ((a, ra), (b, rb)) if ra.y2 <= rb.y1 else ((b, rb), (a, ra))
        sides = {
            "vertical": [(left, lambda e, r: e.x1 <= r.x2 < e.x2 and e.y1 <= r.y1 and e.y2 >= r.y2),
                         (right, lambda e, r: e.x1 < r.x1 <= e.x2 and e.y1 <= r.y1 and e.y2 >= r.y2)],
            "horizontal": [(low, lambda e, r: e.y1 <= r.y2 < e.y2 and e.x1 <= r.x1 and e.x2 >= r.x2),
                           (high, lambda e, r: e.y1 < r.y1 <= e.y2 and e.x1 <= r.x1 and e.x2 >= r.x2)],
        }
        for pairs in sides.values():
            covers = []
            for (owner, rect), covering in pairs:
                for j in index.near(rect, 1):
                    element, shape = index.entries[j]
                    if element is a or element is b or not touching(shape, rect) or not covering(shape, rect):
                        continue
                    if element.fixed:
                        covers = None
                        break
                    covers.append(element)
                if covers is None:
                    break
            if covers is None:
                continue
            if a.fixed or b.fixed:
                self.relations.append(("needs", b if a.fixed else a, covers))
            else:
                self.relations.append(("bridged", a, b, covers))

    # MODEL
    def build(self):
        if not hasattr(self, "relations"):
            self.analyse()
        model = cp_model.CpModel()
        self.model = model
        self.use = {}
        for element in self.elements:
            for net in element.nets:
                if net not in self.barred[element.key]:
                    self.use[element.key, net] = model.NewBoolVar("")
            present = [self.use[element.key, net] for net in element.nets if (element.key, net) in self.use]
            if len(present) > 1:
                model.AddAtMostOne(present)

        # RULES BETWEEN SHAPES
        for relation in self.relations:
            kind = relation[0]
            if kind == "apart":
                _, a, b = relation
                model.Add(self.used(a) + self.used(b) <= 1)
            elif kind == "same":
                _, a, b = relation
                for net in sorted(set(a.nets) | set(b.nets)):
                    mine = self.use.get((a.key, net))
                    if mine is not None:
                        model.Add(mine + self.used(b) - self.use.get((b.key, net), 0) <= 1)
            elif kind == "bridged":
                _, a, b, bridges = relation
                model.Add(self.used(a) + self.used(b) - sum(self.used(e) for e in bridges) <= 1)
            elif kind == "needs":
                _, a, bridges = relation
                model.Add(self.used(a) - sum(self.used(e) for e in bridges) <= 0)

        # every site and pin is made once
        for site in self.frame.sites:
            contacts = [e for e in self.elements if e.kind == "diffusion contact" and e.key[1] == site.index]
            at = {}
            for r in sorted({e.key[2] for e in contacts}):
                terms = [self.use[e.key, site.net] for e in contacts if e.key[2] == r and (e.key, site.net) in self.use]
                if terms:
                    model.AddAtMostOne(terms)
                    at[r] = sum(terms)
            if not at:
                raise RoutingError(f"{self.placement.cell}: no contact fits the {site.net} diffusion at x = {site.x} nm")
            model.Add(sum(at.values()) >= 1)
            # the contacts of one diffusion form one run, joined by its strip
            ordered = sorted(at)
            for i, low in enumerate(ordered):
                for high in ordered[i + 2:]:
                    for middle in ordered[i + 1:ordered.index(high)]:
                        model.Add(at[middle] >= at[low] + at[high] - 1)
            if site.net in SUPPLIES:
                outer = ordered[0] if site.net == "VSS" else ordered[-1]
                drop = self.by_key.get(("drop", site.net, site.index))
                if drop is None or outer != (0 if site.net == "VSS" else len(self.template.rows) - 1):
                    raise RoutingError(f"{self.placement.cell}: the {site.net} diffusion at x = {site.x} nm cannot reach its rail")
                model.Add(at[outer] == 1)
                model.Add(self.use[drop.key, site.net] == 1)
            for low, high in zip(ordered, ordered[1:]):
                strip = self.by_key.get(("strip", site.index, low))
                if strip is not None and (strip.key, site.net) in self.use:
                    joined = self.use[strip.key, site.net]
                    model.Add(joined >= at[low] + at[high] - 1)
                    model.Add(joined <= at[low])
                    model.Add(joined <= at[high])
                else:
                    model.Add(at[low] + at[high] <= 1)
        for net in self.schematic.signal_ports():
            pins = [self.use[e.key, net] for e in self.elements if e.kind == "pin" and e.key[1] == net
                    and (e.key, net) in self.use]
            if not pins:
                raise RoutingError(f"{self.placement.cell}: no place for the pin of {net}")
            model.AddExactlyOne(pins)

        self.add_flows()
        self.objectives()

    def used(self, element):
        if element.fixed:
            return 1
        return sum(self.use[element.key, net] for net in element.nets if (element.key, net) in self.use)

    def add_flows(self):
        model = self.model
        self.flow = []
        arcs_by_net = defaultdict(list)
        for element in self.elements:
            if element.kind in CONNECTORS:
                a, b = element.ends
                for net in element.nets:
                    if (element.key, net) in self.use:
                        arcs_by_net[net] += [(element, a, b), (element, b, a)]
            elif element.kind == "pin":
                net = element.key[1]
                if (element.key, net) not in self.use:
                    continue
                for node in element.covers:
                    if node in self.nodes:
                        arcs_by_net[net] += [(element, node, ("pin", net)), (element, ("pin", net), node)]

        self.routed = []
        carried = defaultdict(list)
        for net in self.nets:
            terminals = self.terminals.get(net, [])
            if len(terminals) < 2:
                continue
            self.routed.append(net)
            root, sinks = terminals[0], terminals[1:]
            for sink in sinks:
                balance = defaultdict(list)
                entering = defaultdict(list)
                both_ways = defaultdict(list)
                for element, tail, head in arcs_by_net[net]:
                    variable = model.NewBoolVar("")
                    model.AddImplication(variable, self.use[element.key, net])
                    balance[head].append(variable)
                    balance[tail].append(-variable)
                    entering[head].append(variable)
                    carried[element.key, net].append(variable)
                    both_ways[element.key, tail, head].append(variable)
                    self.flow.append(variable)
                # no flow runs out and back along one element
                for (key, tail, head), forward in both_ways.items():
                    if repr(tail) < repr(head):
                        model.Add(sum(forward) + sum(both_ways[key, head, tail]) <= 1)
                for terminal in (root, sink):
                    if terminal not in balance:
                        raise RoutingError(f"{self.placement.cell}: terminal {terminal} of {net} cannot be reached")
                for node, terms in balance.items():
                    demand = 1 if node == sink else -1 if node == root else 0
                    model.Add(sum(terms) == demand)
                    # flow never passes through a terminal, so wires join every terminal
                    if node in terminals and node != sink:
                        model.Add(sum(entering[node]) == 0)

        # every used element carries flow, so nothing dangles
        for (key, net), use in self.use.items():
            element = self.by_key[key]
            if element.kind in FREE or net in SUPPLIES:
                continue
            if net not in self.routed:
                model.Add(use == 0)
            else:
                model.Add(use <= sum(carried[key, net]))

    def objectives(self):
        weight = {net: SWITCHING_WEIGHT if net in self.switching else 1 for net in self.nets}
        self.wire = sum(weight[net] * (self.by_key[key].length // 5) * use
                        for (key, net), use in self.use.items() if self.by_key[key].length)
        self.contacts = -sum(use for (key, net), use in self.use.items() if self.by_key[key].kind == "diffusion contact")
        order = sorted(self.elements, key=lambda e: repr(e.key))
        self.tie_break = sum((rank + 1) * self.used(e) for rank, e in enumerate(order))

    # SOLVING
    def solver(self, limit, linearization, first=False):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 11
        solver.parameters.max_deterministic_time = limit
        solver.parameters.linearization_level = linearization
        solver.parameters.stop_after_first_solution = first
        return solver

    def solve(self, limits):
        """Stages one after the other, each bounded by the last; a fast first solution only where the wire stage finds none."""
        self.build()
        stages = []
        best = None
        steps = [("wire", self.wire, LINEARIZATION), ("first", self.wire, 0), ("wire again", self.wire, LINEARIZATION),
                 ("contacts", self.contacts, LINEARIZATION), ("tie-break", self.tie_break, LINEARIZATION)]
        for label, expression, linearization in steps:
            # the fast first solution and its polish are only wanted where the wire stage found nothing
            if label in ("first", "wire again") and best is not None:
                continue
            if label == "wire again" and stages[-1]["status"] not in ("OPTIMAL", "FEASIBLE"):
                continue
            for attempt in range(AREA_ROUNDS):
                solver = self.solver(limits[label], linearization, first=label == "first")
                self.model.Minimize(expression)
                status = solver.Solve(self.model)
                report = {"stage": label, "status": solver.StatusName(status), "time": round(solver.deterministic_time, 3)}
                if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                    break
                if not self.cut_small_pieces(solver):
                    break
                report["status"] = "SMALL PIECE"
            else:
                report["status"] = "SMALL PIECE"
            stages.append(report)
            if report["status"] not in ("OPTIMAL", "FEASIBLE"):
                if label == "wire" and report["status"] == "UNKNOWN":
                    continue
                if best is None:
                    return None, stages
                # a later stage that finds nothing keeps the routing of the stage before
                break
            best = solver
            value = int(round(solver.ObjectiveValue()))
            report.update(objective=value, bound=int(round(solver.BestObjectiveBound())))
            self.model.Add(expression <= value)
            self.model.ClearHints()
            for variable in list(self.use.values()) + self.flow:
                self.model.AddHint(variable, solver.Value(variable))
        return self.read(best, stages), stages

    def cut_small_pieces(self, solver):
        """Forbid every Metal1 piece under the rule's area unless a neighbour grows it; True if any was found."""
        used = {key: net for (key, net), use in self.use.items()
                if "Metal1" in self.by_key[key].shapes and solver.Value(use)}
        pieces = []
        seen = set()
        for key in sorted(used, key=repr):
            if key in seen:
                continue
            piece, stack = [], [key]
            seen.add(key)
            while stack:
                current = stack.pop()
                piece.append(current)
                for other in self.neighbours[current]:
                    if other in used and other not in seen:
                        seen.add(other)
                        stack.append(other)
            pieces.append(piece)
        least = rule.min_area(self.rules, "Metal1")
        found = False
        for piece in pieces:
            region = db.Region()
            for key in piece:
                rect = self.by_key[key].shapes["Metal1"]
                region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
            if any(key[0] == "drop" for key in piece) or region.merged().area() >= least:
                continue
            found = True
            inside = sum(self.use[key, used[key]] for key in piece)
            around = sum(self.use[other, net] for key in piece for other in self.neighbours[key]
                         if other not in piece and other in self.by_key
                         for net in self.by_key[other].nets if (other, net) in self.use)
            self.model.Add(inside - around <= len(piece) - 1)
        return found

    def read(self, solver, stages):
        used = {key: net for (key, net), use in self.use.items() if solver.Value(use)}
        lengths = {net: 0 for net in self.nets}
        pins = {}
        for key, net in used.items():
            element = self.by_key[key]
            lengths[net] += element.length
            if element.kind == "pin":
                pins[net] = element.shapes["Metal1"]
        return Routing(cell=self.placement.cell, elements=self.elements, used=used, wire_length=lengths, pins=pins,
                       status=stages)
