import json

import pytest

from elvane import rules as kit_rules
from elvane import template as templates
from elvane.rules import RuleError


def test_kit_values_are_read(rules):
    assert rules["Cnt_f"] == 110
    assert rules["Gat_a"] == 130
    assert rules.layer("Metal1.text") == (8, 25)
    assert (rules.site_width, rules.row_height) == (480, 3780)


def test_missing_rule_file_is_named(kit_files):
    kit_files["rule_file"].unlink()
    with pytest.raises(RuleError, match="sg13g2_tech_default.json is missing"):
        kit_rules.load(**kit_files)


def test_garbled_rule_file_is_named(kit_files):
    kit_files["rule_file"].write_text('{"drc_rules": {"Cnt_f": 0.11,')
    with pytest.raises(RuleError, match="sg13g2_tech_default.json is not valid JSON"):
        kit_rules.load(**kit_files)


def test_missing_rule_is_named(kit_files):
    values = json.loads(kit_files["rule_file"].read_text())
    del values["drc_rules"]["Cnt_f"]
    kit_files["rule_file"].write_text(json.dumps(values))
    loaded = kit_rules.load(**kit_files)
    with pytest.raises(RuleError, match="rule Cnt_f is not in"):
        loaded["Cnt_f"]


def test_rule_that_is_not_a_number_fails(kit_files):
    values = json.loads(kit_files["rule_file"].read_text())
    values["drc_rules"]["Cnt_f"] = "0.11"
    kit_files["rule_file"].write_text(json.dumps(values))
    loaded = kit_rules.load(**kit_files)
    with pytest.raises(RuleError, match="rule Cnt_f is not a number"):
        loaded["Cnt_f"]


def test_template_needs_every_rule_it_uses(kit_files):
    values = json.loads(kit_files["rule_file"].read_text())
    del values["drc_rules"]["pSD_j"]
    kit_files["rule_file"].write_text(json.dumps(values))
    loaded = kit_rules.load(**kit_files)
    with pytest.raises(RuleError, match="pSD_j"):
        templates.sg13g2_core(loaded)


def test_missing_layer_map_is_named(kit_files):
    kit_files["layer_map"].unlink()
    with pytest.raises(RuleError, match="sg13g2.lyp is missing"):
        kit_rules.load(**kit_files)


def test_garbled_layer_map_is_named(kit_files):
    kit_files["layer_map"].write_text("<layer-properties><properties><name>Activ.drawing")
    with pytest.raises(RuleError, match="sg13g2.lyp is not valid XML"):
        kit_rules.load(**kit_files)


def test_layer_missing_from_map_is_named(kit_files):
    text = kit_files["layer_map"].read_text().replace("<name>GatPoly.drawing</name>", "<name>GatPoly.other</name>")
    kit_files["layer_map"].write_text(text)
    with pytest.raises(RuleError, match="GatPoly.drawing"):
        kit_rules.load(**kit_files)


def test_missing_site_is_named(kit_files):
    text = kit_files["cell_lef"].read_text().replace("SITE  CoreSite", "SITE  OtherSite")
    kit_files["cell_lef"].write_text(text)
    with pytest.raises(RuleError, match="no CoreSite size"):
        kit_rules.load(**kit_files)


def test_wrong_kit_is_refused():
    with pytest.raises(RuleError, match="kit nokit is not under"):
        kit_rules.kit_root(kit="nokit")


def test_fingers_that_do_not_fit_the_row_are_refused(rules):
    with pytest.raises(RuleError, match="do not fit"):
        templates.sg13g2_core(rules, n_finger=965)
    templates.sg13g2_core(rules, n_finger=960)
    with pytest.raises(RuleError, match="do not fit"):
        templates.sg13g2_core(rules, p_finger=1245)
    templates.sg13g2_core(rules, p_finger=1240)


def test_via1_values_come_from_the_technology_lef(rules, kit_files):
    assert (rules.via1_metal2_side, rules.via1_metal2_endcap) == (5, 50)
    assert (rules.via1_metal1_short, rules.via1_metal1_long, rules.via1_metal2_short) == (210, 290, 200)
    text = kit_files["tech_lef"].read_text()
    kit_files["tech_lef"].write_text(text.replace("ENCLOSURE ABOVE 0.005 0.05 ;", "ENCLOSURE ABOVE 0.07 0.005 ;"))
    moved = kit_rules.load(**kit_files)
    assert (moved.via1_metal2_side, moved.via1_metal2_endcap) == (5, 70)


def test_missing_metal2_enclosure_of_via1_is_named(kit_files):
    text = kit_files["tech_lef"].read_text()
    kit_files["tech_lef"].write_text(text.replace("ENCLOSURE ABOVE 0.005 0.05 ;", ""))
    with pytest.raises(RuleError, match="no Metal2 enclosure of Via1"):
        kit_rules.load(**kit_files)


def test_garbled_via1_definition_is_named(kit_files):
    text = kit_files["tech_lef"].read_text()
    kit_files["tech_lef"].write_text(text.replace("Via  Via1_YY DEFAULT", "Via  Via1_YY_garbled DEFAULT"))
    with pytest.raises(RuleError, match="no Via1_YY definition"):
        kit_rules.load(**kit_files)
    kit_files["tech_lef"].write_text(text.replace("      RECT -0.1 -0.145 0.1 0.145 ;\n  END Via1_YY\n", "      RECT -0.1 -0.145 ;\n  END Via1_YY\n"))
    with pytest.raises(RuleError, match="no Metal2 rectangle in Via1_YY"):
        kit_rules.load(**kit_files)


def test_kit_cell_sizes_are_read():
    assert kit_rules.kit_cell_size("sg13g2_mux2_1") == (4800, 3780)
    assert kit_rules.kit_cell_size("sg13g2_inv_1") == (1440, 3780)


def test_kit_cell_that_is_not_in_the_lef_fails():
    with pytest.raises(RuleError, match="has no macro nokit_mux2_1"):
        kit_rules.kit_cell_size("nokit_mux2_1")


def test_kit_cell_without_a_size_fails(kit_files):
    text = kit_files["cell_lef"].read_text()
    start = text.index("MACRO sg13g2_mux2_1\n")
    end = text.index("END sg13g2_mux2_1\n")
    kit_files["cell_lef"].write_text(text[:start] + text[start:end].replace("SIZE 4.8 BY 3.78 ;", "SIZE 4.8 ;") + text[end:])
    with pytest.raises(RuleError, match="gives sg13g2_mux2_1 no SIZE"):
        kit_rules.kit_cell_size("sg13g2_mux2_1", kit_files["cell_lef"])
