import json

import pytest

from elvane import access, build, devices, place, route
from elvane import constraints as rule
from elvane import schematic as schematics
from elvane import template as templates
from elvane.geometry import Rect
from elvane.route.elements import Element
from elvane.route import stages

from .conftest import ROOT

LIMITS = build.ROUTING_LIMITS
ACCESS_COST = route.model.ACCESS_COST


def inverter_model(rules):
    template = templates.sg13g2_core(rules)
    schematic = schematics.parse(ROOT / "cells" / "elv_inv_1.spice", "elv_inv_1")
    placement, _ = place.PlacementModel(schematic, template, rules).next_candidate(build.PLACEMENT_LIMITS)
    frame = devices.build_frame(placement, template, rules)
    return route.RoutingModel(schematic, placement, frame, template, rules)


def test_polish_lowers_the_cost_of_the_first_routing(rules):
    model = inverter_model(rules)
    routing, report = model.solve(LIMITS)
    assert [stage["stage"] for stage in report] == ["first", "polish", "whole"]
    first = model.cost_scale * report[0]["objective"]
    assert report[1]["improved"] > 0 and report[1]["objective"] < first - len(model.contact_uses)
    assert report[2]["objective"] <= report[1]["objective"]
    assert routing.wire_length == inverter_model(rules).solve(LIMITS)[0].wire_length


def test_a_polish_that_finds_nothing_keeps_the_first_routing(rules):
    model = inverter_model(rules)
    routing, report = model.solve(dict(LIMITS, polish=0.0, whole=0.0))
    assert report[1]["improved"] == 0 and report[1]["neighbourhoods"] > 0
    assert report[2]["kept"] == "the routing of the stage before"
    # the routing is the first one: its wire length is the first stage's objective, weighted as the model weights it,
    # less the cost of its blocked tracks, which the first stage may count more than once
    wire = sum(model.cost(model.by_key[key]) * (10 if net in model.switching else 1)
               for key, net in routing.used.items() if model.cost(model.by_key[key]))
    misses, rest = divmod(report[0]["objective"] - wire, ACCESS_COST)
    assert rest == 0 and misses >= len(model.blocked_offsets(routing.used))


def test_no_first_routing_ends_the_candidate(rules):
    routing, report = inverter_model(rules).solve(dict(LIMITS, first=0.0))
    assert routing is None
    assert [(stage["stage"], stage["status"]) for stage in report] == [("first", "UNKNOWN")]


def squares(model, net):
    """Four Metal1 wires of one net that close a loop around one grid cell."""
    keys = {key for key, candidate in model.use if candidate == net}
    for key in sorted(keys, key=repr):
        if key[0] != "mh":
            continue
        _, x1, r = key
        x2 = model.by_key[key].ends[1][1]
        loop = [("mh", x1, r), ("mh", x1, r + 1), ("mv", x1, r), ("mv", x2, r)]
        if all(element in keys for element in loop) and model.by_key[loop[1]].ends[1][1] == x2:
            yield loop


def test_a_loop_of_wires_is_never_routed(rules):
    model = inverter_model(rules)
    model.build()
    # a square in the gap between the device rows, where a loop clears every other shape
    gap = [model.template.rows.index(y) for y in model.template.gap_rows]
    loops = [loop for loop in squares(model, "Y") if loop[0][2] in gap and loop[1][2] in gap]
    assert loops, "no square of wires to try"
    loop = loops[0]
    for key in loop:
        model.model.Add(model.use[key, "Y"] == 1)
    solver = stages.solver_for(20.0, 2)
    assert solver.StatusName(solver.Solve(model.model)) == "INFEASIBLE"


def assert_trees(model, used):
    """Each routed net's edges form a tree, and every piece of it reaches the net's terminals."""
    for net, terminals in model.terminals.items():
        if len(terminals) < 2:
            continue
        edges = [model.by_key[key] for key, owner in used.items()
                 if owner == net and model.by_key[key].kind in ("wire", "gate contact", "diffusion contact", "tap", "via", "strap")]
        nodes = {node for element in edges for node in element.ends}
        pins = [model.by_key[key] for key, owner in used.items() if owner == net and model.by_key[key].kind == "pin"]
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                node = parent[node]
            return node

        for element in edges:
            a, b = element.ends
            assert find(a) != find(b), f"{net}: {element.key} closes a loop"
            parent[find(a)] = find(b)
        # a pin strip joins every node that it covers
        for pin in pins:
            for node in pin.covers:
                if node in nodes:
                    parent[find(node)] = find(("pin", net))
        roots = {find(terminal) for terminal in terminals}
        assert len(roots) == 1, net
        assert {find(node) for node in nodes} == roots, f"{net} has a piece apart from its terminals"


def test_each_net_is_a_tree_that_reaches_its_terminals(rules):
    model = inverter_model(rules)
    routing, _ = model.solve(LIMITS)
    assert_trees(model, routing.used)


@pytest.mark.parametrize("name", list(build.cell_table(ROOT)))
def test_built_slices_are_routed_as_trees(name, rules):
    path = ROOT / "build" / "solution" / f"{name}.json"
    assert path.is_file(), f"{name} is not built; run make cells"
    solution = json.loads(path.read_text())
    template = templates.sg13g2_core(rules)
    schematic = schematics.parse(ROOT / "cells" / f"{name}.spice", name)
    placement = place.from_record(solution["placement"], schematic, template)
    model = route.RoutingModel(schematic, placement, devices.build_frame(placement, template, rules), template, rules)
    assert_trees(model, {tuple(key): net for key, net in solution["used"]})


