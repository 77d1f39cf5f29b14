import klayout.db as db
import pytest

from elvane import measure
from elvane.measure import MeasureError


def write(tmp_path, rules, build):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("elv_case_1")
    layers = {name: layout.layer(*rules.layers[name]) for name in rules.layers}
    build(cell, layers)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def two_nets(cell, layers):
    metal = cell.shapes(layers["Metal1.drawing"])
    poly = cell.shapes(layers["GatPoly.drawing"])
    cut = cell.shapes(layers["Cont.drawing"])
    # net a: 1000 nm of Metal1, a gate contact, 500 nm of poly
    metal.insert(db.Path([db.Point(0, 0), db.Point(1000, 0)], 160, 80, 80))
    metal.insert(db.Box(920, -130, 1080, 130))
    cut.insert(db.Box(920, -80, 1080, 80))
    poly.insert(db.Box(850, -150, 1150, 150))
    poly.insert(db.Path([db.Point(1000, 0), db.Point(1000, 500)], 130, 65, 65))
    # net b: 300 nm of Metal1 and a pin strip 340 nm long
    metal.insert(db.Path([db.Point(0, 2000), db.Point(300, 2000)], 160, 80, 80))
    metal.insert(db.Box(195, 1920, 405, 2420))
    cell.shapes(layers["Metal1.pin"]).insert(db.Box(195, 1920, 405, 2420))
    cell.shapes(layers["Metal1.text"]).insert(db.Text("B", db.Trans(db.Point(300, 2170))))


def test_each_net_gets_its_own_length(rules, tmp_path):
    path = write(tmp_path, rules, two_nets)
    lengths = measure.wire_lengths(path, "elv_case_1", {"A": (500, 0), "B": (100, 2000)}, rules)
    assert lengths == {"A": 1500, "B": 640}
    swapped = measure.wire_lengths(path, "elv_case_1", {"B": (500, 0), "A": (100, 2000)}, rules)
    assert swapped == {"B": 1500, "A": 640}


def test_poly_without_its_contact_is_not_counted(rules, tmp_path):
    def build(cell, layers):
        two_nets(cell, layers)
        cell.shapes(layers["Cont.drawing"]).clear()
    path = write(tmp_path, rules, build)
    assert measure.wire_lengths(path, "elv_case_1", {"A": (500, 0)}, rules) == {"A": 1000}


def test_seed_off_the_metal_fails(rules, tmp_path):
    path = write(tmp_path, rules, two_nets)
    with pytest.raises(MeasureError, match="the seed of A at"):
        measure.wire_lengths(path, "elv_case_1", {"A": (500, 700)}, rules)


def test_two_nets_on_one_piece_fail(rules, tmp_path):
    path = write(tmp_path, rules, two_nets)
    with pytest.raises(MeasureError, match="are one piece of metal"):
        measure.wire_lengths(path, "elv_case_1", {"A": (500, 0), "C": (1000, 400)}, rules)


def test_missing_or_garbled_gds_fails(rules, tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        measure.wire_lengths(tmp_path / "none.gds", "elv_case_1", {}, rules)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.wire_lengths(garbled, "elv_case_1", {}, rules)
    path = write(tmp_path, rules, two_nets)
    with pytest.raises(MeasureError, match="has no cell elv_other_1"):
        measure.wire_lengths(path, "elv_other_1", {}, rules)
