import math


def contact_to_gate(rules):
    return rules["Cnt_f"]


def contact_offset(rules, gate_length):
    """Gate centre to the centre of a diffusion contact beside it."""
    return gate_length // 2 + contact_to_gate(rules) + rules["Cnt_a"] // 2


def contacted_pitch(rules, gate_length):
    return gate_length + 2 * contact_to_gate(rules) + rules["Cnt_a"]


def uncontacted_pitch(rules, gate_length):
    return gate_length + rules["Gat_b"]


def end_extension(rules, gate_length):
    """Gate centre to the end of a contacted diffusion."""
    return contact_offset(rules, gate_length) + rules["Cnt_a"] // 2 + rules["Cnt_c"]


def break_pitch(rules, gate_length):
    return 2 * end_extension(rules, gate_length) + rules["Act_b"]


def metal_pitch(rules):
    return rules["M1_a"] + rules["M1_b"]


def spread_pitch(rules, gate_length, kind):
    """Gate pitch at which Metal1 over the gates and over the contacts no longer interact."""
    pitch = metal_pitch(rules)
    if kind == "contacted":
        return max(contacted_pitch(rules, gate_length), 2 * pitch)
    if kind == "open":
        return max(uncontacted_pitch(rules, gate_length), pitch)
    end = pitch + rules["Cnt_a"] // 2 + rules["Cnt_c"]
    return max(break_pitch(rules, gate_length), 2 * end + rules["Act_b"])


def side_margin(rules, gate_length, kind, psd_side):
    """Gate centre to the cell side, for the outermost gate of a row.

    The PMOS row's diffusion also keeps pSD.c inside the pSD that reaches psd_side past the side.
    """
    clearance = half_up(rules["Act_b"])
    if kind == "p":
        clearance = max(clearance, rules["pSD_c"] - psd_side)
    return end_extension(rules, gate_length) + clearance


def step_extension(rules):
    """How far a taller finger's diffusion reaches towards a shorter neighbour."""
    return rules["Act_c"]


def half_up(value):
    return (value + 1) // 2


# SPACING, WIDTH AND ENCLOSURE BY LAYER
def spacing(rules, layer):
    return {"Metal1": rules["M1_b"], "GatPoly": rules["Gat_b"], "Cont": rules["Cnt_b"], "Activ": rules["Act_b"],
            "Metal2": rules["Mn_b"], "Via1": rules["V1_b"]}[layer]


def wide_spacing(rules):
    """Metal1 spacing beside a line wider than the rule's width."""
    return rules["M1_e"], rules["M1_e_w"]


def width(rules, layer):
    return {"Metal1": rules["M1_a"], "GatPoly": rules["Gat_a"], "Cont": rules["Cnt_a"]}[layer]


def poly_to_activ(rules):
    return rules["Gat_d"]


def poly_contact_to_activ(rules):
    return rules["Cnt_e"]


def poly_endcap(rules):
    return rules["Gat_c"]


def poly_pad(rules):
    """Side of the poly square under a gate contact."""
    return rules["Cnt_a"] + 2 * rules["Cnt_d"]


def metal_endcap(rules):
    return rules["M1_c1"]


def side_clearance(rules, layer):
    """Least distance from a shape to the cell side, so that abutted cells keep the spacing."""
    return half_up(spacing(rules, layer))


def min_area(rules, layer):
    """Least area in nm^2."""
    key = {"Metal1": "M1_d", "GatPoly": "Gat_e", "Metal2": "Mn_d"}[layer]
    return rules[key] * 1000


# STRAPS
def via_landing(rules):
    """Metal1 under a Via1, short and long side: the enclosure rules, grown to the Metal1 area rule."""
    short = rules["V1_a"] + 2 * rules["V1_c"]
    long = max(rules["V1_a"] + 2 * rules["V1_c1"], -(-min_area(rules, "Metal1") // short))
    return short, -(-long // 10) * 10


def strap_width(rules):
    return max(rules["Mn_a"], rules["V1_a"] + 2 * rules.via1_metal2_side)


def strap_pad(rules):
    """Metal2 over a Via1 at the end of a strap, across and along it."""
    return strap_width(rules), rules["V1_a"] + 2 * rules.via1_metal2_endcap


def pin_via_site(rules):
    """Metal1 that the block router's Via1 needs inside a pin, across and along it."""
    return rules.via1_metal1_short, rules.via1_metal1_long


def pin_access_keepout(rules):
    """Least distance in x from the centre of a pin's Via1 site to the centre of a strap beside it."""
    return rules.via1_metal2_short // 2 + spacing(rules, "Metal2") + strap_width(rules) // 2


def pin_access_blocked(rules, site, strap):
    """True when a strap's Metal2 leaves no room for the router's Via1 on this pin site."""
    return track_site_blocked(rules, (site.x1 + site.x2) // 2, (site.y1 + site.y2) // 2, strap)


def pin_access_reach(rules, x, strap):
    """Least distance in y from a strap's end to the centre of a Via1 site at x that it leaves free, or None."""
    half_across = rules.via1_metal2_short // 2
    dx = max(0, strap.x1 - (x + half_across), (x - half_across) - strap.x2)
    space = spacing(rules, "Metal2")
    if dx >= space:
        return None
    dy = math.isqrt(space * space - dx * dx - 1) + 1
    return strap_pad(rules)[1] // 2 + dy


def obstruction_margin(rules):
    """Least distance from the cell side to Metal1 that an OBS adds, so that it blocks no Via1 on a neighbour's pin.

    The router's Via1 may stand anywhere on a pin, so its pad reaches half its long side past the pin.
    """
    return spacing(rules, "Metal1") + rules.via1_metal1_long // 2


METAL2_TRACKS = (0, 420)          # offset and pitch of the block's vertical Metal2 tracks, in nm


def track_offsets(site):
    """Cell-relative x of the first Metal2 track, one for each placement class of a cell on sites of this width."""
    offset, pitch = METAL2_TRACKS
    step = math.gcd(site, pitch)
    return sorted((offset + k * step) % pitch for k in range(pitch // step))


def track_site_blocked(rules, x, y, strap):
    """True when Metal2 of another net leaves no room for the Metal2 pad of a Via1 centred at (x, y).

    The spacing holds across the corners too, so a strap that ends just short of the pad can still block it.
    """
    half_across = rules.via1_metal2_short // 2
    half_along = strap_pad(rules)[1] // 2
    dx = max(0, strap.x1 - (x + half_across), (x - half_across) - strap.x2)
    dy = max(0, strap.y1 - (y + half_along), (y - half_along) - strap.y2)
    return dx * dx + dy * dy < spacing(rules, "Metal2") ** 2


def crossing_capacity(template, contacted_rows):
    """Nets that can pass a cut between two gate columns: (any net, nets that are gates somewhere).

    Metal1 passes on every routing row, less one in each device row that has a contacted diffusion
    at the cut (contacted_rows, a set of "n" and "p"), since its contacts take at least one row there.
    Poly passes on the gap rows and on one row beyond each device row, but carries gate nets only.
    A strap carries nothing along the row; it only spares the gap rows a Metal1 join between the
    device rows.
    """
    metal = len(template.rows) - len(set(contacted_rows) & {"n", "p"})
    poly = len(template.gap_rows) + 2
    return metal, metal + poly
