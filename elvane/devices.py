from dataclasses import dataclass, field

from . import constraints as rule
from .geometry import Rect, centred
from .schematic import SUPPLIES


@dataclass
class Site:
    """A diffusion that needs contacts: where they may go and which net they join."""

    net: str
    kind: str
    x: int
    rows: list
    index: int = 0


@dataclass
class Frame:
    """Everything that placement fixes before routing."""

    cell: str
    width: int
    height: int
    gate_length: int
    activ: list = field(default_factory=list)          # (finger name or None, Rect)
    gates: list = field(default_factory=list)          # (finger, Rect)
    sites: list = field(default_factory=list)
    ties: list = field(default_factory=list)           # Activ of the ties
    tie_contacts: list = field(default_factory=list)
    rails: dict = field(default_factory=dict)          # net -> Rect
    wells: list = field(default_factory=list)          # (layer, Rect)
    columns: list = field(default_factory=list)        # x of every routing column
    offsets: list = field(default_factory=list)        # extra columns of the gap rows, beside the gates
    gate_columns: dict = field(default_factory=dict)   # finger name -> column index


def finger_span(finger, template):
    if finger.kind == "n":
        return template.n_bottom, template.n_bottom + finger.width
    return template.p_top - finger.width, template.p_top


def contact_rows_in(low, high, template, rules):
    enclosure = rules["Cnt_c"]
    half = rules["Cnt_a"] // 2
    return [row for row in template.rows if row - half - enclosure >= low and row + half + enclosure <= high]


def fingers_in(placement):
    for kind in "np":
        for column, slot in enumerate(placement.columns):
            if slot[kind] is not None:
                yield kind, column, slot[kind]


def sides_of(placement, kind, column, finger):
    """Each side of a finger: its net, and the neighbour that shares its diffusion, if any."""
    for side, net in zip((-1, 1), placement.flips[finger.name]):
        gap_key = (kind, min(column, column + side))
        shared = 0 <= column + side < len(placement.columns) and placement.gaps.get(gap_key) == "shared"
        yield side, net, placement.columns[column + side][kind] if shared else None, gap_key


def build_frame(placement, template, rules):
    width, height = placement.width, template.height
    length = placement.gate_length
    half = length // 2
    frame = Frame(cell=placement.cell, width=width, height=height, gate_length=length)
    offset = rule.contact_offset(rules, length)
    extension = rule.end_extension(rules, length)
    step = rule.step_extension(rules)
    contact_half = rules["Cnt_a"] // 2

    # GATES AND DIFFUSION
    for kind, column, finger in fingers_in(placement):
        x = placement.xs[column]
        low, high = finger_span(finger, template)
        frame.activ.append((finger.name, Rect(x - half, low, x + half, high)))
        frame.gates.append((finger, Rect(x - half, low - rule.poly_endcap(rules), x + half, high + rule.poly_endcap(rules))))
        frame.gate_columns[finger.name] = column
        for side, net, neighbour, gap_key in sides_of(placement, kind, column, finger):
            if neighbour is not None:
                other_x = placement.xs[column + side]
                reach = abs(other_x - x) - length if neighbour.width >= finger.width else step
                far = x + side * (half + reach)
            else:
                far = x + side * extension
            near = x + side * half
            frame.activ.append((finger.name, Rect(min(near, far), low, max(near, far), high)))

    # CONTACTED DIFFUSION
    for kind, column, finger in fingers_in(placement):
        x = placement.xs[column]
        low, high = finger_span(finger, template)
        for side, net, neighbour, gap_key in sides_of(placement, kind, column, finger):
            if neighbour is not None:
                if side < 0 or not placement.contacted[gap_key]:
                    continue
                other_low, other_high = finger_span(neighbour, template)
                span_low, span_high = max(low, other_low), min(high, other_high)
                contact_x = (x + placement.xs[column + side]) // 2 // 5 * 5
            else:
                span_low, span_high = low, high
                contact_x = x + side * offset
            rows = contact_rows_in(span_low, span_high, template, rules)
            if not rows:
                raise ValueError(f"{placement.cell}: no contact fits the diffusion of {finger.name}")
            frame.sites.append(Site(net=net, kind=kind, x=contact_x, rows=rows, index=len(frame.sites)))

    # RAILS, TIES AND WELLS
    rail_half = template.rail_height // 2
    frame.rails = {"VSS": Rect(0, -rail_half, width, rail_half), "VDD": Rect(0, height - rail_half, width, height + rail_half)}
    tie_half = template.tie_height // 2
    frame.ties = [Rect(0, -tie_half, width, tie_half), Rect(0, height - tie_half, width, height + tie_half)]
    pitch = template.tie_contact_pitch
    for x in range(pitch // 2, width, pitch):
        for y in (0, height):
            frame.tie_contacts.append(centred(x, y, contact_half, contact_half))
    frame.wells = [
        ("NWell.drawing", Rect(-template.nwell_side, template.nwell_bottom, width + template.nwell_side, template.nwell_top)),
        ("pSD.drawing", Rect(-template.psd_side, -template.psd_tie_top, width + template.psd_side, template.psd_tie_top)),
        ("pSD.drawing", Rect(-template.psd_side, template.psd_bottom, width + template.psd_side, template.psd_top)),
    ]

    # ROUTING COLUMNS
    xs = set(placement.xs) | {site.x for site in frame.sites}
    ordered = sorted(xs)
    spare = rule.contacted_pitch(rules, length)
    for left, right in zip(ordered, ordered[1:]):
        if right - left >= spare:
            xs.add((left + right) // 2 // 5 * 5)
    # spare width at the sides becomes routing columns at the Metal1 pitch
    pitch = rule.metal_pitch(rules)
    edge = rule.side_clearance(rules, "Metal1") + rule.width(rules, "Metal1") // 2
    x = min(xs) - pitch
    while x >= edge:
        xs.add(x)
        x -= pitch
    x = max(xs) + pitch
    while x <= width - edge:
        xs.add(x)
        x += pitch
    frame.columns = sorted(xs)

    # a gate contact set off its gate by this much clears the Metal1 over the contact column beyond
    shift = rule.metal_pitch(rules) - offset
    if shift > 0:
        frame.offsets = sorted({x + side * shift for x in placement.xs for side in (-1, 1)} - xs)
    return frame


def is_supply(net):
    return net in SUPPLIES
