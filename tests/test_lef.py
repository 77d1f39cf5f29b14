import re

import pytest

from elvane import build
from elvane import schematic as schematics
from elvane.geometry import Rect, centred
from elvane.layout import CellLayout
from elvane.lef import (AntennaError, CoverError, LefError, abstract_problems, access_zone, box_region, nearest,
                        obstruction_cover, read_lef, rectangles, write_lef)

from .conftest import ROOT


def inverter():
    """elv_inv_1 drawn by hand: a gate at x = 720 nm, diffusion 340 nm past it each side, and contacts."""
    schematic = schematics.parse(ROOT / "cells" / "elv_inv_1.spice", "elv_inv_1")
    cell = CellLayout("elv_inv_1", 1440, 3780, schematic.ports)
    cell.add("Activ.drawing", None, rect=Rect(315, 300, 1125, 1040))          # NMOS, 740 nm
    cell.add("Activ.drawing", None, rect=Rect(315, 2255, 1125, 3300))         # PMOS, 1045 nm
    cell.add("GatPoly.drawing", "A", rect=Rect(655, 120, 785, 3480))
    for net, x, y in (("VSS", 465, 670), ("Y", 975, 670), ("VDD", 465, 2780), ("Y", 975, 2780)):
        cell.add("Cont.drawing", net, rect=centred(x, y, 80, 80))
    for net, rect in (("VSS", Rect(0, -220, 1440, 220)), ("VDD", Rect(0, 3560, 1440, 4000)),
                      ("A", Rect(360, 1360, 570, 1860)), ("Y", Rect(870, 1700, 1080, 2200))):
        cell.add("Metal1.drawing", net, rect=rect)
        cell.add("Metal1.pin", net, rect=rect)
    return schematic, cell


def add_strap(cell, net, x, y1, y2):
    cell.add("Metal2.drawing", net, path=(200, 0, 0, ((x, y1), (x, y2))))
    for y in (y1, y2):
        cell.add("Via1.drawing", net, rect=centred(x, y, 95, 95))
        cell.add("Metal2.drawing", net, rect=centred(x, y, 100, 145))
        cell.add("Metal1.drawing", net, rect=centred(x, y, 105, 215))


def lef_text(schematic, cell, tmp_path):
    path = tmp_path / "elv_inv_1.lef"
    write_lef(cell, schematic, path, "make cells")
    return path.read_text()


def obstructions(text):
    lines = text.splitlines()
    if "  OBS" not in lines:
        return {}
    start = lines.index("  OBS")
    layers = {}
    for line in lines[start + 1:lines.index("  END", start)]:
        words = line.split()
        if words[0] == "LAYER":
            layer = layers.setdefault(words[1], [])
        else:
            layer.append(" ".join(words))
    return layers


def pin_block(text, port):
    return text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]


def test_strap_on_a_port_is_part_of_its_pin(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "Y", 975, 1100, 2800)
    text = lef_text(schematic, cell, tmp_path)
    assert "OBS" not in text
    assert read_lef(text)["pins"]["Y"] == {
        "Metal1": [(870, 885, 1080, 1315), (870, 1700, 1080, 2200), (870, 2585, 1080, 3015)],
        "Metal2": [(875, 955, 1075, 2945)],
        "Via1": [(880, 1005, 1070, 1195), (880, 2705, 1070, 2895)]}
    assert "ANTENNADIFFAREA 0.6069 LAYER Metal2 ;" in pin_block(text, "Y")
    assert "Metal2" not in pin_block(text, "A")


def test_internal_strap_is_obstruction_and_its_pads_share_one_rectangle(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "n1", 465, 2400, 3200)
    text = lef_text(schematic, cell, tmp_path)
    layers = obstructions(text)
    assert list(layers) == ["Metal1", "Metal2"]
    # a Via1 on A or Y reaches no nearer the gap between the pads than 180 nm
    assert layers["Metal1"] == ["RECT 0.36 2.185 0.57 3.415 ;"]
    assert layers["Metal2"] == ["RECT 0.365 2.255 0.565 3.345 ;"]
    assert abstract_problems(cell, text) == []


