import json
import os
import re
import subprocess

import pytest

from elvane import characterise as ch
from elvane import compare as cmp
from elvane.extraction import ExtractionError, extract
from elvane.functions import kit_index
from elvane.rules import kit_root

from .conftest import CASES, ROOT

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def grid(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def cell(delay=0.1, capacitance=0.003, leakage=(40.0, 50.0), when_order=("!A", "A"), energy=0.002):
    """Made-up figures of an inverter on the kit's index."""
    arc = {"output": "Y", "pin": "A", "kind": "combinational", "sense": "negative_unate", "when": "", "states": [""],
           "cell_rise": grid(delay), "cell_fall": grid(delay), "rise_transition": grid(delay), "fall_transition": grid(delay)}
    values = dict(zip(("!A", "A"), leakage))
    return {"index_1": SLEWS, "index_2": LOADS, "timing": [arc],
            "internal_power": [{"output": "Y", "pin": "A", "when": "", "rise_power": grid(energy), "fall_power": grid(energy)}],
            "pins": {"A": {key: capacitance for key in ("capacitance", "rise_capacitance", "fall_capacitance")}},
            "leakage": [{"when": when, "value": values[when]} for when in when_order],
            "cell_leakage_power": sum(leakage) / 2, "cpu_seconds": 1.0, "cell": "sg13g2_inv_1", "corner": "tt",
            "vdd": 1.2, "temperature": 25}


# RATIOS AND THEIR SPREAD
@pytest.mark.parametrize("ours, theirs, expected", [(0.2, 0.1, 2.0), (0.1, 0.2, 0.5)])
def test_ratio_is_ours_over_the_kit(ours, theirs, expected):
    assert cmp.ratio(ours, theirs, "here") == pytest.approx(expected)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_summary_picks_median_least_and_greatest_in_either_order(values):
    assert cmp.summary(values, "here") == (2.0, 1.0, 3.0)


def test_summary_of_nothing_fails():
    with pytest.raises(cmp.CompareError, match="here: nothing to compare"):
        cmp.summary([], "here")


def test_zero_or_negative_delay_is_left_out_and_counted():
    ours, theirs = [[0.2, -0.05], [0.3, 0.1]], [[0.1, 0.1], [0.1, 0.0]]
    ratios = cmp.ratios(ours, theirs, "here")
    assert ratios == [[pytest.approx(2.0), None], [pytest.approx(3.0), None]]
    assert cmp.spread(ratios, "here") == ((pytest.approx(2.5), pytest.approx(2.0), pytest.approx(3.0)), 2)


def test_ratio_of_a_negative_value_fails():
    with pytest.raises(cmp.CompareError, match="needs two positive values"):
        cmp.ratio(-0.1, 0.1, "here")


def test_tables_of_different_shape_fail():
    with pytest.raises(cmp.CompareError, match="differ in shape"):
        cmp.ratios([[1.0, 2.0]], [[1.0]], "here")


def test_middle_point_without_a_ratio_fails():
    ratios = cmp.ratios(grid(0.1), grid(0.1), "here")
    ratios[2][2] = None
    with pytest.raises(cmp.CompareError, match="zero or negative"):
        cmp.middle({"index_1": SLEWS, "index_2": LOADS}, ratios, "here")


def test_arc_rows_give_the_middle_point_and_the_spread():
    ours, kit = cell(0.2), cell(0.1)
    ours["timing"][0]["cell_fall"][2][2] = 0.3
    ours["timing"][0]["cell_fall"][6][6] = 0.05
    rows = {row["table"]: row for row in cmp.arc_rows(ours, kit, "elv_inv_1 against sg13g2_inv_1 at tt")}
    assert rows["cell_rise"]["middle"] == pytest.approx(2.0)
    assert rows["cell_fall"]["middle"] == pytest.approx(3.0)
    assert rows["cell_fall"]["summary"] == (pytest.approx(2.0), pytest.approx(0.5), pytest.approx(3.0))


@pytest.mark.parametrize("ours, theirs, expected", [(0.004, 0.002, 2.0), (0.002, 0.004, 0.5)])
def test_energy_rows_give_both_values_and_the_median_ratio(ours, theirs, expected):
    rows = cmp.energy_rows(cell(energy=ours), cell(energy=theirs), "here")
    assert [row["table"] for row in rows] == ["rise_power", "fall_power"]
    assert (rows[0]["ours"], rows[0]["theirs"], rows[0]["median"]) == (ours, theirs, pytest.approx(expected))


@pytest.mark.parametrize("listed, simulated", [(0.2, 0.1), (0.1, 0.2)])
def test_liberty_rows_give_the_liberty_over_its_extracted_netlist(listed, simulated):
    ours, kit = cell(0.15), cell(simulated)
    arc = {"output": "Y", "pin": "A", "kind": "combinational", "when": "",
           **{table: {"index_1": SLEWS, "index_2": LOADS, "values": grid(listed)} for table in cmp.DELAYS}}
    liberty = {"timing": [arc], "pins": {"A": {"capacitance": 0.003}}, "offsets": {"rise": 0, "fall": 0}}
    rows, moved, absent = cmp.liberty_rows(ours, kit, liberty, "here")
    assert not moved and not absent
    assert rows[0]["difference"] == pytest.approx(listed / simulated)
    assert rows[0]["ours_over_liberty"] == pytest.approx(0.15 / listed)
    assert rows[0]["ours_over_extracted"] == pytest.approx(0.15 / simulated)


def test_liberty_without_a_fall_table_is_named():
    arc = {"output": "Y", "pin": "A", "kind": "combinational", "when": "",
           "cell_rise": {"index_1": SLEWS, "index_2": LOADS, "values": grid(0.1)}}
    liberty = {"timing": [arc], "pins": {"A": {"capacitance": 0.003}}, "offsets": {"rise": 0, "fall": 0}}
    _, _, absent = cmp.liberty_rows(cell(), cell(), liberty, "here")
    assert absent == [("A to Y", "cell_fall"), ("A to Y", "rise_transition"), ("A to Y", "fall_transition")]


def test_energy_table_on_one_side_only_fails():
    kit = cell()
    del kit["internal_power"][0]["fall_power"]
    with pytest.raises(cmp.CompareError, match="here: A to Y has fall_power on one side only"):
        cmp.energy_rows(cell(), kit, "here")


def test_arc_missing_from_the_liberty_is_named():
    kit = cell()
    kit["timing"].append({**kit["timing"][0], "pin": "A", "kind": "three_state_enable"})
    arc = {"output": "Y", "pin": "A", "kind": "combinational", "when": "",
           **{table: {"index_1": SLEWS, "index_2": LOADS, "values": grid(0.1)} for table in cmp.DELAYS}}
    liberty = {"timing": [arc], "pins": {"A": {"capacitance": 0.003}}, "offsets": {"rise": 0, "fall": 0}}
    _, _, absent = cmp.liberty_rows(cell(), kit, liberty, "here")
    assert absent == [("A to Y, enable", "timing group")]


# PAIRING
def mux(when_style):
    arcs = []
    for when in ("(!A0&A1)", "(A0&!A1)", ""):
        text = when.replace("&", " * ") if when_style == "kit" else when
        arcs.append({"output": "X", "pin": "S", "kind": "combinational", "when": text, "cell_rise": [[0.1]]})
    return {"timing": arcs, "pins": {"A0": {}, "A1": {}, "S": {}}, "internal_power": []}


def test_arcs_pair_by_the_states_where_they_hold():
    ours, kit = mux("ours"), mux("kit")
    kit["timing"].reverse()
    for mine, theirs in cmp.paired(ours, kit, "timing", "here"):
        assert mine["when"].replace("&", "") == theirs["when"].replace(" * ", "")


def test_arc_without_a_partner_fails():
    ours, kit = mux("ours"), mux("kit")
    kit["timing"][0]["when"] = "(A0 * A1)"
    with pytest.raises(cmp.CompareError, match="here: the combinational timing entry of S has no partner"):
        cmp.paired(ours, kit, "timing", "here")


def test_leakage_pairs_by_state_whatever_the_order():
    rows = cmp.leakage_rows(cell(leakage=(40.0, 50.0)), cell(leakage=(80.0, 25.0), when_order=("A", "!A")), "here")
    assert [(row["state"], row["ratio"]) for row in rows] == [("!A", pytest.approx(0.5)), ("A", pytest.approx(2.0))]


def test_leakage_of_different_states_fails():
    kit = cell()
    kit["leakage"] = kit["leakage"][:1]
    with pytest.raises(cmp.CompareError, match="here: the leakage states differ"):
        cmp.leakage_rows(cell(), kit, "here")


# READING BETWEEN INDEX POINTS
def test_load_between_points_is_linear():
    table = [[value * 10 for value in LOADS] for _ in SLEWS]
    assert cmp.along_load(table, SLEWS, LOADS, 0.174, 0.05, "here") == pytest.approx(0.5)


@pytest.mark.parametrize("load", [LOADS[0] - cmp.ROUNDING, LOADS[-1] + cmp.ROUNDING])
def test_load_just_inside_the_rounding_is_read_at_the_end(load):
    assert cmp.along_load(grid(0.1), SLEWS, LOADS, 0.174, load, "here") == pytest.approx(0.1)


@pytest.mark.parametrize("load", [LOADS[0] - 2 * cmp.ROUNDING, LOADS[-1] + 2 * cmp.ROUNDING])
def test_load_just_past_the_index_fails(load):
    with pytest.raises(cmp.CompareError, match="lies outside the index"):
        cmp.along_load(grid(0.1), SLEWS, LOADS, 0.174, load, "here")


def test_liberty_table_on_its_own_index_is_read_at_load_plus_its_output():
    own = [load + 0.005 for load in LOADS]
    entry = {"cell_rise": {"index_1": SLEWS, "index_2": own, "values": [[load * 10 for load in own] for _ in SLEWS]}}
    values, moved = cmp.liberty_at(entry, "cell_rise", (SLEWS, LOADS), {"rise": 0.005, "fall": 0.007}, "here")
    assert moved and values[2] == pytest.approx([(load + 0.005) * 10 for load in LOADS])


def test_liberty_table_on_another_slew_index_fails():
    entry = {"cell_rise": {"index_1": SLEWS[:-1] + [3.0], "index_2": LOADS, "values": grid(0.1)}}
    with pytest.raises(cmp.CompareError, match="slew index differs"):
        cmp.liberty_at(entry, "cell_rise", (SLEWS, LOADS), {"rise": 0, "fall": 0}, "here")


# EQUAL INPUT CAPACITANCE
def test_equal_effort_scales_our_load_by_the_pin_ratio():
    """Delay in proportion to load: at equal effort, half the pin capacitance gives half the delay."""
    ours, kit = cell(capacitance=0.0015), cell(capacitance=0.003)
    for data in (ours, kit):
        for table in ("cell_rise", "cell_fall"):
            data["timing"][0][table] = [[load for load in LOADS] for _ in SLEWS]
    rows = cmp.equal_effort_rows(ours, kit, "here")
    assert rows[0]["middle"] == pytest.approx(0.5)
    assert rows[0]["summary"] == (pytest.approx(0.5), pytest.approx(0.5), pytest.approx(0.5))


def test_equal_effort_leaves_out_loads_past_our_index():
    """At twice the pin capacitance the kit's 0.18 and 0.3 pF would take ours past 0.3 pF."""
    ours, kit = cell(capacitance=0.006), cell(capacitance=0.003)
    rows = cmp.equal_effort_rows(ours, kit, "here")
    assert rows[0]["summary"] == (pytest.approx(1.0), pytest.approx(1.0), pytest.approx(1.0))
    small = cell(capacitance=0.003 * 0.3 / 0.039 * 1.01)
    with pytest.raises(cmp.CompareError, match="the middle load scales to"):
        cmp.equal_effort_rows(small, kit, "here")


# MISSING AND GARBLED INPUT
def test_no_kit_run_names_the_neighbour_and_corner(tmp_path):
    with pytest.raises(cmp.CompareError, match=r"kit sg13g2_einvn_2 at ss: .* is missing; run make compare"):
        cmp.figures(tmp_path, "sg13g2_einvn_2", "ss", "kit")


def test_truncated_kit_run_names_the_neighbour_and_corner(tmp_path):
    (tmp_path / "ff").mkdir()
    (tmp_path / "ff" / "sg13g2_mux2_1.json").write_text(json.dumps(cell())[:200])
    with pytest.raises(cmp.CompareError, match=r"kit sg13g2_mux2_1 at ff: .* is not valid JSON"):
        cmp.figures(tmp_path, "sg13g2_mux2_1", "ff", "kit")


def test_kit_run_without_leakage_names_the_neighbour_and_corner(tmp_path):
    data = cell()
    del data["leakage"]
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "sg13g2_inv_1.json").write_text(json.dumps(data))
    with pytest.raises(cmp.CompareError, match=r"kit sg13g2_inv_1 at tt: .* has no leakage"):
        cmp.figures(tmp_path, "sg13g2_inv_1", "tt", "kit")


