import json
import re
import shutil

import pytest
from liberty.parser import parse_liberty

from elvane import characterise as ch
from elvane import footprint as fp
from elvane.build import cell_table

from .conftest import CASES, ROOT
from .test_inputs import project, put, refused  # noqa: F401

INVERTER = {"neighbour": "sg13g2_inv_1", "function": {"Y": "!A"}}
EINVN = {"neighbour": "sg13g2_einvn_2", "function": {"Z": "!A"}, "three_state": {"Z": "TE_B"}}
MUXI2 = {"neighbour": "sg13g2_mux2_1", "function": {"Y": "!((S&A1)|(!S&A0))"}}
MUX_PORTS = ["A0", "A1", "S"]


# WRITTEN LIBERTY
def test_every_liberty_file_has_footprints_and_limits():
    paths = sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "build" / "lib").glob("*.lib"))
    assert len(paths) == 6
    for path in paths:
        assert fp.liberty_faults(path) == [], path


def test_complete_case_passes():
    assert fp.liberty_faults(CASES / "liberty_complete.lib") == []


@pytest.mark.parametrize("case, message", [
    ("liberty_no_footprint.lib", "case_inv_1 has no cell_footprint"),
    ("liberty_no_max_capacitance.lib", "case_inv_1 pin Y has no max_capacitance"),
    ("liberty_limit_past_tables.lib", "max_capacitance 0.3001, but its cell_rise of timing 1 ends at 0.3 pF"),
    ("liberty_limit_short_of_tables.lib", "max_capacitance 0.2999, but its cell_rise of timing 1 ends at 0.3 pF"),
    ("liberty_table_past_limit.lib", "max_capacitance 0.3, but its cell_fall of timing 1 ends at 0.6 pF"),
])
def test_liberty_fault_is_found(case, message):
    faults = fp.liberty_faults(CASES / case)
    assert faults and message in faults[0], faults


