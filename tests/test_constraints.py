from elvane import constraints as rule


def test_gate_pitches_follow_the_rules(rules):
    assert rule.contacted_pitch(rules, 130) == 510
    assert rule.uncontacted_pitch(rules, 130) == 310
    assert rule.break_pitch(rules, 130) == 1020
    assert rule.side_margin(rules, 130) == 510


def test_contact_offset_keeps_the_contact_to_gate_rule(rules):
    offset = rule.contact_offset(rules, 130)
    assert offset - 130 // 2 - rules["Cnt_a"] // 2 == rules["Cnt_f"]


def test_spread_pitch_separates_metal_columns(rules):
    pitch = rule.metal_pitch(rules)
    assert pitch == 340
    assert rule.spread_pitch(rules, 130, "contacted") == 680
    assert rule.spread_pitch(rules, 130, "open") == 340
    assert rule.spread_pitch(rules, 130, "break") == 1190
