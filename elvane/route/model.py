from collections import defaultdict

from ortools.sat.python import cp_model

from .. import constraints as rule
from ..geometry import centred
from ..place import SWITCHING_WEIGHT, input_nets, switching_nets
from ..schematic import SUPPLIES
from . import stages
from .elements import Candidates, RoutingError
from .relations import Relations

EDGES = ("wire", "gate contact", "diffusion contact", "tap", "via", "strap")
LEAVES = ("diffusion contact",)
FREE = ("diffusion contact", "strip wire", "drop")
STRAP_WEIGHT = 4                 # Metal2 length against Metal1 length
VIA_COST = 100                   # each Via1, in 5 nm steps of Metal1
ACCESS_COST = 2000               # each track offset over an input pin's strip with no free Via1 site


class RoutingModel(Candidates):
    """Contacts, poly, Metal1 and Metal2 straps of one placement as a CP-SAT model."""

    def __init__(self, schematic, placement, frame, template, rules):
        super().__init__(schematic, placement, frame, template, rules)
        self.switching = switching_nets(schematic)
        self.metal2 = [e for e in self.elements if "Metal2" in e.shapes]
        self.near_track = {}
        self.site_blockers = {}

    def analyse(self):
        self.relations = Relations(self.elements, self.fixed, self.rules)
        self.conflicts = len(self.relations)

    def solve(self, limits):
        return stages.solve(self, limits)

    # MODEL
    def build(self):
        if not hasattr(self, "relations"):
            self.analyse()
        model = cp_model.CpModel()
        self.model = model
        self.use = {}
        self.hinted = []
        for element in self.elements:
            for net in element.nets:
                if net not in self.relations.barred[element.key]:
                    self.use[element.key, net] = model.NewBoolVar("")
            present = [self.use[element.key, net] for net in element.nets if (element.key, net) in self.use]
            if len(present) > 1:
                model.AddAtMostOne(present)
        self.hinted += list(self.use.values())

        self.add_relations()
        self.add_sites()
        self.add_pins()
        self.add_trees()
        self.add_pin_access()
        self.add_track_access()
        self.objectives()

    def used(self, element):
        if element.fixed:
            return 1
        return sum(self.use[element.key, net] for net in element.nets if (element.key, net) in self.use)

    # RULES BETWEEN SHAPES
    def add_relations(self):
        model = self.model
        for relation in self.relations.relations:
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

    # SITES AND PINS
    def add_sites(self):
        """Every diffusion gets one run of contacts joined by its strip; supplies drop to their rail."""
        model = self.model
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

    def add_pins(self):
        for net in self.schematic.signal_ports():
            pins = [self.use[e.key, net] for e in self.elements if e.kind == "pin" and e.key[1] == net
                    and (e.key, net) in self.use]
            if not pins:
                raise RoutingError(f"{self.placement.cell}: no place for the pin of {net}")
            self.model.AddExactlyOne(pins)

    # TREES
    def add_trees(self):
        """Each net is a tree of its used edges, rooted at its first terminal."""
        arcs_by_net = defaultdict(list)
        for element in self.elements:
            if element.kind in EDGES:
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
        for net in self.nets:
            if len(self.terminals.get(net, [])) >= 2:
                self.routed.append(net)
                self.add_tree(net, self.terminals[net], arcs_by_net[net])

        # a net with one terminal is its diffusion alone
        for (key, net), use in self.use.items():
            if net not in self.routed and net not in SUPPLIES and self.by_key[key].kind not in FREE:
                self.model.Add(use == 0)

    def add_tree(self, net, terminals, arcs):
        """An arborescence over the net's arcs, and one 0/1 flow for each sink inside it.

        Every node but the root has at most one parent, and depth grows along every chosen arc, so
        no chosen arc can lie on a cycle. A loop of wires could otherwise carry a flow of its own and
        be drawn as floating metal.
        """
        model = self.model
        root, sinks = terminals[0], terminals[1:]
        chosen = {}
        into = defaultdict(list)
        by_element = defaultdict(list)
        for element, tail, head in arcs:
            variable = model.NewBoolVar("")
            chosen[element.key, tail, head] = variable
            into[head].append(variable)
            by_element[element.key].append(variable)
        self.hinted += list(chosen.values())
        for terminal in terminals:
            if terminal not in into:
                raise RoutingError(f"{self.placement.cell}: terminal {terminal} of {net} cannot be reached")

        # each used element is one edge of the tree; a pin strip may hold several
        for key, variables in by_element.items():
            use = self.use[key, net]
            if self.by_key[key].kind == "pin":
                for variable in variables:
                    model.AddImplication(variable, use)
            else:
                model.Add(sum(variables) == use)

        # PARENTS AND DEPTH
        nodes = sorted({node for _, tail, head in chosen for node in (tail, head)}, key=repr)
        depth = {node: model.NewIntVar(0, len(nodes), "") for node in nodes}
        self.hinted += list(depth.values())
        model.Add(depth[root] == 0)
        for node in nodes:
            if node == root:
                model.Add(sum(into[node]) == 0)
            elif node in terminals:
                model.Add(sum(into[node]) == 1)
            else:
                model.AddAtMostOne(into[node])
        for (key, tail, head), variable in chosen.items():
            if tail != root:
                model.Add(variable <= sum(into[tail]))
            model.Add(depth[head] >= depth[tail] + 1).OnlyEnforceIf(variable)

        # FLOWS
        carried = defaultdict(list)
        for sink in sinks:
            balance = defaultdict(list)
            entering = defaultdict(list)
            for arc, variable in chosen.items():
                flow = model.NewBoolVar("")
                model.AddImplication(flow, variable)
                _, tail, head = arc
                balance[head].append(flow)
                balance[tail].append(-flow)
                entering[head].append(flow)
                carried[arc].append(flow)
                self.hinted.append(flow)
            for node, terms in balance.items():
                demand = 1 if node == sink else -1 if node == root else 0
                model.Add(sum(terms) == demand)
                # flow may cross a diffusion along its strip, but never a gate or a pin
                if node in terminals and node != sink and node[0] != "diffusion":
                    model.Add(sum(entering[node]) == 0)

        # every edge but a contact lies on the way to a sink, so nothing dangles
        for arc, variable in chosen.items():
            if self.by_key[arc[0]].kind not in LEAVES:
                model.Add(variable <= sum(carried[arc]))

    # PIN ACCESS
    def add_pin_access(self):
        """Every pin keeps one Via1 site for the block's router clear of the straps beside it."""
        model, rules = self.model, self.rules
        keepout = rule.pin_access_keepout(rules)
        across, along = rule.pin_via_site(rules)
        metal2 = [e for e in self.elements if "Metal2" in e.shapes]
        for pin in self.elements:
            if pin.kind != "pin" or not any((pin.key, net) in self.use for net in pin.nets):
                continue
            rect = pin.shapes["Metal1"]
            if rect.width < across or rect.height < along:
                raise RoutingError(f"{self.placement.cell}: the pin strip at x = {rect.x1} nm holds no Via1 site")
            x = (rect.x1 + rect.x2) // 2
            low, high = rect.y1 + along // 2, rect.y2 - along // 2
            near = [e for e in metal2 if abs((e.shapes["Metal2"].x1 + e.shapes["Metal2"].x2) // 2 - x) < keepout]
            # a site is free or blocked only where a strap starts or ends, so those are the sites to try
            centres = {low, high}
            grid = rules["grid"]
            for element in near:
                strap = element.shapes["Metal2"]
                reach = rule.pin_access_reach(rules, x, strap)
                if reach is None:
                    continue
                below, above = (strap.y1 - reach) // grid * grid, -(-(strap.y2 + reach) // grid) * grid
                centres.update(y for y in (below, above) if low <= y <= high)
            keeps = []
            for y in sorted(centres):
                site = centred(x, y, across // 2, along // 2)
                blockers = [e for e in near if rule.pin_access_blocked(rules, site, e.shapes["Metal2"])]
                if not blockers:
                    keeps = None
                    break
                keep = model.NewBoolVar("")
                for element in blockers:
                    model.Add(keep + self.used(element) <= 1)
                keeps.append(keep)
            if keeps is not None:
                model.Add(self.used(pin) <= sum(keeps))
                self.hinted += keeps

    # TRACKS OVER THE INPUT PINS
    def beside(self, x):
        """Metal2 candidates close enough to the track at x to block a Via1 on it."""
        if x not in self.near_track:
            reach = self.rules.via1_metal2_short // 2 + rule.spacing(self.rules, "Metal2")
            self.near_track[x] = [e for e in self.metal2
                                  if e.shapes["Metal2"].x1 - reach < x < e.shapes["Metal2"].x2 + reach]
        return self.near_track[x]

    def track_sites(self, net):
        """Via1 sites where the block's Metal2 tracks cross the routing rows over Metal1 that may carry net.

        Returns {offset: {(x, y): elements whose Metal1 holds the site}}.
        """
        offsets = rule.track_offsets(self.template.site)
        pitch = rule.METAL2_TRACKS[1]
        sites = {offset: defaultdict(list) for offset in offsets}
        for element in self.elements:
            rect = element.shapes.get("Metal1")
            if rect is None or net not in element.nets:
                continue
            for offset in offsets:
                for x in range(offset + -(-(rect.x1 - offset) // pitch) * pitch, rect.x2 + 1, pitch):
                    for y in self.template.rows:
                        if rect.y1 <= y <= rect.y2:
                            sites[offset][x, y].append(element)
        return sites

    def blockers(self, x, y):
        if (x, y) not in self.site_blockers:
            self.site_blockers[x, y] = [e for e in self.beside(x)
                                        if rule.track_site_blocked(self.rules, x, y, e.shapes["Metal2"])]
        return self.site_blockers[x, y]

    def strip_offsets(self, pin):
        """The track offsets at which a Metal2 track crosses a pin strip."""
        rect = pin.shapes["Metal1"]
        pitch = rule.METAL2_TRACKS[1]
        return [offset for offset in rule.track_offsets(self.template.site)
                if offset + -(-(rect.x1 - offset) // pitch) * pitch <= rect.x2]

    def add_track_access(self):
        """A cost for each track offset at which a track crosses an input pin's strip but the net's Metal1 has
        no Via1 site clear of the other nets' Metal2."""
        model = self.model
        self.access_misses = []
        for net in sorted(input_nets(self.schematic)):
            pins = [e for e in self.elements if e.kind == "pin" and e.key[1] == net and (e.key, net) in self.use]
            for offset, sites in self.track_sites(net).items():
                crossed = [self.use[pin.key, net] for pin in pins if offset in self.strip_offsets(pin)]
                if not crossed:
                    continue
                usable = []
                for (x, y), elements in sorted(sites.items()):
                    holders = [self.use[e.key, net] for e in elements if (e.key, net) in self.use]
                    if not holders:
                        continue
                    site = model.NewBoolVar("")
                    model.Add(site <= sum(holders))
                    for element in self.blockers(x, y):
                        if any(other != net and (element.key, other) in self.use for other in element.nets):
                            model.Add(site + self.used(element) - self.use.get((element.key, net), 0) <= 1)
                    usable.append(site)
                miss = model.NewBoolVar("")
                model.Add(miss + sum(usable) >= sum(crossed))
                self.access_misses.append(miss)
                self.hinted += usable
        self.hinted += self.access_misses

    def blocked_offsets(self, used):
        """The track offsets at which a track crosses the strip of an input pin but the routing leaves the net
        no Via1 site clear of the other nets: (net, offset)."""
        blocked = []
        for net in sorted(input_nets(self.schematic)):
            pins = [self.by_key[key] for key, owner in used.items() if owner == net and self.by_key[key].kind == "pin"]
            for offset, sites in self.track_sites(net).items():
                if not any(offset in self.strip_offsets(pin) for pin in pins):
                    continue
                if not any(any(used.get(e.key) == net for e in elements)
                           and not any(used.get(e.key) not in (None, net) for e in self.blockers(x, y))
                           for (x, y), elements in sites.items()):
                    blocked.append((net, offset))
        return blocked

    # OBJECTIVES
    def cost(self, element):
        if element.kind == "via":
            return VIA_COST
        if element.kind == "strap":
            return STRAP_WEIGHT * (element.length // 5)
        return element.length // 5

    def objectives(self):
        weight = {net: SWITCHING_WEIGHT if net in self.switching else 1 for net in self.nets}
        self.wire = sum(weight[net] * self.cost(self.by_key[key]) * use
                        for (key, net), use in self.use.items() if self.cost(self.by_key[key]))
        self.wire += ACCESS_COST * sum(self.access_misses)
        contacts = [use for (key, net), use in self.use.items() if self.by_key[key].kind == "diffusion contact"]
        self.contacts = -sum(contacts)
        # wire first, then contacts: one unit of wire outweighs every contact together
        self.contact_uses = contacts
        self.cost_scale = len(contacts) + 1
        self.routing_cost = self.cost_scale * self.wire + self.contacts