def test_pad_of_a_pin_beside_the_gap_keeps_the_pads_apart(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "Y", 975, 1100, 2800)
    add_strap(cell, "n1", 465, 2400, 3200)
    text = lef_text(schematic, cell, tmp_path)
    # a Via1 across the upper pad of Y comes to 155 nm from the gap
    assert obstructions(text) == {"Metal1": ["RECT 0.36 2.185 0.57 2.615 ;", "RECT 0.36 2.985 0.57 3.415 ;"],
                                  "Metal2": ["RECT 0.365 2.255 0.565 3.345 ;"]}
    assert abstract_problems(cell, text) == []


def test_access_zone_holds_every_legal_via_and_the_spacing_round_it(rules):
    _, cell = inverter()
    zone = access_zone(cell, rules)
    # below Y, a Via1 across the right end of A reaches 145 nm past it
    assert (zone & region((570, 1100, 2000, 1200))).bbox().right == 570 + 145 + 180
    # the grid's vias stand inside the rails
    assert (zone & region((0, 220, 1440, 1000))).bbox().top == 220 + 180


def test_cell_without_metal2_has_no_metal2_layer(tmp_path):
    schematic, cell = inverter()
    assert "OBS" not in lef_text(schematic, cell, tmp_path)
    cell.add("Metal1.drawing", "n1", rect=Rect(360, 2185, 570, 2615))
    text = lef_text(schematic, cell, tmp_path)
    assert "LAYER Metal2" not in text
    assert obstructions(text) == {"Metal1": ["RECT 0.36 2.185 0.57 2.615 ;"]}


# FEWEST RECTANGLES
OUTLINE = (0, 0, 4000, 4000)
MARGIN = 325


def region(*boxes):
    return box_region(boxes)


def cross():
    return region((1000, 1400, 2000, 1600), (1400, 1000, 1600, 2000))


def test_cross_without_fill_takes_two_rectangles_where_slicing_takes_three():
    assert len(rectangles(cross())) == 3
    assert obstruction_cover(cross(), [], OUTLINE, None) == [(1000, 1400, 2000, 1600), (1400, 1000, 1600, 2000)]


def test_cross_with_room_to_fill_takes_one_rectangle():
    assert obstruction_cover(cross(), [], OUTLINE, MARGIN) == [(1000, 1000, 2000, 2000)]


def u_shape():
    return region((1000, 1000, 1200, 2000), (1800, 1000, 2000, 2000), (1000, 1000, 2000, 1200))


def test_pin_in_the_notch_keeps_the_fill_out():
    assert obstruction_cover(u_shape(), [], OUTLINE, MARGIN) == [(1000, 1000, 2000, 2000)]
    pin = region((1450, 1600, 1550, 2000))
    boxes = obstruction_cover(u_shape(), [pin], OUTLINE, MARGIN)
    assert len(boxes) == 3
    assert (u_shape() - box_region(boxes)).is_empty()


def pads():
    return region((1000, 1000, 1200, 1200), (1000, 1500, 1200, 1700))


@pytest.mark.parametrize("edge, count", [(1200, 1), (1199, 2)])
def test_fill_stays_out_of_the_access_zone(edge, count):
    zone = region((edge, 1300, 2000, 1400))
    boxes = obstruction_cover(pads(), [], OUTLINE, MARGIN, zone)
    assert len(boxes) == count
    assert (pads() - box_region(boxes)).is_empty()


@pytest.mark.parametrize("pin, count", [((1600, 1000, 1700, 1700), 1), ((1600, 1300, 1700, 1400), 2)])
def test_fill_comes_no_nearer_a_pin_than_the_metal(pin, count):
    # 400 nm from the fill either way, but the short pin is 412 nm from the pads
    assert len(obstruction_cover(pads(), [region(pin)], OUTLINE, MARGIN)) == count


