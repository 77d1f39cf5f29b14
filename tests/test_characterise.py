import itertools
import json
import os
import subprocess

import numpy
import pytest
from liberty.parser import parse_liberty

from elvane import build
from elvane import characterise as ch
from elvane import liberty
from elvane.rules import kit_root

from .conftest import CASES, ROOT


def transition(tmp_path, slews=(0.1,), loads=(0.01,)):
    return ch.Run(name="a_combinational_x", folder=tmp_path / "a_combinational_x", deck="", kind="transition",
                  info={"edges": [[True, 1, 0], [False, 0, 1]], "slews": list(slews), "loads": list(loads)})


def disable(tmp_path):
    return ch.Run(name="te_b_disable_0", folder=tmp_path / "te_b_disable_0", deck="", kind="transition",
                  info={"edges": [[True, 1, 0]], "slews": [0.1], "loads": [0.001], "kind": "three_state_disable"})


POINTS = ("POINT 1 0.1 0.01 2.1E-10 3.5E-11 4.1E-11 -2.2E-15 -3.6E-11 1.9E-15 3.1E-11 1.2 1.1E-3\n"
          "POINT 0 0.1 0.01 2.3E-10 4.4E-11 5.2E-11 -3.1E-15 -3.6E-11 9.0E-16 3.1E-11 2.0E-6 1.19\n")


def released(first, final):
    return f"POINT 1 0.1 0.001 4.0E-10 3.0E-11 0 -1.0E-15 -3.6E-11 1.0E-15 3.1E-11 {first} {final}\n"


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


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_figure_that_is_no_finite_number_names_the_run(tmp_path, text):
    spoiled = POINTS.replace("4.4E-11", text)
    with pytest.raises(ch.CharacteriseError, match=rf"a_combinational_x: '{text}' in 'POINT 0 .*' is no finite number"):
        ch.read(transition(tmp_path), spoiled)


def test_failed_measure_names_the_run(tmp_path):
    failed = " meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n" + POINTS
    with pytest.raises(ch.CharacteriseError, match="a_combinational_x: ngspice reports 'meas tran delay"):
        ch.read(transition(tmp_path), failed)


def test_short_point_line_fails(tmp_path):
    short = POINTS.replace(" 1.2 1.1E-3", " 1.2")
    with pytest.raises(ch.CharacteriseError, match=r"a_combinational_x: cannot read 'POINT 1 0.1"):
        ch.read(transition(tmp_path), short)


def test_missing_ngspice_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ch.CharacteriseError, match="a_combinational_x: ngspice is not on PATH"):
        ch.execute(transition(tmp_path))


# DISABLED OUTPUTS
def test_disabled_driver_just_under_the_floating_share_is_read(tmp_path):
    points = ch.read(disable(tmp_path), released("2.0E-4", "1.99E-6"))["points"]
    assert points[1, 0.1, 0.001]["final"] == pytest.approx(1.99e-6)


def test_disabled_driver_just_over_the_floating_share_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="te_b_disable_0: at slew 0.1 ns the output is still driven"):
        ch.read(disable(tmp_path), released("2.0E-4", "2.01E-6"))
    with pytest.raises(ch.CharacteriseError, match="still driven"):
        ch.read(disable(tmp_path), released("2.0E-4", "-2.01E-6"))


def test_disabled_output_that_was_driven_the_other_way_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="did not drive high before the edge"):
        ch.read(disable(tmp_path), released("-2.0E-4", "1.0E-9"))
    with pytest.raises(ch.CharacteriseError, match="did not drive high before the edge"):
        ch.read(disable(tmp_path), released("0", "0"))


# ENERGY OF AN EDGE
def edge(load_pf, swing, internal_supply, internal_ground, leakage=0.0, stop=1e-9, rising=True):
    """A point of an ideal edge: the load takes or gives C times swing, and each rail its internal charge."""
    load = load_pf * 1e-12 * swing
    return {"charge": -(internal_supply + (load if rising else 0)) - leakage * stop, "start": -leakage,
            "ground": internal_ground + (0 if rising else load) + leakage * stop, "ground_start": leakage,
            "stop": stop, "first": 0.0 if rising else swing, "final": swing if rising else 0.0}


