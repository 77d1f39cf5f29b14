import json
import os
import subprocess
import sys

import pytest

from elvane import build, measure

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