def test_page_without_the_kit_runs_fails(tmp_path):
    (tmp_path / "build" / "char" / "tt").mkdir(parents=True)
    (tmp_path / "build" / "char" / "tt" / "elv_inv_1.json").write_text(json.dumps(cell()))
    with pytest.raises(cmp.CompareError, match="kit sg13g2_inv_1 at tt"):
        cmp.comparison({"elv_inv_1": {"neighbour": "sg13g2_inv_1"}}, tmp_path)


def test_truncated_liberty_fails(tmp_path):
    text = (kit_root() / ch.KIT_LIBERTY).read_text()
    start = text.index("cell (sg13g2_inv_1)")
    path = tmp_path / "cut.lib"
    path.write_text(text[:start + 2000])
    with pytest.raises(cmp.CompareError, match="cannot read Liberty"):
        cmp.liberty_cell(path, "sg13g2_inv_1")


def test_unknown_kit_cell_fails():
    with pytest.raises(cmp.CompareError, match="has no cell nokit_inv_1"):
        cmp.kit_entry("nokit_inv_1", kit_root() / ch.KIT_LIBERTY)


# THE KIT'S OWN FILES
def test_kit_functions_come_from_its_liberty():
    assert cmp.kit_entry("sg13g2_ebufn_2", kit_root() / ch.KIT_LIBERTY) == {"function": {"Z": "A"},
                                                                          "three_state": {"Z": "TE_B"}}