@pytest.mark.parametrize("rising", [True, False])
def test_energy_does_not_move_with_the_end_of_the_run(rising):
    whole = ch.internal_energy(edge(0.3, 1.2, 3e-15, 1e-15, rising=rising), 1.2, 0.3)
    early = ch.internal_energy(edge(0.3, 0.95 * 1.2, 3e-15, 1e-15, rising=rising), 1.2, 0.3)
    assert whole == pytest.approx(1.2 * 2e-15 * 1e12)
    assert early == pytest.approx(whole)


def test_leakage_over_the_run_is_left_out():
    short = ch.internal_energy(edge(0.039, 1.2, 2e-15, 2e-15, leakage=3e-11, stop=1e-9), 1.2, 0.039)
    long = ch.internal_energy(edge(0.039, 1.2, 2e-15, 2e-15, leakage=3e-11, stop=9e-9), 1.2, 0.039)
    assert short == pytest.approx(long) == pytest.approx(1.2 * 2e-15 * 1e12)


def test_charge_returned_to_the_supply_is_shared_with_ground():
    # a rising input pushes gate charge back into VDD and on into VSS
    assert ch.internal_energy(edge(0.001, 1.2, -1e-15, 3e-15, rising=False), 1.2, 0.001) == pytest.approx(1.2e-3)


SLEWS, LOADS = [0.0186, 2.5074], [0.001, 0.3]


def synthetic(tmp_path, entry, inputs, charge=lambda rising, slew, load: (2e-15, 1e-15), pin_charges=None):
    """A plan and its ngspice results for a cell, every figure made up; charge gives each point's internal
    charge from VDD and into VSS, and pin_charges each pin's rising and falling charge in each of its states."""
    outputs = {output: ch.expression(text) for output, text in entry["function"].items()}
    enables = {output: ch.expression(text) for output, text in entry.get("three_state", {}).items()}
    arcs = ch.arcs_of(entry, inputs)
    runs, results = {}, {}
    for arc in arcs:
        for state in arc.states:
            edges = ch.edges_of(arc, outputs[arc.output], enables.get(arc.output), state)
            loads = LOADS[:1] if arc.kind == "three_state_disable" else LOADS
            folder = tmp_path / f"run_{len(runs)}"
            runs[arc.output, arc.pin, arc.kind, tuple(sorted(state.items()))] = ch.Run(
                folder.name, folder, "", "transition", {"edges": [list(one) for one in edges], "loads": loads})
            points = {}
            for rising, _, after in edges:
                for slew in SLEWS:
                    for load in loads:
                        point = edge(load, 1.2, *charge(rising, slew, load), rising=bool(after))
                        points[int(rising), slew, load] = point | {"delay": slew * 1e-10, "transition": slew * 2e-10}
            results[folder] = {"points": points, "cpu_seconds": 1.0}
    capacitance = {}
    for pin, charges in (pin_charges or {pin: [(2e-15, -2e-15)] for pin in inputs}).items():
        capacitance[pin] = []
        for state, (rise, fall) in enumerate(charges):
            folder = tmp_path / f"cap_{pin}_{state}"
            capacitance[pin].append(ch.Run(folder.name, folder, "", "capacitance"))
            results[folder] = {"rise": rise, "fall": fall, "cpu_seconds": 1.0}
    folder = tmp_path / "leakage"
    leakage = ch.Run(folder.name, folder, "", "leakage", {"inputs": inputs})
    results[folder] = {"states": {format(code, f"0{len(inputs)}b"): -1e-11 for code in range(2 ** len(inputs))},
                       "cpu_seconds": 1.0}
    plan = ch.Plan("elv_cell", ch.corners()[0], arcs, runs, capacitance, leakage, inputs, outputs)
    return ch.assemble(plan, results, SLEWS, LOADS)


def test_energy_just_below_zero_fails(tmp_path):
    def charge(rising, slew, load):
        return (-1e-18, 0.0) if (rising, slew, load) == (False, 2.5074, 0.3) else (2e-15, 1e-15)
    with pytest.raises(ch.CharacteriseError, match="elv_cell at tt: rise_power of A to Y is -6e-07 pJ, below zero"):
        synthetic(tmp_path, {"function": {"Y": "!A"}}, ["A"], charge)


def test_energy_of_zero_is_kept(tmp_path):
    figures = synthetic(tmp_path, {"function": {"Y": "!A"}}, ["A"], lambda rising, slew, load: (0.0, 0.0))
    power, = figures["internal_power"]
    assert power["rise_power"] == power["fall_power"] == [[0.0, 0.0], [0.0, 0.0]]