@pytest.mark.parametrize("case, message", [
    ("liberty_cut_short.lib", r"cannot read Liberty .*liberty_cut_short.lib"),
    ("liberty_unknown_template.lib", r"case_inv_1 pin Y: cell_rise names no template of the file"),
    ("liberty_absent.lib", r"Liberty .*liberty_absent.lib is missing"),
    ("liberty_limit_no_number.lib", r"case_inv_1 pin Y has max_capacitance \"large\", which is no number"),
])
def test_unreadable_liberty_fails(case, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        fp.liberty_faults(CASES / case)


def test_bus_drivers_have_their_own_templates():
    library = parse_liberty((ROOT / "build" / "lib" / "elvane_typ_1p20V_25C.lib").read_text())
    templates = {str(group.args[0]): [float(value) for value in group.get_array("index_2")[0]]
                 for group in library.get_groups("lu_table_template")}
    assert templates["delay_7x7"][-1] == 0.3
    assert templates["delay_7x8_600ff"] == [*templates["delay_7x7"], 0.6]
    table = cell_table(ROOT)
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        expected = "delay_7x8_600ff" if "max_load" in table[name] else "delay_7x7"
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                assert {str(group.args[0]) for group in timing.groups} == {expected}, name


def test_specify_delays_of_a_bus_driver_are_table_points():
    figures = json.loads((ROOT / "build" / "char" / "tt" / "elv_einvn_1.json").read_text())
    arc = next(arc for arc in figures["timing"] if arc["pin"] == "A")
    i, j = ch.SPECIFY_POINT
    assert len(figures["index_2"]) == 8
    text = (ROOT / "verilog" / "elv_einvn_1.v").read_text()
    assert f"(A => Z) = ({arc['cell_rise'][i][j]:.3f}, {arc['cell_fall'][i][j]:.3f});" in text


# FOOTPRINTS
@pytest.mark.parametrize("name, footprint", [("elv_inv_1", "inv"), ("elv_einvn_1", "einvn"),
                                             ("elv_ebufn_1", "ebufn"), ("elv_mux2_1", "mux2"),
                                             ("elv_muxi2_1", "muxi2")])
def test_written_footprints(name, footprint):
    for path in sorted((ROOT / "lib").glob("*.lib")):
        assert re.search(rf"cell \({name}\) {{\n.*\n    cell_footprint : \"{footprint}\" ;", path.read_text()), path


def test_footprint_is_read_from_the_kit(tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text(fp.kit_liberty("tt").read_text().replace('cell_footprint : "einvn"', 'cell_footprint : "einvx"'))
    assert fp.footprint("elv_einvn_1", EINVN, ["A", "TE_B", "Z"], kit) == "einvx"
    assert fp.footprint("elv_einvn_1", EINVN, ["A", "TE_B", "Z"], fp.kit_liberty("ss")) == "einvn"


def test_mux_function_in_another_order_is_the_same():
    entry = {"neighbour": "sg13g2_mux2_1", "function": {"X": "(S&A1)|(!S&A0)"}}
    assert fp.footprint("elv_mux2_1", entry, [*MUX_PORTS, "X"], fp.kit_liberty("tt")) == "mux2"


@pytest.mark.parametrize("entry, ports, message", [
    (MUXI2, [*MUX_PORTS, "Y"], r"sg13g2_mux2_1 in .* has pins A0, A1, S, X against A0, A1, S, Y"),
    ({**MUXI2, "function": {"X": "!((S&A1)|(!S&A0))"}}, [*MUX_PORTS, "X"],
     r"sg13g2_mux2_1 in .* has the function \(!S\*A0\)\+\(S\*A1\) on X, so its footprint is refused"),
    ({**EINVN, "function": {"Z": "A"}}, ["A", "TE_B", "Z"], r"has the function !\(A\) on Z"),
    ({**EINVN, "three_state": {"Z": "!TE_B"}}, ["A", "TE_B", "Z"], r"has the three_state TE_B on Z"),
    ({**EINVN, "three_state": {}}, ["A", "TE_B", "Z"], r"sg13g2_einvn_2 in .* has a three_state on Z"),
    ({**INVERTER, "neighbour": "sg13g2_einvn_2"}, ["A", "Y"], r"has pins A, TE_B, Z against A, Y"),
    ({"neighbour": "sg13g2_inv_1", "function": {"A": "!Y"}}, ["A", "Y"], r"sg13g2_inv_1 in .* has A as input"),
    ({**INVERTER, "neighbour": "nokit_inv_1"}, ["A", "Y"], r"has no cell nokit_inv_1"),
])
def test_neighbour_that_differs_is_refused(entry, ports, message):
    with pytest.raises(ch.CharacteriseError, match=r"cells/cells.toml, elv_cell_1: .*" + message):
        fp.footprint("elv_cell_1", entry, ports, fp.kit_liberty("tt"))


@pytest.mark.parametrize("own, message", [
    ("mux2", r"footprint mux2 is that of sg13g2_mux2_1 in "),
    ("inv", r"footprint inv is that of sg13g2_inv_1 in "),
    ("muxi 2", r"footprint 'muxi 2' is no name"),
    (2, r"footprint 2 is no name"),
])
def test_own_footprint_of_a_kit_cell_is_refused(own, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        fp.footprint("elv_muxi2_1", {**MUXI2, "footprint": own}, [*MUX_PORTS, "Y"], fp.kit_liberty("tt"))


def test_own_footprint_where_the_kit_has_the_function_is_refused():
    with pytest.raises(ch.CharacteriseError, match=r"elv_inv_1: sg13g2_inv_1 in .* has the same pins and function"):
        fp.footprint("elv_inv_1", {**INVERTER, "footprint": "elvinv"}, ["A", "Y"], fp.kit_liberty("tt"))


def test_missing_kit_liberty_is_refused(tmp_path):
    with pytest.raises(ch.CharacteriseError, match=r"Liberty .*nokit.lib is missing"):
        fp.footprint("elv_inv_1", INVERTER, ["A", "Y"], tmp_path / "nokit.lib")


# LOAD INDEX
def test_max_load_just_past_the_index_is_added():
    slews, loads = ch.kit_index()
    assert ch.cell_index("elv_einvn_1", {"max_load": 0.3001}, (slews, loads)) == (slews, [*loads, 0.3001])
    assert ch.cell_index("elv_inv_1", {}, (slews, loads)) == (slews, loads)


@pytest.mark.parametrize("value", [0.3, 0.1, True, "0.6", [0.6]])
def test_max_load_within_the_index_or_no_number_is_refused(value):
    with pytest.raises(ch.CharacteriseError, match=r"cells/cells.toml, elv_einvn_1: max_load must be a load in pF "
                                                   r"above 0.3, the last of the kit's index"):
        ch.cell_index("elv_einvn_1", {"max_load": value}, ch.kit_index())


# COMMAND LINE
def copy_results(project):
    shutil.copytree(ROOT / "build" / "char", project / "build" / "char",
                    ignore=shutil.ignore_patterns("elv_*_1", "*.log", "*.sp"))


@pytest.mark.parametrize("entry, message, command", [
    ("max_load = 0.3", r"cells/cells.toml, elv_einvn_1: max_load must be a load in pF above 0.3", "liberty"),
    ("max_load = 0.3", r"cells/cells.toml, elv_einvn_1: max_load must be a load in pF above 0.3", "characterise"),
    ('max_load = 0.6\nfootprint = "ebufn"', r"cells/cells.toml, elv_einvn_1: footprint ebufn is that of sg13g2_ebufn_\d in ", "liberty"),
])
def test_bad_cell_table_entry_is_refused(project, capsys, entry, message, command):  # noqa: F811
    copy_results(project)
    text = (project / "cells" / "cells.toml").read_text()
    put(project, "cells/cells.toml", text.replace("max_load = 0.6", entry, 1))
    put(project, "build/lib/elvane_typ_1p20V_25C.lib", "old")
    assert re.search(message, refused(capsys, project, command))


def test_muxi2_without_its_own_footprint_is_refused(project, capsys):  # noqa: F811
    copy_results(project)
    text = (project / "cells" / "cells.toml").read_text()
    put(project, "cells/cells.toml", text.replace('footprint = "muxi2"\n', ""))
    put(project, "build/lib/elvane_typ_1p20V_25C.lib", "old")
    assert re.search(r"elvane: cells/cells.toml, elv_muxi2_1: sg13g2_mux2_1 in .* has pins A0, A1, S, X against "
                     r"A0, A1, S, Y", refused(capsys, project, "liberty"))
