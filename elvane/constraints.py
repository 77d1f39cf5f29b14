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


def side_margin(rules, gate_length):
    """Gate centre to the cell side, for the outermost gate."""
    return end_extension(rules, gate_length) + half_up(rules["Act_b"])


def step_extension(rules):
    """How far a taller finger's diffusion reaches towards a shorter neighbour."""
    return rules["Act_c"]


def half_up(value):
    return (value + 1) // 2


# SPACING, WIDTH AND ENCLOSURE BY LAYER
def spacing(rules, layer):
    return {"Metal1": rules["M1_b"], "GatPoly": rules["Gat_b"], "Cont": rules["Cnt_b"], "Activ": rules["Act_b"]}[layer]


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
    key = {"Metal1": "M1_d", "GatPoly": "Gat_e"}[layer]
    return rules[key] * 1000
