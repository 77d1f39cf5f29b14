from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import constraints as rule
from .geometry import Rect, centred, distance, gap_box, touching
from .place import SWITCHING_WEIGHT, input_nets, signal_nets, switching_nets

LAYERS = ("Metal1", "GatPoly", "Cont")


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
    wire_length: dict                # net -> nm
    pins: dict                       # net -> Rect
    status: list = field(default_factory=list)


def switching_weight(net, switching):
    return SWITCHING_WEIGHT if net in switching else 1


class RoutingModel:
    """Poly and Metal1 routing of one placement as a CP-SAT model."""

    def __init__(self, schematic, placement, frame, template, rules):
        self.schematic = schematic
        self.placement = placement
        self.frame = frame
        self.template = template
        self.rules = rules
        self.gate_nets = sorted({finger.gate for slot in placement.columns for finger in slot.values() if finger})
        self.nets = sorted(signal_nets(schematic))
        self.switching = switching_nets(schematic)
        self.inputs = input_nets(schematic)
        self.elements = []
        self.by_key = {}
        self.fixed = []
        self.terminals = defaultdict(list)
        self.make_elements()

    # ELEMENTS
    def add(self, element):
        if element.key in self.by_key:
            raise RoutingError(f"element {element.key} made twice")
        self.by_key[element.key] = element
        self.elements.append(element)
        return element

    def make_elements(self):
        frame, template, rules = self.frame, self.template, self.rules
        columns = frame.columns
        rows = template.rows
        gap_rows = template.gap_rows
        metal_half = rule.width(rules, "Metal1") // 2
        poly_half = rule.width(rules, "GatPoly") // 2
        pad_half = rule.poly_pad(rules) // 2
        contact_half = rules["Cnt_a"] // 2
        cap = contact_half + rule.metal_endcap(rules)
        routing = tuple(self.nets)
        gates = tuple(net for net in self.nets if net in self.gate_nets)

        # fixed shapes
        for net, rect in frame.rails.items():
            self.fixed.append(Element(("rail", net), "rail", {"Metal1": rect}, (net,), fixed=net))
        for finger, rect in frame.gates:
            self.fixed.append(Element(("gate", finger.name), "gate", {"GatPoly": rect}, (finger.gate,), fixed=finger.gate))
            self.terminals[finger.gate].append(("gate", finger.name))
        strip_rows = {}
        for strip in frame.strips:
            self.fixed.append(Element(("strip", strip.index), "strip", {"Metal1": strip.metal}, (strip.net,), fixed=strip.net))
            for contact in strip.contacts:
                self.fixed.append(Element(("diffusion contact", strip.index, contact.y1), "contact", {"Cont": contact}, (strip.net,), fixed=strip.net))
            if strip.net in self.nets:
                self.terminals[strip.net].append(("strip", strip.index))
            column = columns.index(strip.x)
            for row in strip.rows:
                strip_rows[column, rows.index(row)] = strip
        for contact in frame.tie_contacts:
            self.fixed.append(Element(("tie contact", contact.x1, contact.y1), "contact", {"Cont": contact}, ()))

        # metal nodes and wires
        for c, x in enumerate(columns):
            for r, y in enumerate(rows):
                strip = strip_rows.get((c, r))
                nets = (strip.net,) if strip else routing
                self.add(Element(("m", c, r), "node", {"Metal1": centred(x, y, metal_half, metal_half)}, nets,
                                 fixed=strip.net if strip else None))
        for c in range(len(columns) - 1):
            x1, x2 = columns[c], columns[c + 1]
            for r, y in enumerate(rows):
                self.add(Element(("mh", c, r), "wire", {"Metal1": Rect(x1 - metal_half, y - metal_half, x2 + metal_half, y + metal_half)},
                                 routing, ends=(("m", c, r), ("m", c + 1, r)), length=x2 - x1,
                                 path=("Metal1", 2 * metal_half, metal_half, metal_half, ((x1, y), (x2, y)))))
        for c, x in enumerate(columns):
            for r in range(len(rows) - 1):
                y1, y2 = rows[r], rows[r + 1]
                inside = strip_rows.get((c, r)) is not None and strip_rows.get((c, r)) is strip_rows.get((c, r + 1))
                if inside:
                    net = strip_rows[c, r].net
                    self.add(Element(("mv", c, r), "strip wire", {"Metal1": Rect(x - metal_half, y1 - metal_half, x + metal_half, y2 + metal_half)},
                                     (net,), ends=(("m", c, r), ("m", c, r + 1)), fixed=net))
                    continue
                self.add(Element(("mv", c, r), "wire", {"Metal1": Rect(x - metal_half, y1 - metal_half, x + metal_half, y2 + metal_half)},
                                 routing, ends=(("m", c, r), ("m", c, r + 1)), length=y2 - y1,
                                 path=("Metal1", 2 * metal_half, metal_half, metal_half, ((x, y1), (x, y2)))))
        for (c, r), strip in strip_rows.items():
            if strip.net in self.nets:
                self.add(Element(("strip tap", strip.index, c, r), "tap", {}, (strip.net,),
                                 ends=(("strip", strip.index), ("m", c, r)), fixed=strip.net))

        # pins
        pin_half = template.pin_width // 2
        for net in self.schematic.signal_ports():
            self.terminals[net].append(("pin", net))
            for c, x in enumerate(columns):
                for first in range(len(rows)):
                    for count in (template.pin_rows, template.pin_rows + 1):
                        last = first + count - 1
                        if last >= len(rows):
                            continue
                        rect = Rect(x - pin_half, rows[first] - metal_half, x + pin_half, rows[last] + metal_half)
                        self.add(Element(("pin", net, c, first, last), "pin", {"Metal1": rect}, (net,),
                                         covers=tuple(("m", c, r) for r in range(first, last + 1))))

        # poly nodes and wires in the gap
        gap_index = [rows.index(row) for row in gap_rows]
        for c, x in enumerate(columns):
            for r in gap_index:
                self.add(Element(("p", c, r), "node", {"GatPoly": centred(x, rows[r], poly_half, poly_half)}, gates))
        for c in range(len(columns) - 1):
            x1, x2 = columns[c], columns[c + 1]
            for r in gap_index:
                y = rows[r]
                self.add(Element(("ph", c, r), "wire", {"GatPoly": Rect(x1 - poly_half, y - poly_half, x2 + poly_half, y + poly_half)},
                                 gates, ends=(("p", c, r), ("p", c + 1, r)), length=x2 - x1,
                                 path=("GatPoly", 2 * poly_half, poly_half, poly_half, ((x1, y), (x2, y)))))
                self.add(Element(("pH", c, r), "wire", {"GatPoly": Rect(x1 - poly_half, y - pad_half, x2 + poly_half, y + pad_half)},
                                 gates, ends=(("p", c, r), ("p", c + 1, r)), length=x2 - x1,
                                 path=("GatPoly", 2 * pad_half, poly_half, poly_half, ((x1, y), (x2, y)))))
        for c, x in enumerate(columns):
            for r1, r2 in zip(gap_index, gap_index[1:]):
                y1, y2 = rows[r1], rows[r2]
                self.add(Element(("pv", c, r1), "wire", {"GatPoly": Rect(x - poly_half, y1 - poly_half, x + poly_half, y2 + poly_half)},
                                 gates, ends=(("p", c, r1), ("p", c, r2)), length=y2 - y1,
                                 path=("GatPoly", 2 * poly_half, poly_half, poly_half, ((x, y1), (x, y2)))))

        # gate stubs into the gap
        for finger, rect in frame.gates:
            if finger.gate not in self.nets:
                continue
            c = columns.index(self.placement.xs[frame.gate_columns[finger.name]])
            x = columns[c]
            activ = [r for name, r in frame.activ if name == finger.name and r.x1 <= x <= r.x2][0]
            if finger.kind == "n":
                r = gap_index[0]
                y1, y2 = activ.y2, rows[r]
                shape = Rect(x - poly_half, y1, x + poly_half, y2 + poly_half)
                points = ((x, y1), (x, y2))
                extensions = (0, poly_half)
            else:
                r = gap_index[-1]
                y1, y2 = rows[r], activ.y1
                shape = Rect(x - poly_half, y1 - poly_half, x + poly_half, y2)
                points = ((x, y1), (x, y2))
                extensions = (poly_half, 0)
            self.add(Element(("stub", finger.name), "wire", {"GatPoly": shape}, (finger.gate,),
                             ends=(("gate", finger.name), ("p", c, r)), length=abs(y2 - y1),
                             path=("GatPoly", 2 * poly_half, extensions[0], extensions[1], points)))

        # gate contacts
        for c, x in enumerate(columns):
            for r in gap_index:
                y = rows[r]
                for variant, (hx, hy) in (("v", (metal_half, cap)), ("h", (cap, metal_half))):
                    self.add(Element(("pc", c, r, variant), "gate contact",
                                     {"GatPoly": centred(x, y, pad_half, pad_half),
                                      "Cont": centred(x, y, contact_half, contact_half),
                                      "Metal1": centred(x, y, hx, hy)},
                                     gates, ends=(("p", c, r), ("m", c, r))))

        self.prune()

    def prune(self):
        """Drop candidates that break a rule against the fixed layout."""
        frame, rules = self.frame, self.rules
        width = frame.width
        metal_side = rule.side_clearance(rules, "Metal1")
        poly_side = rule.side_clearance(rules, "GatPoly")
        diffusion_contacts = [e.shapes["Cont"] for e in self.fixed if e.kind == "contact"]
        kept = []
        for element in self.elements:
            if element.fixed:
                kept.append(element)
                continue
            metal = element.shapes.get("Metal1")
            poly = element.shapes.get("GatPoly")
            cut = element.shapes.get("Cont")
            if metal and (metal.x1 < metal_side or metal.x2 > width - metal_side):
                continue
            if poly and (poly.x1 < poly_side or poly.x2 > width - poly_side):
                continue
            if poly:
                own = element.key[1] if element.key[0] == "stub" else None
                if any(distance(poly, rect) < rule.poly_to_activ(rules) for name, rect in frame.activ if name != own or own is None):
                    continue
                if any(distance(poly, contact) < rule.contact_to_gate(rules) for contact in diffusion_contacts):
                    continue
            if cut:
                if any(distance(cut, rect) < rule.poly_contact_to_activ(rules) for _, rect in frame.activ):
                    continue
                if any(distance(cut, fixed.shapes["Cont"]) < rule.spacing(rules, "Cont") for fixed in self.fixed if fixed.kind == "contact"):
                    continue
            kept.append(element)
        self.elements = kept
        self.by_key = {element.key: element for element in kept}

    # MODEL
    def build(self):
        model = cp_model.CpModel()
        self.model = model
        rules = self.rules
        self.use = {}
        for element in self.elements:
            for net in element.nets:
                if element.fixed:
                    self.use[element.key, net] = 1 if net == element.fixed else 0
                else:
                    self.use[element.key, net] = model.NewBoolVar(f"use_{element.key}_{net}")
            if not element.fixed and len(element.nets) > 1:
                model.AddAtMostOne(self.use[element.key, net] for net in element.nets)

        self.add_conflicts()

        # wires need their ends, contacts their node and pad, pins their net
        for element in self.elements:
            if element.fixed or element.kind not in ("wire", "gate contact"):
                continue
            for net in element.nets:
                for end in element.ends:
                    if end[0] in ("m", "p") and end in self.by_key:
                        node_use = self.use.get((end, net), 0)
                        model.Add(self.use[element.key, net] <= node_use)
                    elif end[0] in ("m", "p"):
                        model.Add(self.use[element.key, net] == 0)
        for net in self.schematic.signal_ports():
            pins = [e for e in self.elements if e.kind == "pin" and e.key[1] == net]
            if not pins:
                raise RoutingError(f"{self.placement.cell}: no place for the pin of {net}")
            model.AddExactlyOne(self.use[e.key, net] for e in pins)

        self.add_flows()
        self.length_terms()

    def area_layers(self, element):
        return [layer for layer in LAYERS if layer in element.shapes]

    def add_conflicts(self):
        model, rules = self.model, self.rules
        candidates = [e for e in self.elements if not e.fixed]
        everything = self.elements + self.fixed
        by_layer = defaultdict(list)
        for element in everything:
            for layer, rect in element.shapes.items():
                by_layer[layer].append((element, rect))
        self.conflicts = 0
        for layer, entries in by_layer.items():
            space = rule.spacing(rules, layer)
            entries.sort(key=lambda pair: pair[1].x1)
            for i, (a, ra) in enumerate(entries):
                for b, rb in entries[i + 1:]:
                    if rb.x1 > ra.x2 + space:
                        break
                    if a is b or (a.fixed and b.fixed):
                        continue
                    self.pair(layer, a, ra, b, rb, space, entries)

    def used(self, element):
        if element.fixed:
            return 1
        return sum(self.use[element.key, net] for net in element.nets)

    def pair(self, layer, a, ra, b, rb, space, entries):
        model = self.model
        wide_space, wide_width = rule.wide_spacing(self.rules)
        if layer == "Metal1" and (a.kind == "rail" or b.kind == "rail"):
            space = max(space, wide_space)
        near = touching(ra, rb)
        gap = distance(ra, rb)
        if not near and gap >= space:
            return
        if layer == "Cont":
            if a.fixed or b.fixed:
                free = b if a.fixed else a
                for net in free.nets:
                    model.Add(self.use[free.key, net] == 0)
            else:
                model.Add(self.used(a) + self.used(b) <= 1)
            self.conflicts += 1
            return
        if near:
            # touching shapes carry one net
            if a.fixed or b.fixed:
                fixed, free = (a, b) if a.fixed else (b, a)
                for net in free.nets:
                    if net != fixed.fixed and not free.fixed:
                        model.Add(self.use[free.key, net] == 0)
                return
            for net in set(a.nets) | set(b.nets):
                mine = self.use.get((a.key, net), 0)
                model.Add(mine + self.used(b) - self.use.get((b.key, net), 0) <= 1)
            self.conflicts += 1
            return
        box = gap_box(ra, rb)
        bridges = []
        if box is not None:
            for element, rect in entries:
                if element is a or element is b:
                    continue
                if rect.contains(box) and touching(rect, ra) and touching(rect, rb):
                    if element.fixed:
                        return
                    bridges.append(element)
        model.Add(self.used(a) + self.used(b) - sum(self.used(e) for e in bridges) <= 1)
        self.conflicts += 1

    def add_flows(self):
        model = self.model
        self.flow = {}
        arcs_by_net = defaultdict(list)
        for element in self.elements:
            if element.kind not in ("wire", "gate contact", "strip wire", "tap"):
                continue
            a, b = element.ends
            for net in element.nets:
                arcs_by_net[net].append((element, a, b))
                arcs_by_net[net].append((element, b, a))
        pin_arcs = defaultdict(list)
        for element in self.elements:
            if element.kind == "pin":
                net = element.key[1]
                for node in element.covers:
                    if node in self.by_key and net in self.by_key[node].nets:
                        pin_arcs[net].append((element, node, ("pin", net)))
                        pin_arcs[net].append((element, ("pin", net), node))

        self.routed = []
        for net in self.nets:
            terminals = self.terminals.get(net, [])
            if len(terminals) < 2:
                continue
            self.routed.append(net)
            root, sinks = terminals[0], terminals[1:]
            arcs = arcs_by_net[net] + pin_arcs[net]
            carried = defaultdict(list)
            for sink in sinks:
                balance = defaultdict(list)
                for index, (element, tail, head) in enumerate(arcs):
                    variable = model.NewBoolVar("")
                    use = self.use[element.key, net]
                    if isinstance(use, int):
                        if use == 0:
                            model.Add(variable == 0)
                    else:
                        model.AddImplication(variable, use)
                    balance[head].append(variable)
                    balance[tail].append(-variable)
                    carried[element.key].append(variable)
                    self.flow[net, sink, index] = variable
                for node, terms in balance.items():
                    demand = 1 if node == sink else -1 if node == root else 0
                    model.Add(sum(terms) == demand)
                for terminal in (root, sink):
                    if terminal not in balance:
                        raise RoutingError(f"{self.placement.cell}: terminal {terminal} of {net} cannot be reached")
            # every used element carries flow of some sink
            for element in self.elements:
                if element.fixed or net not in element.nets:
                    continue
                use = self.use[element.key, net]
                if element.kind in ("wire", "gate contact", "pin"):
                    model.Add(use <= sum(carried[element.key]))
                elif element.kind == "node":
                    touching_flow = [v for key in self.incident(element.key) for v in carried[key]]
                    model.Add(use <= sum(touching_flow))
        for net in self.nets:
            if net not in self.routed:
                for element in self.elements:
                    if not element.fixed and net in element.nets:
                        model.Add(self.use[element.key, net] == 0)

    def incident(self, node):
        if not hasattr(self, "incidence"):
            self.incidence = defaultdict(list)
            for element in self.elements:
                for end in element.ends:
                    self.incidence[end].append(element.key)
                for covered in element.covers:
                    self.incidence[covered].append(element.key)
        return self.incidence[node]

    def length_terms(self):
        self.net_length = {}
        for net in self.nets:
            terms = [element.length // 5 * self.use[element.key, net] for element in self.elements
                     if not element.fixed and element.length and net in element.nets]
            self.net_length[net] = sum(terms)
        self.switching_length = sum(self.net_length[net] for net in self.nets if net in self.switching)
        self.other_length = sum(self.net_length[net] for net in self.nets if net not in self.switching)
        order = sorted((e for e in self.elements if not e.fixed), key=lambda e: e.key)
        self.tie_break = sum((rank + 1) * self.used(e) for rank, e in enumerate(order))

    # SOLVING
    def solve(self, limits):
        self.build()
        stages = []
        solver = None
        steps = [("switching wire", self.switching_length), ("other wire", self.other_length), ("tie-break", self.tie_break)]
        for label, expression in steps:
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            solver.parameters.random_seed = 11
            solver.parameters.max_deterministic_time = limits[label]
            self.model.Minimize(expression)
            status = solver.Solve(self.model)
            name = solver.StatusName(status)
            report = {"stage": label, "status": name, "time": round(solver.deterministic_time, 3)}
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                stages.append(report)
                return None, stages
            value = int(round(solver.ObjectiveValue()))
            report.update(objective=value, bound=int(round(solver.BestObjectiveBound())))
            stages.append(report)
            self.model.ClearHints()
            for variable in self.all_variables():
                self.model.AddHint(variable, solver.Value(variable))
            self.model.Add(expression <= value)
            self.best = solver
        return self.read(solver, stages), stages

    def all_variables(self):
        return [v for v in self.use.values() if not isinstance(v, int)] + list(self.flow.values())

    def read(self, solver, stages):
        used = {}
        for element in self.elements:
            if element.fixed:
                continue
            for net in element.nets:
                if solver.Value(self.use[element.key, net]):
                    used[element.key] = net
        lengths = {net: 0 for net in self.nets}
        pins = {}
        for key, net in used.items():
            element = self.by_key[key]
            lengths[net] += element.length
            if element.kind == "pin":
                pins[net] = element.shapes["Metal1"]
        return Routing(cell=self.placement.cell, elements=self.elements, used=used, wire_length=lengths, pins=pins,
                       status=stages)
