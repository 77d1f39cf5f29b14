import pytest

from elvane import build, place
from elvane import schematic as schematics
from elvane import template as templates
from elvane.place import PlacementError
from elvane.schematic import SchematicError

from .conftest import CASES, ROOT


def test_slices_parse():
    inverter = schematics.parse(ROOT / "cells" / "elv_inv_1.spice", "elv_inv_1")
    assert inverter.ports == ("Y", "A", "VDD", "VSS")
    assert [(d.kind, d.width, d.length) for d in inverter.devices] == [("n", 740, 130), ("p", 1045, 130)]
    tristate = schematics.parse(ROOT / "cells" / "elv_einvn_1.spice", "elv_einvn_1")
    stack = [d for d in tristate.devices if d.fingers == 2]
    assert sorted((d.kind, d.width) for d in stack) == [("n", 1480), ("n", 1480), ("p", 2090), ("p", 2090)]


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.stem)
def test_every_schematic_parses_at_one_length(path):
    schematic = schematics.parse(path, path.stem)
    assert {device.length for device in schematic.devices} == {130}
    for device in schematic.devices:
        assert device.width % 5 == 0


def test_unknown_device_names_its_line():
    with pytest.raises(SchematicError, match=r"unknown_device.spice:4: unknown device R1"):
        schematics.parse(CASES / "unknown_device.spice")


def test_unknown_model_names_its_line():
    with pytest.raises(SchematicError, match=r"unknown_model.spice:3: unknown device model sg13_hv_pmos"):
        schematics.parse(CASES / "unknown_model.spice")


def test_port_used_by_no_device_fails():
    with pytest.raises(SchematicError, match="port B of elv_bad_1 is used by no device"):
        schematics.parse(CASES / "unused_port.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="is missing"):
        schematics.parse(tmp_path / "elv_none_1.spice")


def test_value_off_the_grid_fails():
    with pytest.raises(SchematicError, match="off_grid.spice:2: 0.742u is not on the 5 nm grid"):
        schematics.parse(CASES / "off_grid.spice")


def test_finger_wider_than_the_row_names_the_cell(rules):
    template = templates.sg13g2_core(rules)
    wide = schematics.parse(CASES / "wide_finger.spice")
    with pytest.raises(PlacementError, match="elv_wide_1: XMN has fingers of 745 nm, wider than the 740 nm NMOS row"):
        place.fingers_of(wide, template)
    folded = schematics.parse(CASES / "folded_finger.spice")
    with pytest.raises(PlacementError, match="elv_wide_1: XMN has fingers of 745 nm"):
        place.fingers_of(folded, template)
    fitting = schematics.parse(ROOT / "cells" / "elv_einvn_1.spice")
    fingers, length = place.fingers_of(fitting, template)
    assert max(f.width for f in fingers if f.kind == "n") == 740
    assert max(f.width for f in fingers if f.kind == "p") == 1045


def test_floating_gate_names_its_net():
    with pytest.raises(SchematicError, match=r"floating_gate.spice:6: the gate of XMP1 is on NB, which no device drives"):
        schematics.parse(CASES / "floating_gate.spice")


def test_gate_driven_by_a_port_or_a_device_is_not_floating():
    buffer = schematics.parse(ROOT / "cells" / "elv_ebufn_1.spice", "elv_ebufn_1")
    assert {device.gate for device in buffer.devices} - set(buffer.ports)


# KIT LIMITS AND CONNECTIONS
@pytest.mark.parametrize("case, message, value, at_limit", [
    ("short_gate", r"short_gate.spice:3: XMN has l=125 nm, under the kit's least gate length of 130 nm \(Gat_a\)",
     "l=0.125u", "l=0.13u"),
    ("narrow_finger", r"narrow_finger.spice:4: XMP has fingers of 145 nm, under the kit's least width of 150 nm \(Act_a\)",
     "w=0.29u", "w=0.3u"),
])
def test_device_under_the_kit_minimum_fails(rules, tmp_path, case, message, value, at_limit):
    assert (rules["Gat_a"], rules["Act_a"]) == (130, 150)
    with pytest.raises(SchematicError, match=message):
        schematics.parse(CASES / f"{case}.spice")
    path = tmp_path / "elv_bad_1.spice"
    path.write_text((CASES / f"{case}.spice").read_text().replace(value, at_limit))
    devices = schematics.parse(path).devices
    assert min(d.length for d in devices) == 130 and min(d.width // d.fingers for d in devices) >= 150


def test_net_that_one_terminal_uses_names_the_device_and_the_net():
    with pytest.raises(SchematicError, match=r"dangling_net.spice:5: the source of XMN1 is on N1, which no other terminal"):
        schematics.parse(CASES / "dangling_net.spice")


def test_port_or_supply_may_reach_one_terminal():
    schematic = schematics.parse(CASES / "one_terminal_ports.spice", "elv_good_1")
    uses = {net: sum((d.drain, d.gate, d.source).count(net) for d in schematic.devices) for net in schematic.ports}
    assert uses == {"Y": 2, "A": 1, "B": 1, "VDD": 1, "VSS": 1}


def test_port_named_twice_fails():
    with pytest.raises(SchematicError, match=r"port_twice.spice:1: port A of elv_bad_1 is named twice"):
        schematics.parse(CASES / "port_twice.spice")


@pytest.mark.parametrize("width, fault", [("0.15u", "150"), ("0.295u", "295"), ("0.3u", None)])
def test_finger_must_hold_a_contact_row(rules, tmp_path, width, fault):
    template = templates.sg13g2_core(rules)
    path = tmp_path / "elv_bad_1.spice"
    path.write_text((CASES / "uncontacted_finger.spice").read_text().replace("w=0.15u", f"w={width}"))
    schematic = schematics.parse(path)
    if fault is None:
        build.check_fingers(schematic, template, rules)
        return
    with pytest.raises(PlacementError, match=f"XMN has fingers of {fault} nm, narrower than the 300 nm that hold a contact row in the NMOS row"):
        build.check_fingers(schematic, template, rules)
