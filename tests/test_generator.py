import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from elvane import build, measure
from elvane import schematic as schematics
from elvane import constraints as rule
from elvane.geometry import Rect, centred

from .conftest import ROOT


def test_two_runs_write_the_same_gds_and_lef(tmp_path):
    # separate processes with different hash seeds, so that no set order can leak into the models
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / f"seed{seed}"
        script = ("from elvane import build, rules; r = rules.load(); "
                  "cell, solution = build.generate('elv_inv_1', rules=r); "
                  f"build.write_views('elv_inv_1', cell, solution, r, out={str(out)!r})")
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, check=True)
        outputs.append(out)
    for view in ("gds/elv_inv_1.gds", "lef/elv_inv_1.lef"):
        first, second = (folder / view for folder in outputs)
        assert first.read_bytes() == second.read_bytes(), view


def test_a_second_run_routes_the_same_layout_at_the_stage_limits(tmp_path):
    """elv_einvn_1 stops FEASIBLE on its limits, so this repeats a run that ends on counts, not on proofs.

    The solution that make cells wrote is compared with one solved again in a process with another
    hash seed.
    """
    name = "elv_einvn_1"
    built = json.loads((ROOT / "build" / "solution" / f"{name}.json").read_text())
    assert built["report"]["routing"][-1] == dict(built["report"]["routing"][-1], stage="whole", status="FEASIBLE")
    script = (f"import json; from elvane import build; solution = build.solve({name!r}); "
              f"open({str(tmp_path / 'again.json')!r}, 'w').write(json.dumps(solution))")
    environment = dict(os.environ, PYTHONHASHSEED="3", PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, check=True)
    again = json.loads((tmp_path / "again.json").read_text())
    assert again["placement"] == built["placement"]
    assert again["used"] == built["used"]


def test_inverter_is_three_sites(rules, tmp_path):
    cell, solution = build.generate("elv_inv_1", root=ROOT, rules=rules)
    assert solution["report"]["width_nm"] == 1440


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_reported_wire_length_is_on_the_gds(name, rules):
    path = ROOT / "build" / "report" / f"{name}.json"
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file() and gds.is_file(), f"{name} is not built; run make cells"
    report = json.loads(path.read_text())
    seeds = {net: tuple(point) for net, point in report["seeds_nm"].items()}
    assert set(seeds) == set(report["wire_length_nm"])
    measured = measure.wire_lengths(gds, name, seeds, rules)
    for net in report["switching_nets"]:
        assert measured[net] == report["wire_length_nm"][net], net
    assert measured == report["wire_length_nm"]


def test_slice_without_crossing_uses_no_metal2(rules):
    cell, solution = build.generate("elv_inv_1", root=ROOT, rules=rules)
    report = solution["report"]
    assert not {"Metal2", "Via1"} & set(report["layers"])
    assert report["vias"] == 0 and not any(report["metal2_nm"].values())
    assert cell.region("Metal2.drawing").is_empty()


# BUILT SLICES
def built(name):
    paths = {view: ROOT / "build" / folder / f"{name}.{view}" for view, folder in (("json", "report"), ("gds", "gds"), ("lef", "lef"))}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    assert not missing, f"{name} is not built; run make cells ({', '.join(missing)})"
    return paths


def lef_rects(text, layer):
    """Pin rectangles on a layer by pin, and the OBS rectangles on it, in nm."""
    def rects(block):
        found = []
        for part in re.split(r"LAYER\s+", block)[1:]:
            name, body = part.split(";", 1)
            if name.strip() != layer:
                continue
            for match in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", body.split("LAYER")[0]):
                found.append(tuple(round(float(value) * 1000) for value in match.groups()))
        return found
    pins = {name: rects(body) for name, body in re.findall(r"PIN\s+(\w+)(.*?)END\s+\1", text, re.S)}
    obstruction = re.search(r"\bOBS\b(.*?)\bEND\b", text, re.S)
    return pins, rects(obstruction.group(1)) if obstruction else []


def region_of(boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(x1, y1, x2, y2))
    return region.merged()


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_lef_metal2_is_the_drawn_metal2(name, rules):
    # a strap on a port's net is written in its pin, every other strap in OBS
    paths = built(name)
    pins, obstruction = lef_rects(paths["lef"].read_text(), "Metal2")
    written = obstruction + [box for boxes in pins.values() for box in boxes]
    layout, cell = measure.read_cell(paths["gds"], name)
    index = layout.find_layer(*rules.layers["Metal2.drawing"])
    drawn = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    assert (region_of(written) ^ drawn).is_empty()
    assert (region_of(obstruction) & region_of([box for boxes in pins.values() for box in boxes])).is_empty()
    assert len(written) >= drawn.count()


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_every_pin_keeps_a_via_site_clear_of_metal2(name, rules):
    paths = built(name)
    text = paths["lef"].read_text()
    pins, _ = lef_rects(text, "Metal1")
    _, straps = lef_rects(text, "Metal2")
    ports = schematics.parse(ROOT / "cells" / f"{name}.spice", name).ports
    assert set(pins) == set(ports) and all(pins.values()), f"{name}: the LEF pins are not read"
    across, along = rule.pin_via_site(rules)
    for pin, boxes in pins.items():
        if pin in ("VDD", "VSS"):
            continue
        sites = []
        for x1, y1, x2, y2 in boxes:
            if x2 - x1 < across or y2 - y1 < along:
                continue
            x = (x1 + x2) // 2
            sites += [centred(x, y, across // 2, along // 2) for y in range(y1 + along // 2, y2 - along // 2 + 1, 5)]
        free = [site for site in sites
                if not any(rule.pin_access_blocked(rules, site, Rect(*strap)) for strap in straps)]
        assert free, f"{name}: pin {pin} has no Via1 site clear of the straps"


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_reported_metal2_is_on_the_gds(name, rules):
    paths = built(name)
    report = json.loads(paths["json"].read_text())
    seeds = {net: tuple(point) for net, point in report["seeds_nm"].items()}
    measured = measure.wire_lengths(paths["gds"], name, seeds, rules, by_layer=True)
    assert {net: parts["Metal2"] for net, parts in measured.items()} == report["metal2_nm"]


def test_mux_with_select_and_data_swapped_still_routes(tmp_path):
    """A schematic whose select and data nets are swapped is still a transmission-gate mux to place and route."""
    case = (ROOT / "tests" / "cases" / "mux2_select_swapped.spice").read_text().splitlines()
    original = (ROOT / "cells" / "elv_mux2_1.spice").read_text().splitlines()
    swap = {"S": "A0", "A0": "S"}
    assert [" ".join(swap.get(word, word) for word in line.split()) if line.startswith("X") else line
            for line in case[1:]] == original
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "elv_mux2_1.spice").write_text("\n".join(case) + "\n")
    solution = build.solve("elv_mux2_1", root=tmp_path)
    built = json.loads((ROOT / "build" / "solution" / "elv_mux2_1.json").read_text())
    assert solution["report"]["width_nm"] == built["report"]["width_nm"]
    assert {net for _, net in solution["used"]} >= {"S", "A0", "SN", "M"}


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_every_net_of_the_solution_is_drawn_connected(name, rules):
    # draw refuses a layout with a net open or two nets shorted
    cell = build.draw(name, build.read_solution(name, ROOT), ROOT, rules)
    assert cell.name == name
