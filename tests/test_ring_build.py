import re
import sys

import pytest

from .conftest import ROOT

sys.path.insert(0, str(ROOT / "rings"))
import page  # noqa: E402
import ring  # noqa: E402

FLOW = ROOT / "build" / "rings" / "flow" / "results" / "ihp-sg13g2"


def verilog_instances(text):
    found = {}
    for cell, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(\s*([^)\s]*)\s*\)", pins)))
    return found


@pytest.mark.parametrize("name", sorted(ring.RINGS))
def test_the_flow_kept_the_ring_as_written(name):
    final = FLOW / name / "base" / "6_final.v"
    assert final.is_file(), f"{final} is missing; run make rings"
    written = verilog_instances(ring.verilog(ring.RINGS[name]))
    placed = {key: value for key, value in verilog_instances(final.read_text()).items()
              if not value[0].startswith("sg13g2_fill_")}
    assert placed == written


def page_figure(name, column):
    """A figure of the committed doc/rings.md, by ring and column heading."""
    text = (ROOT / "doc" / "rings.md").read_text()
    for block in text.split("\n\n"):
        rows = [line for line in block.splitlines() if line.startswith("|")]
        if rows and column in [cell.strip() for cell in rows[0].strip("|").split("|")]:
            heading = [cell.strip() for cell in rows[0].strip("|").split("|")]
            for row in rows[2:]:
                cells = [cell.strip() for cell in row.strip("|").split("|")]
                if cells[0] == name:
                    return float(cells[heading.index(column)])
    raise AssertionError(f"doc/rings.md has no {column} of {name}")


def test_energy_per_stage_is_near_c_v_squared():
    # Every net of the loop and of the clock switches once in each cycle. The stages are counted
    # from the extracted netlist, not from the ring's list.
    extracted = ROOT / "build" / "extracted" / "elv_ring_inv.spice"
    assert extracted.is_file(), f"{extracted} is missing; run make build/extracted/elv_ring_inv.spice"
    netlist = extracted.read_text()
    loop = sorted({page.net_of(node) for node in re.findall(r"\b(s\d+)(?:__\w+)?\b", netlist)})
    assert len(loop) == 22
    hand = page.switched_fj(netlist, [ring.RING_NODE, *loop, *page.CLOCK_NETS], 1.2)
    simulated = page_figure("elv_ring_inv", "energy per stage and cycle, tt (fJ)") * (len(loop) + 1)
    assert 0.75 < simulated / hand < 1.33, (simulated, hand)
