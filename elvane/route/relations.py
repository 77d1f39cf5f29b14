from collections import defaultdict

from .. import constraints as rule
from ..geometry import gap_box, touching, distance

BUCKET = 400
CUTS = ("Cont", "Via1")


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


class Relations:
    """Every rule relation between two candidate shapes, found once for the placement.

    Each relation is a tuple whose first word says how the model reads it: "apart" (never both),
    "same" (one net), "bridged" (both only with one of the bridges) and "needs" (only with a bridge).
    """

    def __init__(self, elements, fixed, rules):
        self.rules = rules
        self.relations = []
        self.barred = defaultdict(set)         # element key -> nets it may not carry
        self.neighbours = defaultdict(lambda: defaultdict(set))   # layer -> element key -> keys that touch it
        by_layer = defaultdict(list)
        for element in elements + fixed:
            for layer, rect in element.shapes.items():
                by_layer[layer].append((element, rect))
        for layer, entries in sorted(by_layer.items()):
            space = rule.spacing(rules, layer)
            reach = max(space, rule.wide_spacing(rules)[0]) if layer == "Metal1" else space
            index = Index(entries)
            for i, (a, ra) in enumerate(entries):
                for j in index.near(ra, reach):
                    if j <= i:
                        continue
                    b, rb = entries[j]
                    if a.fixed and b.fixed:
                        continue
                    self.relate(layer, a, ra, b, rb, space, index)

    def __len__(self):
        return len(self.relations)

    def bar(self, element, nets):
        self.barred[element.key].update(nets)

    def relate(self, layer, a, ra, b, rb, space, index):
        if layer == "Metal1" and (a.kind == "rail" or b.kind == "rail"):
            space = max(space, rule.wide_spacing(self.rules)[0])
        near = touching(ra, rb)
        if not near and distance(ra, rb) >= space:
            return
        if layer in CUTS:
            # cuts keep their spacing whatever their nets; the variants of one site share a cut
            if a.fixed or b.fixed:
                free = b if a.fixed else a
                self.bar(free, free.nets)
            elif a.key[:3] != b.key[:3]:
                self.relations.append(("apart", a, b))
            return
        if near:
            if layer in ("Metal1", "Metal2"):
                self.neighbours[layer][a.key].add(b.key)
                self.neighbours[layer][b.key].add(a.key)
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