def test_disable_tables_take_their_one_load_across_the_row(tmp_path):
    figures = synthetic(tmp_path, {"function": {"Z": "!A"}, "three_state": {"Z": "TE_B"}}, ["A", "TE_B"])
    off = next(arc for arc in figures["timing"] if arc["kind"] == "three_state_disable")
    assert off["cell_rise"] == off["rise_transition"] == [[pytest.approx(slew * 0.1)] * 2 for slew in SLEWS]
    assert [power["pin"] for power in figures["internal_power"]] == ["A", "TE_B"]


# PIN CAPACITANCE
@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_is_the_largest_state_of_each_edge_in_either_order(tmp_path, order):
    charges = [(2.4e-15, -3.6e-15), (4.8e-15, -1.2e-15)][::order]
    figures = synthetic(tmp_path, {"function": {"Y": "!A"}}, ["A"], pin_charges={"A": charges})
    assert figures["pins"]["A"] == {"rise_capacitance": pytest.approx(0.004), "fall_capacitance": pytest.approx(0.003),
                                    "capacitance": pytest.approx(0.0035)}


def plan_of(tmp_path, cell, entry):
    netlist = tmp_path / "build" / "extracted" / f"{cell}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* no simulation reads this\n")
    return ch.plan(cell, entry, ch.corners()[0], tmp_path, tmp_path / "char", [0.0186, 0.0966], [0.001, 0.3],
                   ROOT / "cells" / f"{cell}.spice")


def held_states(plan, pin):
    return sorted(run.deck.count(f"0 {plan.corner.vdd}\n") for run in plan.capacitance[pin]), \
        sorted(run.name for run in plan.capacitance[pin])


def test_each_input_is_measured_in_every_state_of_the_other_inputs(tmp_path):
    plan = plan_of(tmp_path, "elv_mux2_1", {"function": {"X": "(A0&!S)|(A1&S)"}})
    assert held_states(plan, "S") == ([0, 1, 1, 2], ["cap_s_00", "cap_s_01", "cap_s_10", "cap_s_11"])
    assert held_states(plan, "A0") == ([0, 1, 1, 2], ["cap_a0_00", "cap_a0_01", "cap_a0_10", "cap_a0_11"])
    assert set(plan.capacitance) == {"A0", "A1", "S"}


def test_three_state_output_is_measured_in_every_state_that_turns_it_off(tmp_path):
    plan = plan_of(tmp_path, "elv_einvn_1", {"function": {"Z": "!A"}, "three_state": {"Z": "TE_B"}})
    assert held_states(plan, "Z") == ([1, 2], ["cap_z_01", "cap_z_11"])
    assert held_states(plan, "TE_B")[1] == ["cap_te_b_0", "cap_te_b_1"]


def test_three_state_output_that_no_state_turns_off_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="elv_einvn_1: no input state turns Z off"):
        plan_of(tmp_path, "elv_einvn_1", {"function": {"Z": "!A"}, "three_state": {"Z": "TE_B&!TE_B"}})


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


def test_no_energy_is_negative():
    paths = sorted((ROOT / "build" / "lib").glob("*.lib"))
    assert len(paths) == 3
    for path in paths:
        library = parse_liberty(path.read_text())
        tables = 0
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for power in pin.get_groups("internal_power"):
                    for key in ("rise_power", "fall_power"):
                        values = power.get_group(key).get_array("values")
                        assert values.min() >= 0, (path.name, cell.args[0], key)
                        tables += 1
        assert tables >= 2 * 5, path.name


# SECOND SIMULATIONS
def second_deck(folder, case, cell, **values):
    """One of the hand-written decks in tests/cases on an extracted slice; the columns that it wrote."""
    text = (CASES / case).read_text()
    values = {"MODELS": kit_root() / ch.MODELS, "NETLIST": ROOT / "build" / "extracted" / f"{cell}.spice",
              "OUT": "waves.txt", **values}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit_root() / path}'\n" for path in ch.OSDI))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True, timeout=600,
                   env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    return numpy.loadtxt(folder / "waves.txt").T


def table_at(library, cell, pin, group, kind, key, slew, load):
    for found in library.get_group("cell", cell).get_group("pin", pin).get_groups(group):
        if kind is None or str(found["timing_type"]) == kind:
            return float(found.get_group(key).get_array("values")[slew][load])
    raise AssertionError(f"{cell} has no {group} {kind}")