def test_kit_tables_that_add_the_output_give_its_capacitance():
    figures = cmp.liberty_figures("sg13g2_einvn_2", "tt")
    arc = next(entry for entry in figures["timing"] if entry["pin"] == "A")
    assert arc["cell_rise"]["index_2"][0] == pytest.approx(0.001 + figures["offsets"]["rise"], abs=1e-7)
    assert arc["cell_fall"]["index_2"][0] == pytest.approx(0.001 + figures["offsets"]["fall"], abs=1e-7)


# ONE POINT AGAINST A SECOND SIMULATION
def page_value(text, slice_name, arc, table, corner):
    section = text.split(f"## {slice_name} against ")[1].split("\n## ")[0]
    rows = section.split("### Delay and transition")[1].split("###")[0]
    header = next(line for line in rows.splitlines() if line.startswith("| arc |"))
    column = [cell.strip() for cell in header.strip("|").split("|")].index(f"{corner} middle")
    for line in rows.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [arc, table]:
            return float(cells[column])
    raise AssertionError(f"no row {arc}, {table} for {slice_name}")


def test_middle_point_of_the_inverters_against_a_second_simulation(tmp_path):
    """Both extracted inverters from one ramp into their own 0.039 pF; each ratio of the committed page
    at tt must agree within 2 %."""
    text = (CASES / "inverter_pair_delay.sp").read_text()
    values = {"MODELS": kit_root() / ch.MODELS, "OURS": ROOT / "build" / "extracted" / "elv_inv_1.spice",
              "KIT": ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"}
    for key, value in values.items():
        assert value.is_file(), f"{value} is missing"
        text = text.replace(f"@{key}@", str(value))
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{kit_root() / path}'\n" for path in ch.OSDI))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), check=True)
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    page = (ROOT / "doc" / "kit_comparison.md").read_text()
    for table, name in (("cell_rise", "rise"), ("cell_fall", "fall"), ("rise_transition", "rise_transition"),
                        ("fall_transition", "fall_transition")):
        simulated = measured[f"ours_{name}"] / measured[f"kit_{name}"]
        assert page_value(page, "elv_inv_1", "A to Y", table, "tt") == pytest.approx(simulated, rel=0.02), table


# EXTRACTION
def test_extraction_without_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ExtractionError, match="signoff is not on PATH"):
        extract(["sg13g2_inv_1"], ROOT)


