import json
import os
import re
from xml.etree import ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_text

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
          "Metal1.text", "Via1.drawing", "Metal2.drawing", "pSD.drawing", "NWell.drawing", "prBoundary.boundary"]


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    """Rule values in nanometres, GDS layers and the kit's row pitches."""

    values: dict
    layers: dict
    site_width: int
    row_height: int
    metal1_pitch: int
    metal1_width: int
    via1_metal1_short: int
    via1_metal1_long: int
    via1_metal2_short: int
    via1_metal2_side: int      # Metal2 enclosure of Via1 on its sides
    via1_metal2_endcap: int    # and at its ends (M2.c1, which the rule file lacks)
    source: dict = field(default_factory=dict)

    def __getitem__(self, name):
        value = self.values.get(name)
        if value is None:
            raise RuleError(f"rule {name} is not in {self.source.get('rules', 'the rule file')}")
        if isinstance(value, str):
            raise RuleError(f"rule {name} is not a number: {value!r}")
        return value

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in {self.source.get('layers', 'the layer map')}") from None


def kit_root(pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"kit {kit} is not under {root}")
    return path


def to_nm(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} is not a number: {value!r}")
    return int(round(value * 1000))


def read_rule_values(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"rule file {path} has no drc_rules table")
    return data["drc_rules"]


def read_layer_map(path):
    # The kit's sg13g2.map names only the metal stack, so the layer table of its
    # KLayout technology (sg13g2.lyp) is read for every layer.
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer map {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is not valid XML: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if not match:
            raise RuleError(f"layer map {path} gives {name} the source {source!r}")
        layers.setdefault(name, (int(match.group(1)), int(match.group(2))))
    return layers


def read_lef_values(tech_lef, cell_lef):
    tech_lef, cell_lef = Path(tech_lef), Path(cell_lef)
    for path in (tech_lef, cell_lef):
        if not path.is_file():
            raise RuleError(f"LEF {path} is missing")
    tech = read_text(tech_lef, RuleError)
    cells = read_text(cell_lef, RuleError)

    site = re.search(r"SITE\s+CoreSite\b(.*?)END\s+CoreSite", cells, re.S)
    size = site and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site.group(1))
    if not size:
        raise RuleError(f"LEF {cell_lef} has no CoreSite size")

    metal1 = re.search(r"LAYER\s+Metal1\b(.*?)END\s+Metal1", tech, re.S)
    pitch = metal1 and re.search(r"\bPITCH\s+([\d.]+)", metal1.group(1))
    width = metal1 and re.search(r"\bWIDTH\s+([\d.]+)", metal1.group(1))
    if not (pitch and width):
        raise RuleError(f"LEF {tech_lef} has no Metal1 pitch and width")

    # Metal1 and Metal2 of the router's own Via1, standing on the Metal2 track
    via = re.search(r"\bVia\s+Via1_YY\s+DEFAULT\b(.*?)END\s+Via1_YY\b", tech, re.S | re.I)
    if not via:
        raise RuleError(f"LEF {tech_lef} has no Via1_YY definition")
    pads = {}
    for layer in ("Metal1", "Metal2"):
        rect = re.search(rf"LAYER\s+{layer}\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", via.group(1))
        if not rect:
            raise RuleError(f"LEF {tech_lef} has no {layer} rectangle in Via1_YY")
        x1, y1, x2, y2 = (float(v) for v in rect.groups())
        pads[layer] = sorted((x2 - x1, y2 - y1))

    # Metal2 enclosure of Via1, side then endcap
    cut = re.search(r"LAYER\s+Via1\b(.*?)END\s+Via1\b", tech, re.S)
    above = cut and re.search(r"ENCLOSURE\s+ABOVE\s+([\d.]+)\s+([\d.]+)\s*;", cut.group(1))
    if not above:
        raise RuleError(f"LEF {tech_lef} has no Metal2 enclosure of Via1 (ENCLOSURE ABOVE)")
    side, endcap = sorted(float(v) for v in above.groups())
    return {
        "site_width": to_nm(float(size.group(1)), "CoreSite width"),
        "row_height": to_nm(float(size.group(2)), "CoreSite height"),
        "metal1_pitch": to_nm(float(pitch.group(1)), "Metal1 pitch"),
        "metal1_width": to_nm(float(width.group(1)), "Metal1 width"),
        "via1_metal1_short": to_nm(pads["Metal1"][0], "Via1 Metal1 pad"),
        "via1_metal1_long": to_nm(pads["Metal1"][1], "Via1 Metal1 pad"),
        "via1_metal2_short": to_nm(pads["Metal2"][0], "Via1 Metal2 pad"),
        "via1_metal2_side": to_nm(side, "Via1 Metal2 enclosure"),
        "via1_metal2_endcap": to_nm(endcap, "Via1 Metal2 endcap"),
    }


def load(pdk_root=None, rule_file=None, layer_map=None, tech_lef=None, cell_lef=None):
    root = None
    if not (rule_file and layer_map and tech_lef and cell_lef):
        root = kit_root(pdk_root)
    rule_file = Path(rule_file or root / RULE_FILE)
    layer_map = Path(layer_map or root / LAYER_MAP)
    tech_lef = Path(tech_lef or root / TECH_LEF)
    cell_lef = Path(cell_lef or root / CELL_LEF)

    raw = read_rule_values(rule_file)
    # a rule with a text value fails only where it is used
    values = {}
    for name, value in raw.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[name] = to_nm(value, name)
        else:
            values[name] = str(value)

    table = read_layer_map(layer_map)
    missing = [name for name in LAYERS if name not in table]
    if missing:
        raise RuleError(f"layer map {layer_map} has no {', '.join(missing)}")
    layers = {name: table[name] for name in LAYERS}
    lef = read_lef_values(tech_lef, cell_lef)
    return Rules(values=values, layers=layers, source={"rules": str(rule_file), "layers": str(layer_map)}, **lef)


def kit_cell_size(name, cell_lef=None):
    """The SIZE of one of the kit's cells in its cell LEF, in nm."""
    path = Path(cell_lef or kit_root() / CELL_LEF)
    if not path.is_file():
        raise RuleError(f"LEF {path} is missing")
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", read_text(path, RuleError), re.S | re.M)
    if not macro:
        raise RuleError(f"LEF {path} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise RuleError(f"LEF {path} gives {name} no SIZE")
    return to_nm(float(size.group(1)), f"{name} width"), to_nm(float(size.group(2)), f"{name} height")