def test_inverter_energy_at_the_largest_load_against_a_second_deck(tmp_path):
    """Both rails integrated over 20 ns, far past the output's settling, with the leakage before the edge
    taken out. The Liberty's energy is the mean of VDD's and VSS's share less half the load's C V^2; VDD's
    share alone less C V^2 on the rising output must give the same rise plus fall."""
    vdd, load = 1.2, 0.3e-12
    switched = load * vdd * vdd
    library = parse_liberty((ROOT / "build" / "lib" / "elvane_typ_1p20V_25C.lib").read_text())
    energies = {}
    for way, (start, end) in (("rise", (vdd, 0)), ("fall", (0, vdd))):
        time, supply, ground, output = second_deck(tmp_path / way, "inverter_edge_energy.sp", "elv_inv_1",
                                                   FROM=start, TO=end)
        before = time < 0.1e-9
        supplied = -numpy.trapezoid(supply, time) * vdd + supply[before].mean() * vdd * time[-1]
        returned = numpy.trapezoid(ground, time) * vdd - ground[before].mean() * vdd * time[-1]
        assert abs(output[-1] - start) < 1e-3 * vdd
        energies[way] = supplied, returned
        by_hand = (supplied + returned - switched) / 2 * 1e12
        assert table_at(library, "elv_inv_1", "Y", "internal_power", None, f"{way}_power", 2, 6) == \
            pytest.approx(by_hand, abs=0.001 * switched * 1e12)
    # each edge by VDD alone (less C V^2 on the rising output) differs only by the gate charge that the
    # input pushes back into VDD, far less than the 0.05 C V^2 of a window that ends too early
    for way, alone in (("rise", energies["rise"][0] - switched), ("fall", energies["fall"][0])):
        listed = table_at(library, "elv_inv_1", "Y", "internal_power", None, f"{way}_power", 2, 6)
        assert listed == pytest.approx(alone * 1e12, abs=0.01 * switched * 1e12)
    supply_only = (energies["rise"][0] - switched + energies["fall"][0]) * 1e12
    listed = sum(table_at(library, "elv_inv_1", "Y", "internal_power", None, f"{way}_power", 2, 6)
                 for way in ("rise", "fall"))
    assert listed == pytest.approx(supply_only, abs=0.001 * switched * 1e12)


@pytest.mark.parametrize("data, way", [(0, "cell_fall"), (1.2, "cell_rise")])
def test_disable_delay_against_a_second_deck(tmp_path, data, way):
    """The driver's current into Z held at 0.6 V, through a meter in series, against TE_B at half the supply."""
    time, enable, current = second_deck(tmp_path, "einvn_driver_off.sp", "elv_einvn_1", DATA=data)
    on = current[time < 0.1e-9].mean()
    crossing = numpy.interp(0.6, enable[time < 0.4e-9], time[time < 0.4e-9])
    last = numpy.nonzero(numpy.abs(current) > ch.OFF * abs(on))[0][-1]
    off = numpy.interp(ch.OFF * abs(on), numpy.abs(current[[last + 1, last]]), time[[last + 1, last]])
    assert abs(current[-1]) < ch.FLOATING * abs(on)
    library = parse_liberty((ROOT / "build" / "lib" / "elvane_typ_1p20V_25C.lib").read_text())
    delay = (off - crossing) * 1e9
    for load in (0, 6):
        listed = table_at(library, "elv_einvn_1", "Z", "timing", "three_state_disable", way, 2, load)
        assert listed == pytest.approx(delay, rel=0.05, abs=0.002)


def test_specify_delays_are_the_typical_table_points():
    figures = json.loads((ROOT / "build" / "char" / "tt" / "elv_inv_1.json").read_text())
    arc = figures["timing"][0]
    text = (ROOT / "verilog" / "elv_inv_1.v").read_text()
    i, j = ch.SPECIFY_POINT
    assert f"(A => Y) = ({arc['cell_rise'][i][j]:.3f}, {arc['cell_fall'][i][j]:.3f});" in text


# THE LIBERTY AGAINST A FINER SIMULATION
# Each corner's models, supply, temperature and Liberty file, written out here and not taken from elvane.
LIBRARIES = {"tt": ("mos_tt", 1.2, 25, "elvane_typ_1p20V_25C.lib"),
             "ss": ("mos_ss", 1.08, 125, "elvane_slow_1p08V_125C.lib"),
             "ff": ("mos_ff", 1.32, -40, "elvane_fast_1p32V_m40C.lib")}