def test_extraction_of_an_unknown_cell_fails():
    with pytest.raises(ExtractionError, match="signoff extract signoff/slices.toml nokit_inv_1 failed"):
        extract(["nokit_inv_1"], ROOT)


def test_a_kit_cell_takes_the_largest_load_of_the_slices_beside_it():
    table = {"elv_a": {"neighbour": "sg13g2_einvn_2", "max_load": 0.6}, "elv_b": {"neighbour": "sg13g2_inv_1"}}
    assert cmp.shared_load(table, "sg13g2_einvn_2") == {"max_load": 0.6}
    assert cmp.shared_load(table, "sg13g2_inv_1") == {}


def test_slices_of_one_kit_cell_on_two_loads_are_refused():
    for first, second in ((0.6, None), (None, 0.6), (0.5, 0.6)):
        table = {"elv_a": {"neighbour": "sg13g2_mux2_1", "max_load": first},
                 "elv_b": {"neighbour": "sg13g2_mux2_1", "max_load": second}}
        with pytest.raises(cmp.CompareError, match="beside sg13g2_mux2_1 are characterised to different largest loads"):
            cmp.shared_load(table, "sg13g2_mux2_1")


def test_figures_past_the_kit_index_are_cut_to_it():
    slews, loads = kit_index()
    table = [[float(j) for j in range(len(loads) + 1)] for _ in slews]
    data = {"index_1": slews, "index_2": [*loads, 0.6], "timing": [{"pin": "A", "cell_rise": table}],
            "internal_power": [{"pin": "A", "rise_power": table}]}
    cut = cmp.on_kit_index(data, "here")
    assert cut["index_2"] == loads
    assert cut["timing"][0]["cell_rise"][0] == [float(j) for j in range(len(loads))]
    assert cut["internal_power"][0]["rise_power"][-1][-1] == len(loads) - 1
    assert cut["timing"][0]["pin"] == "A"
    assert cmp.on_kit_index({**data, "index_2": loads}, "here")["index_2"] == loads


def test_figures_on_another_index_are_refused():
    slews, loads = kit_index()
    for index_2 in ([0.002, *loads[1:]], loads[:-1]):
        with pytest.raises(cmp.CompareError, match="here: the figures do not begin with the kit's index"):
            cmp.on_kit_index({"index_1": slews, "index_2": index_2, "timing": [], "internal_power": []}, "here")
