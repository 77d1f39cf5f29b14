import argparse
import math
import re
import sys
from pathlib import Path

from . import constraints as rule
from . import rules as kit_rules
from .files import read_text
from .lef import LefError, read_lef
from .rules import RuleError

FLOW_HOME = Path("/opt/orfs/flow")
TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"


class AccessError(Exception):
    pass


def metal2_tracks(path):
    """Offset and pitch of the vertical Metal2 tracks, in nm, from the flow's track script."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path} is missing")
    match = re.search(r"make_tracks\s+Metal2\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)", read_text(path, AccessError))
    if not match:
        raise AccessError(f"{path} gives no Metal2 x offset and pitch")
    offset, pitch = (round(float(value) * 1000) for value in match.groups())
    if pitch <= 0:
        raise AccessError(f"{path} gives a Metal2 pitch of {pitch} nm")
    return offset, pitch


def blocked_spans(x, half, obstacles, space):
    """Open ranges of pad centre y, on the line at x, where a pad of half sizes half comes within space of an obstacle."""
    hx, hy = half
    spans = []
    for x1, y1, x2, y2 in obstacles:
        dx = max(0, x1 - (x + hx), (x - hx) - x2)
        if dx >= space:
            continue
        reach = math.sqrt(space * space - dx * dx)
        spans.append((y1 - hy - reach, y2 + hy + reach))
    return spans


def free_on(low, high, spans):
    """True when some y in [low, high] lies in none of the open spans."""
    y = low
    for start, end in sorted(spans):
        if start >= y:
            return True
        y = max(y, end)
        if y > high:
            return False
    return y <= high


def router_vias(rules):
    """Half sizes of the pads of the router's Via1 on a Metal2 track, with the Metal1 pad upright or across."""
    short, long = rule.pin_via_site(rules)
    metal2 = (rules.via1_metal2_short // 2, rule.strap_pad(rules)[1] // 2)
    return ({"Metal1": (short // 2, long // 2), "Metal2": metal2}, {"Metal1": (long // 2, short // 2), "Metal2": metal2})


def usable(abstract, pin, x, rules):
    """True when the router can land a Via1 on the pin under the Metal2 track at x, clear of every other net."""
    shapes = abstract["pins"][pin]
    spacing = {layer: rule.spacing(rules, layer) for layer in ("Metal1", "Metal2")}
    others = {layer: list(abstract["obstructions"].get(layer, [])) for layer in spacing}
    for name, layers in abstract["pins"].items():
        if name != pin:
            for layer in spacing:
                others[layer] += layers.get(layer, [])
    # a track along the pin's own Metal2 reaches it with no via
    if any(x1 <= x <= x2 for x1, _, x2, _ in shapes.get("Metal2", [])):
        return True
    for x1, y1, x2, y2 in shapes.get("Metal1", []):
        if not x1 <= x <= x2:
            continue
        for via in router_vias(rules):
            spans = []
            for layer, half in via.items():
                spans += blocked_spans(x, half, others[layer], spacing[layer])
            if free_on(y1, y2, spans):
                return True
    return False


def track_table(abstract, offsets, pitch, rules):
    """For each input pin and each cell-relative x of the first track: (tracks over the pin, usable tracks)."""
    width = abstract["size"][0]
    inputs = sorted(pin for pin, direction in abstract["directions"].items() if direction == "INPUT")
    if not inputs:
        raise AccessError("the abstract has no input pin")
    table = {}
    for pin in inputs:
        shapes = [box for layer in ("Metal1", "Metal2") for box in abstract["pins"][pin].get(layer, [])]
        if not shapes:
            raise AccessError(f"pin {pin} has no metal")
        counts = []
        for first in offsets:
            over = [x for x in range(first, width + 1, pitch) if any(x1 <= x <= x2 for x1, _, x2, _ in shapes)]
            counts.append((len(over), sum(1 for x in over if usable(abstract, pin, x, rules))))
        table[pin] = counts
    return table


def blocked(counts):
    """Indexes of the offsets at which tracks cross the pin but none of them is usable."""
    return [number for number, (over, used) in enumerate(counts) if over and not used]


def offsets_on_sites(offset, pitch, site):
    """The cell-relative x of the first track over every placement of a cell on sites of this width.

    Mirroring a cell about its vertical axis keeps its x on the same multiples of gcd(site, pitch), so
    this list holds for both orientations.
    """
    step = math.gcd(site, pitch)
    return sorted((offset + k * step) % pitch for k in range(pitch // step))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elvane.access",
                                     description="usable Metal2 tracks over each input pin of a LEF abstract")
    parser.add_argument("lefs", nargs="+")
    parser.add_argument("--tracks", default=str(FLOW_HOME / TRACKS), help="the flow's track script")
    arguments = parser.parse_args(argv)
    try:
        rules = kit_rules.load()
        offset, pitch = metal2_tracks(arguments.tracks)
        offsets = offsets_on_sites(offset, pitch, rules.site_width)
        for path in arguments.lefs:
            table = track_table(read_lef(read_text(path, AccessError)), offsets, pitch, rules)
            print(f"{Path(path).stem}: usable and all Metal2 tracks over each input pin, by the x of the first track in nm")
            print("  pin  " + " ".join(f"{first:>5}" for first in offsets) + "  blocked")
            for pin, counts in table.items():
                print(f"  {pin:4} " + " ".join(f"{used:>3}/{over}" for over, used in counts)
                      + f"  {len(blocked(counts))}")
    except (AccessError, LefError, RuleError, OSError) as error:
        print(f"elvane.access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
