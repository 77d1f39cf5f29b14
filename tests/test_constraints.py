import pytest

from elvane import constraints as rule
from elvane import devices, place
from elvane import template as templates
from elvane.geometry import Rect, centred
from elvane.route.elements import Element
from elvane.route.relations import Relations


def test_gate_pitches_follow_the_rules(rules):
    assert rule.contacted_pitch(rules, 130) == 510
    assert rule.uncontacted_pitch(rules, 130) == 310
    assert rule.break_pitch(rules, 130) == 1020
    assert rule.side_margin(rules, 130, "n", 30) == 510


def test_contact_offset_keeps_the_contact_to_gate_rule(rules):
    offset = rule.contact_offset(rules, 130)
    assert offset - 130 // 2 - rules["Cnt_a"] // 2 == rules["Cnt_f"]


def test_spread_pitch_separates_metal_columns(rules):
    pitch = rule.metal_pitch(rules)
    assert pitch == 340
    assert rule.spread_pitch(rules, 130, "contacted") == 680
    assert rule.spread_pitch(rules, 130, "open") == 340
    assert rule.spread_pitch(rules, 130, "break") == 1190


# SIDE MARGIN
def one_column(rules, template):
    finger = {kind: place.Finger(name=f"XM{kind}", device=f"XM{kind}", kind=kind, gate="A", source=supply,
                                 drain="Y", width=template.finger_max(kind))
              for kind, supply in (("n", "VSS"), ("p", "VDD"))}
    columns = [finger]
    gaps, contacted, spread = {}, {}, []
    xs, used = place.pack(columns, gaps, contacted, spread, rules, 130, template)
    placement = place.Placement(cell="elv_case_1", width=used, gate_length=130, columns=columns, xs=xs,
                                flips={f.name: (f.source, f.drain) for f in finger.values()}, gaps=gaps, contacted=contacted)
    return devices.build_frame(placement, template, rules)


def test_pmos_diffusion_keeps_its_psd_enclosure_at_the_tightest_packing(rules):
    # no spare width to centre in, so the diffusion sits at the side margin itself
    template = templates.sg13g2_core(rules)
    frame = one_column(rules, template)
    implant = [rect for layer, rect in frame.wells if layer == "pSD.drawing" and rect.y1 == template.psd_bottom][0]
    pmos = [rect for name, rect in frame.activ if name == "XMp"]
    assert min(rect.x1 for rect in pmos) - implant.x1 >= rules["pSD_c"]
    assert implant.x2 - max(rect.x2 for rect in pmos) >= rules["pSD_c"]
    nmos = [rect for name, rect in frame.activ if name == "XMn"]
    assert min(rect.x1 for rect in nmos) >= rule.half_up(rules["Act_b"])


def test_side_margin_grows_only_where_psd_needs_it(rules):
    assert rule.side_margin(rules, 130, "p", 30) == rule.end_extension(rules, 130) + rules["pSD_c"] - 30
    assert rule.side_margin(rules, 130, "p", 80) == rule.side_margin(rules, 130, "n", 80)


# STRAPS
def strap(rules, key, x, y1, y2):
    half = rule.strap_width(rules) // 2
    return Element(key, "strap", {"Metal2": Rect(x - half, y1, x + half, y2)}, ("A", "B"))


def via(rules, key, x, y):
    half = rules["V1_a"] // 2
    return Element(key, "via", {"Via1": centred(x, y, half, half)}, ("A", "B"))


def test_strap_and_via_are_drawn_at_their_rule_values(rules):
    assert rule.strap_width(rules) == rules["Mn_a"] == 200
    assert rule.strap_pad(rules) == (200, rules["V1_a"] + 2 * rules.via1_metal2_endcap)
    short, long = rule.via_landing(rules)
    assert short == rules["V1_a"] + 2 * rules["V1_c"]
    assert long >= rules["V1_a"] + 2 * rules["V1_c1"]
    assert short * long >= rule.min_area(rules, "Metal1")
    assert short * (long - 10) < rule.min_area(rules, "Metal1")


@pytest.mark.parametrize("layer, make", [("Metal2", strap), ("Via1", via)])
def test_straps_and_vias_keep_their_spacing(rules, layer, make):
    size = rule.strap_width(rules) if layer == "Metal2" else rules["V1_a"]
    space = rule.spacing(rules, layer)
    for gap, related in ((space, False), (space - 5, True)):
        if layer == "Metal2":
            first, second = make(rules, ("s2", 0), 1000, 500, 2500), make(rules, ("s2", 1), 1000 + size + gap, 500, 2500)
        else:
            first, second = make(rules, ("v1", 0, 0), 1000, 1000), make(rules, ("v1", 1, 0), 1000 + size + gap, 1000)
        found = Relations([first, second], [], rules).relations
        assert bool(found) == related, (layer, gap)
        if related:
            assert found[0][0] in ("apart", "bridged")


def test_pin_keeps_a_via_site_clear_of_straps(rules):
    across, along = rule.pin_via_site(rules)
    assert (across, along) == (210, 290)
    assert rule.pin_access_keepout(rules) == 410
    site = centred(1000, 2000, across // 2, along // 2)
    for offset, blocked in ((410, False), (405, True), (-410, False), (-405, True)):
        assert rule.pin_access_blocked(rules, site, centred(1000 + offset, 2000, 100, 600)) == blocked, offset

    # a strap that ends below the site must stay the spacing away from the Metal2 pad
    space = rule.spacing(rules, "Metal2")
    assert not rule.pin_access_blocked(rules, site, Rect(900, 0, 1100, 2000 - along // 2 - space))
    assert rule.pin_access_blocked(rules, site, Rect(900, 0, 1100, 2000 - along // 2 - space + 5))


def test_pin_via_site_keeps_the_spacing_across_a_corner(rules):
    across, along = rule.pin_via_site(rules)
    site = centred(1000, 2000, across // 2, along // 2)
    space = rule.spacing(rules, "Metal2")
    pad_edge = 1000 + rules.via1_metal2_short // 2
    # 150 nm clear in x and in y keeps 212 nm across the corner, 145 nm keeps only 205 nm
    corner = Rect(pad_edge + 150, 0, pad_edge + 350, 2000 - along // 2 - 150)
    assert 150 < space and 150 * 150 * 2 > space * space
    assert not rule.pin_access_blocked(rules, site, corner)
    nearer = Rect(pad_edge + 145, 0, pad_edge + 345, 2000 - along // 2 - 145)
    assert 145 * 145 * 2 < space * space
    assert rule.pin_access_blocked(rules, site, nearer)
    assert rule.pin_access_reach(rules, 1000, nearer) == along // 2 + 152
    assert rule.pin_access_reach(rules, 1000, Rect(pad_edge + space, 0, pad_edge + space + 200, 100)) is None