# the level of A, and the edge of Z and its table, when a falling TE_B enables Z
ENABLED = {"elv_einvn_1": ((0, "cell_rise"), (1, "cell_fall")),
           "elv_ebufn_1": ((1, "cell_rise"), (0, "cell_fall"))}
# every signal input of the five slices, and the three-state outputs with the level of TE_B that turns them off
INPUTS = {"elv_inv_1": ("A",), "elv_einvn_1": ("A", "TE_B"), "elv_ebufn_1": ("A", "TE_B"),
          "elv_mux2_1": ("A0", "A1", "S"), "elv_muxi2_1": ("A0", "A1", "S")}
RELEASED = {"elv_einvn_1": ("Z", "TE_B", 1), "elv_ebufn_1": ("Z", "TE_B", 1)}


def allowed(listed):
    """The specification's re-simulation limit for a Liberty delay in ns: 5 % of it or 2 ps, whichever is larger."""
    return max(0.05 * abs(listed), 0.002)


def test_allowed_error_is_the_larger_of_the_two_limits():
    assert allowed(0.0399) == 0.002 and allowed(0.041) == pytest.approx(0.00205)
    assert allowed(-0.1) == pytest.approx(0.005)


def first_crossing(time, wave, level, rising):
    """The first time that a sampled wave crosses a level the given way, by straight interpolation."""
    above = wave > level
    found = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not len(found):
        raise AssertionError(f"the wave never crosses {level} {'rising' if rising else 'falling'}")
    i = found[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def test_first_crossing_either_way_and_none():
    time, wave = numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([0.0, 1.0, 0.0, 1.0])
    assert first_crossing(time, wave, 0.25, True) == 0.25
    assert first_crossing(time, wave, 0.25, False) == 1.75
    with pytest.raises(AssertionError, match="never crosses 2"):
        first_crossing(time, wave, 2.0, True)


def library_of(corner):
    return parse_liberty((ROOT / "build" / "lib" / LIBRARIES[corner][3]).read_text())


def ports_of(cell):
    """The port order of the extracted netlist's own subcircuit line."""
    for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return " ".join(word.lower() for word in words[2:])
    raise AssertionError(f"the extracted {cell} has no subcircuit line")


@pytest.mark.parametrize("corner", LIBRARIES)
@pytest.mark.parametrize("cell", ENABLED)
def test_enable_delay_at_the_slowest_slew_and_lightest_load(tmp_path, cell, corner):
    """The corner of the enable tables that a coarse time step misses: TE_B at the index's slowest slew, Z
    at its lightest load, where Z follows the slow ramp and nothing else forces a small step."""
    section, vdd, temperature, _ = LIBRARIES[corner]
    library = library_of(corner)
    for data, table in ENABLED[cell]:
        timing = next(group for group in library.get_group("cell", cell).get_group("pin", "Z").get_groups("timing")
                      if str(group["timing_type"]) == "three_state_enable")
        template = library.get_group("lu_table_template", str(timing.get_group(table).args[0]))
        slew, load = template.get_array("index_1")[0][-1], template.get_array("index_2")[0][0]
        listed = float(timing.get_group(table).get_array("values")[-1][0])
        rising = table == "cell_rise"
        time, enable, output = second_deck(
            tmp_path / table, "enable_slow_ramp.sp", cell, CELL=cell, PORTS=ports_of(cell), SECTION=section,
            TEMP=temperature, VDD=vdd, DATA=vdd * data, END=f"{0.1 + slew / 0.6:.6g}n", LOAD=f"{load}p",
            PRESET=0 if rising else vdd, STOP=f"{0.1 + slew / 0.6 + 2:.6g}n")
        delay = (first_crossing(time, output, vdd / 2, rising) - first_crossing(time, enable, vdd / 2, False)) * 1e9
        assert abs(listed - delay) <= allowed(listed), \
            f"{cell} {table} at {corner}, {slew} ns, {load} pF: Liberty {listed:.5f} ns, simulated {delay:.5f} ns"


def capacitance_over_swing(tmp_path, cell, corner, pin, held):
    """Charge over swing into one pin, rising and falling, as capacitances in pF, with the other pins held at the
    given levels."""
    section, vdd, temperature, _ = LIBRARIES[corner]
    folder = tmp_path / f"{pin}_{''.join(str(level) for level in held.values())}"
    time, current = second_deck(
        folder, "pin_charge.sp", cell, CELL=cell, PORTS=ports_of(cell), SECTION=section, TEMP=temperature,
        VDD=vdd, PIN=pin, NODE=pin.lower(),
        HELD="\n".join(f"vheld_{other.lower()} {other.lower()} 0 {vdd * level}" for other, level in held.items()))
    rising, falling = time <= 2.2e-9, time >= 2.2e-9
    return (abs(numpy.trapezoid(current[rising], time[rising])) / vdd * 1e12,
            abs(numpy.trapezoid(current[falling], time[falling])) / vdd * 1e12)


@pytest.mark.parametrize("corner", LIBRARIES)
@pytest.mark.parametrize("cell", INPUTS)
def test_pin_capacitance_is_the_largest_over_the_other_inputs(tmp_path, cell, corner):
    """Every input in every state of the other inputs, and a three-state output in every state with its driver
    off: no state may take more charge than the Liberty gives, and the largest must be the Liberty's figure,
    each within 5 %."""
    def held(pins):
        return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]

    library = library_of(corner)
    pins = {pin: held([other for other in INPUTS[cell] if other != pin]) for pin in INPUTS[cell]}
    if cell in RELEASED:
        output, enable, off = RELEASED[cell]
        pins[output] = [{**state, enable: off} for state in held([other for other in INPUTS[cell] if other != enable])]
    misses = []
    for pin, states in pins.items():
        group = library.get_group("cell", cell).get_group("pin", pin)
        charges = {tuple(state.items()): capacitance_over_swing(tmp_path, cell, corner, pin, state) for state in states}
        for way, key in ((0, "rise_capacitance"), (1, "fall_capacitance")):
            listed = float(group[key])
            largest = max(charge[way] for charge in charges.values())
            if not abs(listed - largest) <= 0.05 * largest:
                misses.append(f"{pin} {key} {listed:.5f} pF, simulated "
                              + ", ".join(f"{dict(state)} {charge[way]:.5f}" for state, charge in charges.items()))
    assert not misses, f"{cell} at {corner}: " + "; ".join(misses)