def test_poly_carries_gate_nets_only(rules):
    # no poly jumpers: a diffusion net crosses on a strap, never on poly
    model = inverter_model(rules)
    gate_nets = {finger.gate for finger, _ in model.frame.gates}
    for element in model.elements:
        if "GatPoly" in element.shapes:
            assert set(element.nets) <= gate_nets, element.key
    assert any("Metal2" in element.shapes and "Y" in element.nets for element in model.elements)


def test_a_group_is_proved_optimal_only_inside_one_group_so_proved():
    assert stages.proved_optimal(("A",), [("Y", "A")])
    assert stages.proved_optimal(("A", "Y"), [("Y", "A")])
    assert not stages.proved_optimal(("A", "Y"), [("A",), ("Y",)])
    assert not stages.proved_optimal(("A", "B"), [("A", "Y"), ("B", "Y")])
    assert not stages.proved_optimal(("A",), [])


def polished_inverter(rules):
    model = inverter_model(rules)
    model.build()
    solver, report = stages.search(model, model.wire, LIMITS["first"], 0, dict(first=True, polish=True), "first")
    found = stages.Values(solver.ResponseProto().solution)
    cost = model.cost_scale * report["objective"] - sum(found.Value(use) for use in model.contact_uses)
    found, report = stages.polish(model, found, cost, LIMITS["polish"])
    return model, found, report["objective"]


def test_a_net_inside_a_pair_proved_optimal_is_not_solved_again(rules, monkeypatch):
    model, found, cost = polished_inverter(rules)
    # single nets after the pairs, on a routing that the pairs cannot improve
    monkeypatch.setattr(stages, "POLISH_ROUNDS", ("pair", "single", "single"))
    routing, report = stages.polish(model, found, cost, LIMITS["polish"])
    assert report["improved"] == 0 and report["skipped"] == len(model.routed)

    monkeypatch.setattr(stages, "proved_optimal", lambda group, settled: False)
    solved, again = stages.polish(model, found, cost, LIMITS["polish"])
    assert again["skipped"] == 0 and again["neighbourhoods"] == report["neighbourhoods"] + len(model.routed)
    assert solved.values == routing.values and again["objective"] == report["objective"] == cost


def test_a_pair_that_is_not_proved_optimal_leaves_its_nets_to_be_solved(rules, monkeypatch):
    model, found, cost = polished_inverter(rules)
    monkeypatch.setattr(stages, "POLISH_ROUNDS", ("pair", "single", "single"))
    # a limit of nothing proves nothing, so every single net is solved again
    routing, report = stages.polish(model, found, cost, 0.0)
    assert report["skipped"] == 0 and report["neighbourhoods"] == 1 + len(model.routed)
    assert routing.values == found.values


# TRACKS OVER THE INPUT PINS
def test_track_offsets_are_the_seven_classes_of_the_site():
    assert rule.track_offsets(480) == [0, 60, 120, 180, 240, 300, 360]
    assert rule.track_offsets(840) == [0]


def test_track_pitch_is_the_flow_s():
    assert rule.METAL2_TRACKS == access.metal2_tracks(access.FLOW_HOME / access.TRACKS)


@pytest.mark.parametrize("gap, blocked", [(210, False), (209, True)])
def test_strap_beside_a_track_site_blocks_it_from_the_spacing_in(rules, gap, blocked):
    # the pad is 200 nm across
    for strap in (Rect(1100 + gap, 0, 1300 + gap, 3000), Rect(700 - gap, 0, 900 - gap, 3000)):
        assert rule.track_site_blocked(rules, 1000, 1500, strap) is blocked


@pytest.mark.parametrize("gap, blocked", [(173, False), (172, True)])
def test_strap_across_a_corner_of_a_track_site_blocks_by_the_diagonal(rules, gap, blocked):
    # 120 nm apart in x, so the pad needs 173 nm in y; the pad is 290 nm along the track
    below = Rect(1220, 0, 1420, 1500 - 145 - gap)
    above = Rect(1220, 1500 + 145 + gap, 1420, 3000)
    assert rule.track_site_blocked(rules, 1000, 1500, below) is blocked
    assert rule.track_site_blocked(rules, 1000, 1500, above) is blocked


def test_strip_holds_the_tracks_on_its_edges(rules):
    model = inverter_model(rules)

    def strip(x1, x2):
        return Element(("pin", "A", x1, 0, 1), "pin", {"Metal1": Rect(x1, 0, x2, 500)}, ("A",))

    # tracks at 1140 (offset 300), 1200 (360) and 1260 (0)
    assert model.strip_offsets(strip(1140, 1260)) == [0, 300, 360]
    assert model.strip_offsets(strip(1141, 1259)) == [360]
    assert model.strip_offsets(strip(1261, 1319)) == []


def test_strap_of_another_net_over_an_input_blocks_its_track(rules):
    model = inverter_model(rules)
    routing, _ = model.solve(LIMITS)
    before = model.blocked_offsets(routing.used)
    pin = next(model.by_key[key] for key, net in routing.used.items() if key[0] == "pin" and net == "A")
    x = (pin.shapes["Metal1"].x1 + pin.shapes["Metal1"].x2) // 2
    straps = [e for e in model.metal2 if e.kind == "strap" and "Y" in e.nets and abs(e.key[1] - x) < 300]
    assert straps, "no strap of Y beside the pin of A"
    used = {**routing.used, **{e.key: "Y" for e in straps}}
    assert len(model.blocked_offsets(used)) > len(before)