def test_fill_keeps_the_margin_from_the_cell_side():
    assert len(obstruction_cover(pads(), [], (1000 - MARGIN, 0, 4000, 4000), MARGIN)) == 1
    assert len(obstruction_cover(pads(), [], (1000 - MARGIN + 1, 0, 4000, 4000), MARGIN)) == 2


def test_cover_without_a_proof_fails():
    with pytest.raises(CoverError, match="not proved least"):
        obstruction_cover(u_shape(), [region((1450, 1600, 1550, 2000))], OUTLINE, MARGIN, limit=0.0)


def test_nearest_is_the_least_distance_in_either_order():
    near, far = (0, 0, 10, 10), (0, 500, 10, 510)
    assert nearest([near, far], [(0, 40, 10, 50)]) == nearest([far, near], [(0, 40, 10, 50)]) == 30
    assert nearest([(13, 14, 20, 20)], [near]) == 5


def test_no_metal_gives_no_rectangle():
    assert obstruction_cover(region(), [cross()], OUTLINE, MARGIN) == []


# CHECKS OF AN ABSTRACT
def strapped(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "n1", 465, 2400, 3200)
    return cell, lef_text(schematic, cell, tmp_path)


def test_obstruction_short_of_the_metal_is_found(tmp_path):
    cell, text = strapped(tmp_path)
    assert abstract_problems(cell, text) == []
    short = text.replace("RECT 0.36 2.185 0.57 3.415 ;", "RECT 0.36 2.185 0.57 3.414 ;")
    assert abstract_problems(cell, short) == ["Metal1 at (360, 3414) to (570, 3415) nm is in no OBS"]
    gone = text.replace("      RECT 0.365 2.255 0.565 3.345 ;\n", "")
    assert abstract_problems(cell, gone) == ["Metal2 at (365, 2255) to (565, 3345) nm is in no OBS"]


def test_obstruction_nearer_a_pin_than_the_metal_is_found(tmp_path):
    cell, text = strapped(tmp_path)
    # A ends 325 nm below the pads, at y = 1.86
    level = text.replace("RECT 0.36 2.185 0.57 3.415 ;", "RECT 0.36 2.185 0.57 3.415 ;\n      RECT 0.2 2.185 0.36 2.3 ;")
    assert abstract_problems(cell, level) == []
    nearer = text.replace("RECT 0.36 2.185 0.57 3.415 ;", "RECT 0.36 2.184 0.57 3.415 ;")
    assert abstract_problems(cell, nearer) == [
        "Metal1 OBS (360, 2184, 570, 3415) is 324 nm from A, nearer than the metal's 325 nm",
        "Metal1 OBS (360, 2184, 570, 3415) is 1964 nm from VSS, nearer than the metal's 1965 nm",
        "Metal1 OBS at (360, 2184) to (570, 2185) nm blocks a Via1 site on a pin"]


@pytest.mark.parametrize("left, problems", [
    (1405, []), (1404, ["Metal1 OBS at (1404, 1900) to (1405, 2000) nm blocks a Via1 site on a pin"])])
def test_obstruction_in_the_zone_of_a_via_is_found(tmp_path, left, problems):
    cell, text = strapped(tmp_path)
    # a Via1 across Y reaches 145 nm past its right side, and keeps 180 nm from everything else
    filled = text.replace("RECT 0.36 2.185 0.57 3.415 ;", f"RECT 0.36 2.185 0.57 3.415 ;\n      RECT {left / 1000} 1.9 1.44 2 ;")
    assert [problem for problem in abstract_problems(cell, filled) if "blocks" in problem] == problems


