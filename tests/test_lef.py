import re

import pytest

from elvane import schematic as schematics
from elvane.geometry import Rect, centred
from elvane.layout import CellLayout
from elvane.lef import AntennaError, write_lef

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
