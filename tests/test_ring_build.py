import re
import subprocess
import sys

import pytest

from .conftest import CASES, ROOT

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


# PROBED NETS
def run_ring_nodes(database, nodes):
    return subprocess.run(["openroad", "-python", "-exit", str(ROOT / "rings" / "ring_nodes.py"), str(database),
                           str(nodes)], capture_output=True, text=True, timeout=300)


def final_database(name):
    database = FLOW / name / "base" / "6_final.odb"
    assert database.is_file(), f"{database} is missing; run make rings"
    return database


@pytest.mark.parametrize("name", sorted(ring.RINGS))
def test_the_labels_sit_on_the_driving_pins(name):
    import klayout.db as db
    nodes = ring.read_nodes(ROOT / "build" / "rings" / f"{name}.nodes")
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "rings" / "gds" / f"{name}.gds"))
    texts = {}
    for metal, (layer, datatype) in ring.TEXT_LAYERS.items():
        for shape in layout.top_cell().shapes(layout.layer(layer, datatype)).each():
            if shape.is_text() and shape.text.string in (ring.RING_NODE, ring.FIRST_STAGE):
                texts[shape.text.string] = (metal, shape.text.x, shape.text.y)
    assert texts == nodes


def test_the_nodes_come_from_the_database(tmp_path):
    result = run_ring_nodes(final_database("elv_ring_inv"), tmp_path / "ring.nodes")
    assert result.returncode == 0, result.stderr
    assert ring.read_nodes(tmp_path / "ring.nodes") == ring.read_nodes(ROOT / "build" / "rings" / "elv_ring_inv.nodes")


@pytest.mark.parametrize("cut", [0.5, -10])
def test_a_database_cut_short_ends_in_one_line(tmp_path, cut):
    data = final_database("elv_ring_inv").read_bytes()
    database = tmp_path / "6_final.odb"
    database.write_bytes(data[:int(len(data) * cut)] if cut > 0 else data[:cut])
    result = run_ring_nodes(database, tmp_path / "ring.nodes")
    assert result.returncode == 1
    assert result.stderr == f"elvane: {database} is cut short or garbled: OpenDB cannot read it\n"
    assert not (tmp_path / "ring.nodes").exists()


@pytest.mark.parametrize("case, message", [
    ("ring_empty.odb", "is empty"),
    ("ring_run.out", "is not an OpenDB database"),
    ("none.odb", "is missing"),
])
def test_a_database_that_is_no_database_ends_in_one_line(tmp_path, case, message):
    result = run_ring_nodes(CASES / case, tmp_path / "ring.nodes")
    assert result.returncode == 1
    assert result.stderr == f"elvane: {CASES / case} {message}\n"
    assert not (tmp_path / "ring.nodes").exists()


def test_a_point_off_the_metal_of_the_final_layout_is_refused(tmp_path):
    nodes = (ROOT / "build" / "rings" / "elv_ring_inv.nodes").read_text().splitlines()
    net, metal, x, y = nodes[1].split()
    moved = tmp_path / "ring.nodes"
    moved.write_text(f"{nodes[0]}\n{net} {metal} {int(x) + 10**7} {y}\n")
    source = FLOW / "elv_ring_inv" / "base" / "6_final.gds"
    with pytest.raises(ring.RingError, match=f"the point of {net} at .* is on no {metal}"):
        ring.label("elv_ring_inv", source, moved, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()
