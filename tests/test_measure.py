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


def add_strap(cell, layers, x, y1, y2, ends=(True, True)):
    cell.shapes(layers["Metal2.drawing"]).insert(db.Path([db.Point(x, y1), db.Point(x, y2)], 200, 0, 0))
    for y, cut in zip((y1, y2), ends):
        cell.shapes(layers["Metal1.drawing"]).insert(db.Box(x - 105, y - 215, x + 105, y + 215))
        cell.shapes(layers["Metal2.drawing"]).insert(db.Box(x - 100, y - 145, x + 100, y + 145))
        if cut:
            cell.shapes(layers["Via1.drawing"]).insert(db.Box(x - 95, y - 95, x + 95, y + 95))


def strapped(ends=(True, True)):
    def build(cell, layers):
        metal = cell.shapes(layers["Metal1.drawing"])
        # net a: 600 nm of Metal1, a 1500 nm strap, 800 nm of Metal1
        metal.insert(db.Path([db.Point(0, 0), db.Point(600, 0)], 160, 80, 80))
        add_strap(cell, layers, 600, 0, 1500, ends)
        metal.insert(db.Path([db.Point(600, 1500), db.Point(1400, 1500)], 160, 80, 80))
        # net b: 400 nm of Metal1 and a 900 nm strap
        metal.insert(db.Path([db.Point(2000, 0), db.Point(2400, 0)], 160, 80, 80))
        add_strap(cell, layers, 2400, 0, 900)
    return build


def test_strap_joins_metal1_through_its_vias(rules, tmp_path):
    path = write(tmp_path, rules, strapped())
    seeds = {"A": (100, 0), "B": (2100, 0)}
    assert measure.wire_lengths(path, "elv_case_1", seeds, rules) == {"A": 2900, "B": 1300}
    assert measure.wire_lengths(path, "elv_case_1", seeds, rules, by_layer=True) == {
        "A": {"Metal1": 1400, "GatPoly": 0, "Metal2": 1500, "pin": 0},
        "B": {"Metal1": 400, "GatPoly": 0, "Metal2": 900, "pin": 0}}
    swapped = measure.wire_lengths(path, "elv_case_1", {"B": (100, 0), "A": (2100, 0)}, rules)
    assert swapped == {"B": 2900, "A": 1300}


def test_by_layer_splits_poly_and_pins(rules, tmp_path):
    path = write(tmp_path, rules, two_nets)
    assert measure.wire_lengths(path, "elv_case_1", {"A": (500, 0), "B": (100, 2000)}, rules, by_layer=True) == {
        "A": {"Metal1": 1000, "GatPoly": 500, "Metal2": 0, "pin": 0},
        "B": {"Metal1": 300, "GatPoly": 0, "Metal2": 0, "pin": 340}}


def test_strap_without_its_far_via_leaves_the_far_metal1_out(rules, tmp_path):
    path = write(tmp_path, rules, strapped(ends=(True, False)))
    assert measure.wire_lengths(path, "elv_case_1", {"A": (100, 0)}, rules) == {"A": 2100}
    assert measure.wire_lengths(path, "elv_case_1", {"A": (100, 0), "C": (1300, 1500)}, rules) == {"A": 2100, "C": 800}


def test_strap_between_two_seeded_nets_fails(rules, tmp_path):
    path = write(tmp_path, rules, strapped())
    with pytest.raises(MeasureError, match="are one piece of metal"):
        measure.wire_lengths(path, "elv_case_1", {"A": (100, 0), "C": (1300, 1500)}, rules)


def test_metal2_path_off_its_metal_fails(rules, tmp_path):
    def build(cell, layers):
        strapped()(cell, layers)
        cell.shapes(layers["Metal2.drawing"]).insert(db.Path([db.Point(3000, 0), db.Point(3000, 500)], 0, 0, 0))
    path = write(tmp_path, rules, build)
    with pytest.raises(MeasureError, match="starts off the metal at"):
        measure.wire_lengths(path, "elv_case_1", {"A": (100, 0)}, rules)
