import json
import math
import os

import pytest
from liberty.parser import parse_liberty

from elvane import characterise as ch
from elvane import liberty

from .conftest import ROOT


def transition(tmp_path, slews=(0.1,), loads=(0.01,)):
    return ch.Run(name="a_combinational_x", folder=tmp_path / "a_combinational_x", deck="", kind="transition",
                  info={"edges": [[True, 1, 0], [False, 0, 1]], "slews": list(slews), "loads": list(loads)})


POINTS = ("POINT 1 0.1 0.01 2.1E-10 3.5E-11 4.1E-11 -2.2E-15 -3.6E-11\n"
          "POINT 0 0.1 0.01 2.3E-10 4.4E-11 5.2E-11 -3.1E-15 -3.6E-11\n")


# READING NGSPICE
def test_every_point_is_read(tmp_path):
    points = ch.read(transition(tmp_path), POINTS)["points"]
    assert points[1, 0.1, 0.01]["delay"] == pytest.approx(3.5e-11)
    assert points[0, 0.1, 0.01]["transition"] == pytest.approx(5.2e-11)


def test_missing_point_names_the_run(tmp_path):
    with pytest.raises(ch.CharacteriseError, match=r"a_combinational_x: 1 of 2 points are missing, the first at edge fall"):
        ch.read(transition(tmp_path), POINTS.splitlines()[0] + "\n")


def test_empty_output_names_the_run(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="a_combinational_x: 2 of 2 points are missing"):
        ch.read(transition(tmp_path), "")


def test_garbled_figure_names_the_run(tmp_path):
    garbled = POINTS.replace("3.5E-11", "3.5E-1x")
    with pytest.raises(ch.CharacteriseError, match=r"a_combinational_x: cannot read '3.5E-1x'"):
        ch.read(transition(tmp_path), garbled)


def test_failed_measure_names_the_run(tmp_path):
    failed = " meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n" + POINTS
    with pytest.raises(ch.CharacteriseError, match="a_combinational_x: ngspice reports 'meas tran delay"):
        ch.read(transition(tmp_path), failed)


def test_missing_ngspice_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ch.CharacteriseError, match="a_combinational_x: ngspice is not on PATH"):
        ch.execute(transition(tmp_path))


# SIDE STATES AND INDEX
def test_slowest_side_state_in_either_order():
    fast, slow = [[1.0, 5.0], [2.0, 2.0]], [[3.0, 2.0], [2.5, 1.0]]
    assert ch.slowest([fast, slow]) == ch.slowest([slow, fast]) == [[3.0, 5.0], [2.5, 2.0]]


def test_tables_of_different_shapes_fail():
    with pytest.raises(ch.CharacteriseError, match="different shapes"):
        ch.slowest([[[1.0, 2.0]], [[1.0]]])


def test_index_point_just_past_the_table_is_refused():
    slews, loads = [0.0186, 2.5074], [0.001, 0.3]
    table = [[1.0, 2.0], [3.0, 4.0]]
    assert liberty.table_value(table, slews, loads, 2.5074, 0.3) == pytest.approx(4.0)
    assert liberty.table_value(table, slews, loads, (0.0186 + 2.5074) / 2, 0.001) == pytest.approx(2.0)
    with pytest.raises(ch.CharacteriseError, match="outside the table's index"):
        liberty.table_value(table, slews, loads, 2.5075, 0.3)
    with pytest.raises(ch.CharacteriseError, match="outside the table's index"):
        liberty.table_value(table, slews, loads, 0.0186, 0.0009)


def test_kit_index_is_the_kits_seven_by_seven():
    slews, loads = ch.kit_index()
    assert slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_kit_liberty_without_the_template_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("library (nokit) { }\n")
    with pytest.raises(ch.CharacteriseError, match="has no template TIMING_DELAY_7x7ds1"):
        ch.kit_index(path)


# ARCS FROM THE FUNCTION
def test_mux_select_arcs_follow_the_data_inputs():
    arcs = ch.arcs_of({"function": {"X": "(S&A1)|(!S&A0)"}}, ["A0", "A1", "S"])
    select = [(arc.sense, arc.when, len(arc.states)) for arc in arcs if arc.pin == "S"]
    assert select == [("negative_unate", "(A0&!A1)", 1), ("positive_unate", "(!A0&A1)", 1), ("non_unate", "", 2)]
    data = [arc for arc in arcs if arc.pin == "A0"]
    assert [(arc.sense, arc.when, arc.states) for arc in data] == [("positive_unate", "", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}])]


def test_tristate_arcs():
    arcs = ch.arcs_of({"function": {"Z": "!A"}, "three_state": {"Z": "TE_B"}}, ["A", "TE_B"])
    assert [(arc.pin, arc.kind, arc.sense) for arc in arcs] == [
        ("A", "combinational", "negative_unate"), ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate")]


def test_garbled_function_fails():
    with pytest.raises(ch.CharacteriseError, match="cannot read the function"):
        ch.expression("A &| B")


# THE WRITTEN VIEWS
def test_liberty_reads_back_as_written():
    figures = json.loads((ROOT / "build" / "char" / "tt" / "elv_mux2_1.json").read_text())
    library = parse_liberty((ROOT / "build" / "lib" / "elvane_typ_1p20V_25C.lib").read_text())
    cell = library.get_group("cell", "elv_mux2_1")
    assert float(cell["cell_leakage_power"]) == pytest.approx(figures["cell_leakage_power"], rel=1e-5)
    assert float(cell.get_group("pin", "S")["capacitance"]) == pytest.approx(figures["pins"]["S"]["capacitance"], rel=1e-5)
    written = [arc for arc in figures["timing"] if arc["pin"] == "S"]
    read = cell.get_group("pin", "X").get_groups("timing")
    read = [group for group in read if str(group["related_pin"]).strip('"') == "S"]
    assert [str(group["timing_sense"]) for group in read] == [arc["sense"] for arc in written]
    for group, arc in zip(read, written):
        values = group.get_group("cell_fall").get_array("values")
        for row, expected in zip(values, arc["cell_fall"]):
            assert list(row) == pytest.approx(expected, rel=1e-5)


def test_disable_delay_against_the_pull_by_hand():
    """The output leaves its rail as the pull charges the load: 10 % of the supply takes R C ln(1/0.9).

    At the largest load that is 100 kohm * 0.3 pF * 0.105 = 3.16 ns; the driver's own turn-off adds
    tens of picoseconds."""
    figures = json.loads((ROOT / "build" / "char" / "tt" / "elv_einvn_1.json").read_text())
    disable = next(arc for arc in figures["timing"] if arc["kind"] == "three_state_disable")
    by_hand = ch.PULL * figures["index_2"][-1] * 1e-12 * math.log(1 / 0.9) * 1e9
    for way in ("cell_rise", "cell_fall"):
        assert disable[way][0][-1] == pytest.approx(by_hand, rel=0.1)


def test_specify_delays_are_the_typical_table_points():
    figures = json.loads((ROOT / "build" / "char" / "tt" / "elv_inv_1.json").read_text())
    arc = figures["timing"][0]
    text = (ROOT / "verilog" / "elv_inv_1.v").read_text()
    i, j = ch.SPECIFY_POINT
    assert f"(A => Y) = ({arc['cell_rise'][i][j]:.3f}, {arc['cell_fall'][i][j]:.3f});" in text