@pytest.mark.parametrize("cell", INPUTS)
def test_halving_the_time_step_moves_no_value_at_the_two_lightest_loads(tmp_path, monkeypatch, cell):
    """Every arc at tt and at the index's first two loads, one on each side of LIGHT_LOAD, where the output's
    edges are fastest and move most with the step, at the characteriser's steps and at half of them: no delay
    or transition may move by a tenth of the allowed error, and no run's energy over its edges (a rise plus
    a fall where it has both) by a tenth of the factor of 1.35 that the specification allows it."""
    entry = build.cell_table()[cell]
    slews, loads = ch.kit_index()
    assert loads[0] < ch.LIGHT_LOAD <= loads[1]
    corner = next(corner for corner in ch.corners() if corner.name == "tt")
    points = {}
    for share in (1, 0.5):
        monkeypatch.setattr(ch, "STEP", ch.STEP * share)
        monkeypatch.setattr(ch, "LIGHT_STEP", ch.LIGHT_STEP * share)
        plan = ch.plan(cell, entry, corner, ROOT, tmp_path / str(share), slews, loads[:2])
        results = ch.run_all(list(plan.runs.values()), 2)
        points[share] = {(key, where): point for key, run in plan.runs.items()
                         for where, point in results[run.folder]["points"].items()}
    coarse, fine = points.values()
    assert coarse.keys() == fine.keys() and coarse
    misses, energies = [], {}
    for (key, (rising, slew, load)), point in coarse.items():
        other = fine[key, (rising, slew, load)]
        where = f"{key[1]} {key[2]} {dict(key[3])} at {slew} ns and {load} pF"
        for figure in ("delay", "transition"):
            if abs(point[figure] - other[figure]) * 1e9 > 0.1 * allowed(point[figure] * 1e9):
                misses.append(f"{where}, {figure} {point[figure] * 1e12:.3f} ps, then {other[figure] * 1e12:.3f} ps")
        if key[2] != "three_state_disable":
            both = energies.setdefault(where, [0.0, 0.0])
            for n, one in enumerate((point, other)):
                both[n] += ch.internal_energy(one, corner.vdd, load)
    for where, (energy, again) in energies.items():
        if abs(energy - again) > 0.1 * 0.35 * abs(energy):
            misses.append(f"{where}, energy {energy:.5g} pJ, then {again:.5g} pJ")
    assert energies and not misses, f"{cell}: " + "; ".join(misses)