@pytest.mark.parametrize("line, message", [
    ("      RECT 0.36 2.185 0.57 ;", "not 'RECT x1 y1 x2 y2 ;'"),
    ("      RECT 0.36 2.185 0.57 x ;", "'x' is not a number"),
    ("      RECT 0.57 2.185 0.36 3.415 ;", "empty or inverted"),
])
def test_garbled_rectangle_fails(tmp_path, line, message):
    _, text = strapped(tmp_path)
    with pytest.raises(LefError, match=message):
        read_lef(text.replace("      RECT 0.36 2.185 0.57 3.415 ;", line))


def test_abstract_without_size_or_pins_fails(tmp_path):
    _, text = strapped(tmp_path)
    with pytest.raises(LefError, match="no SIZE"):
        read_lef(text.replace("  SIZE 1.44 BY 3.78 ;\n", ""))
    with pytest.raises(LefError, match="no PIN"):
        read_lef("VERSION 5.7 ;\nMACRO x\n  SIZE 1 BY 1 ;\nEND x\n")
    with pytest.raises(LefError, match="RECT outside a layer"):
        read_lef("MACRO x\n  SIZE 1 BY 1 ;\n  OBS\n    RECT 0 0 1 1 ;\n  END\nEND x\n")


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_committed_abstract_covers_the_metal_and_keeps_its_distance_from_the_pins(name, rules):
    path = ROOT / "build" / "solution" / f"{name}.json"
    assert path.is_file(), f"{name} is not built; run make cells"
    cell = build.draw(name, build.read_solution(name, ROOT), ROOT, rules)
    assert abstract_problems(cell, (ROOT / "lef" / f"{name}.lef").read_text()) == []


def antenna(text, port):
    block = text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
    return {match[0]: float(match[1]) for match in re.findall(r"(ANTENNA\w+AREA) ([\d.]+) LAYER Metal1", block)}


def test_antenna_areas_are_the_hand_sums(tmp_path):
    schematic, cell = inverter()
    text = lef_text(schematic, cell, tmp_path)
    # A: a 130 nm gate over 740 and 1045 nm of diffusion
    assert antenna(text, "A") == {"ANTENNAGATEAREA": 0.2321}
    # Y: 1125 - 785 = 340 nm of drain beside the gate in each row, 340 * (740 + 1045) nm2
    assert antenna(text, "Y") == {"ANTENNADIFFAREA": 0.6069}


def test_diffusion_with_contacts_of_two_nets_fails(tmp_path):
    schematic, cell = inverter()
    cell.add("Cont.drawing", "A", rect=centred(1030, 670, 80, 80))
    with pytest.raises(AntennaError, match=r"elv_inv_1: the diffusion at \(785, 300\) nm has contacts of A and Y"):
        lef_text(schematic, cell, tmp_path)


def test_output_without_diffusion_fails(tmp_path):
    schematic, cell = inverter()
    cell.shapes = [shape for shape in cell.shapes if not (shape.layer == "Cont.drawing" and shape.net == "Y")]
    with pytest.raises(AntennaError, match="elv_inv_1: output Y reaches no drawn diffusion"):
        lef_text(schematic, cell, tmp_path)


def test_input_without_gate_fails(tmp_path):
    schematic, cell = inverter()
    for shape in cell.shapes:
        if shape.layer == "GatPoly.drawing":
            shape.net = "n1"
    with pytest.raises(AntennaError, match="elv_inv_1: input A reaches no drawn gate"):
        lef_text(schematic, cell, tmp_path)


def test_built_inverter_antenna_is_the_hand_sum():
    """The committed LEF of elv_inv_1 against the sizes and the contacted-end rule values by hand.

    The drain reaches Cnt.f + Cnt.a + Cnt.c = 0.11 + 0.16 + 0.07 = 0.34 um past the gate edge in each row."""
    text = (ROOT / "lef" / "elv_inv_1.lef").read_text()
    assert antenna(text, "A") == {"ANTENNAGATEAREA": round(0.13 * (0.74 + 1.045), 4)}
    assert antenna(text, "Y") == {"ANTENNADIFFAREA": round(0.34 * (0.74 + 1.045), 4)}
