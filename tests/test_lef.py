from elvane import schematic as schematics
from elvane.geometry import Rect, centred
from elvane.layout import CellLayout
from elvane.lef import write_lef

from .conftest import ROOT


def inverter():
    schematic = schematics.parse(ROOT / "cells" / "elv_inv_1.spice", "elv_inv_1")
    cell = CellLayout("elv_inv_1", 1440, 3780, schematic.ports)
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


def test_strap_on_a_port_is_the_only_obstruction(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "Y", 975, 1100, 2800)
    text = lef_text(schematic, cell, tmp_path)
    assert obstructions(text) == {"Metal2": ["RECT 0.875 0.955 1.075 2.945 ;"]}


def test_two_straps_give_two_rectangles_after_metal1(tmp_path):
    schematic, cell = inverter()
    add_strap(cell, "Y", 975, 1100, 2800)
    add_strap(cell, "n1", 465, 2400, 3200)
    layers = obstructions(lef_text(schematic, cell, tmp_path))
    assert list(layers) == ["Metal1", "Metal2"]
    assert layers["Metal1"] == ["RECT 0.36 2.185 0.57 2.615 ;", "RECT 0.36 2.985 0.57 3.415 ;"]
    assert layers["Metal2"] == ["RECT 0.365 2.255 0.565 3.345 ;", "RECT 0.875 0.955 1.075 2.945 ;"]


def test_cell_without_metal2_has_no_metal2_layer(tmp_path):
    schematic, cell = inverter()
    assert "OBS" not in lef_text(schematic, cell, tmp_path)
    cell.add("Metal1.drawing", "n1", rect=Rect(360, 2185, 570, 2615))
    text = lef_text(schematic, cell, tmp_path)
    assert "LAYER Metal2" not in text
    assert obstructions(text) == {"Metal1": ["RECT 0.36 2.185 0.57 2.615 ;"]}
