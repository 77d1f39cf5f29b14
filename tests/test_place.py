from ortools.sat.python import cp_model

from elvane import build, place
from elvane import constraints as rule
from elvane import schematic as schematics
from elvane import template as templates

from .conftest import CASES, ROOT


def model_of(path, name, rules, **options):
    template = templates.sg13g2_core(rules)
    return place.PlacementModel(schematics.parse(path, name), template, rules, **options)


# STAGES
def test_a_stage_that_ends_unknown_keeps_the_stage_before(rules):
    model = model_of(ROOT / "cells" / "elv_einvn_1.spice", "elv_einvn_1", rules)
    limits = dict(build.PLACEMENT_LIMITS, order=0.0)
    placement, stages = model.next_candidate(limits)
    assert placement is not None
    by_stage = {stage["stage"]: stage for stage in stages}
    assert by_stage["order n"]["status"] == "UNKNOWN"
    assert by_stage["order n"]["kept"] == "the solution of the stage before"
    assert by_stage["flips"]["status"] in ("OPTIMAL", "FEASIBLE")
    # the kept placement is the one that the wiring stage found, so it still meets its bound
    assert placement.width == 3360


def test_a_width_stage_that_finds_nothing_ends_the_search(rules):
    model = model_of(ROOT / "cells" / "elv_einvn_1.spice", "elv_einvn_1", rules)
    placement, stages = model.next_candidate(dict(build.PLACEMENT_LIMITS, width=0.0))
    assert placement is None
    assert [stage["stage"] for stage in stages] == ["width"]


# DENSITY LIMIT
def test_crossing_capacity_counts_rows(rules):
    template = templates.sg13g2_core(rules)
    rows = len(template.rows)
    assert rule.crossing_capacity(template, ()) == (rows, rows + len(template.gap_rows) + 2)
    assert rule.crossing_capacity(template, ("n",))[0] == rows - 1
    assert rule.crossing_capacity(template, ("p", "n"))[0] == rows - 2


def placed(rules, order):
    """The crossing case with its NMOS row in the given column order: the model, its solver and the status."""
    model = model_of(CASES / "crossing_pairs.spice", "elv_crossing_1", rules)
    model.build()
    for column, name in enumerate(order):
        model.model.Add(model.at[name, column] == 1)
    model.model.Add(model.at["XMP", len(order) - 1] == 1)
    solver = model.solver(5.0)
    return model, solver, solver.StatusName(solver.Solve(model.model))


def forced(rules, order):
    """Whether the crossing case can be placed in the given column order (fingers of the NMOS row)."""
    return placed(rules, order)[2]


def test_density_limit_just_inside(rules):
    # seven drain nets pass the cut between XMX7 and XMY1, where the NMOS row has contacts: 8 rows less 1
    order = [f"XMX{i}" for i in range(1, 8)] + [f"XMY{i}" for i in range(1, 8)] + ["XMX8", "XMY8"]
    assert forced(rules, order) in ("OPTIMAL", "FEASIBLE")


def test_density_limit_just_past(rules):
    order = [f"XMX{i}" for i in range(1, 9)] + [f"XMY{i}" for i in range(1, 9)]
    assert forced(rules, order) == "INFEASIBLE"


def test_just_inside_case_is_at_the_limit_by_an_independent_count(rules):
    """The just-inside case, counted again outside the model: seven nets pass the middle cut, where the
    NMOS row is contacted and the capacity is seven."""
    order = [f"XMX{i}" for i in range(1, 8)] + [f"XMY{i}" for i in range(1, 8)] + ["XMX8", "XMY8"]
    model, solver, status = placed(rules, order)
    assert status in ("OPTIMAL", "FEASIBLE")
    placement = model.read(solver)
    counts = {cut: (len(passing - gates), rule.crossing_capacity(model.template, contacted)[0])
              for cut, passing, contacted, gates in crossings(placement, model)}
    assert counts[4 * 6 + 2] == (7, 7)
    assert all(passing <= metal for passing, metal in counts.values())


def crossings(placement, model):
    """For each cut: the nets that pass it, the rows contacted there and the gate nets."""
    gates = {finger.gate for finger in model.fingers}
    signals = place.signal_nets(model.schematic)
    ends = {}
    for column, slot in enumerate(placement.columns):
        for kind, finger in slot.items():
            if finger is None:
                continue
            left, right = placement.flips[finger.name]
            for net, position in ((finger.gate, 4 * column), (left, 4 * column - 1), (right, 4 * column + 1)):
                if net in signals:
                    ends.setdefault(net, []).append(position)
    for column in range(len(placement.columns) - 1):
        cut = 4 * column + 2
        shared = set()
        contacted = set()
        for kind in "np":
            gap = placement.gaps[kind, column]
            if gap == "shared":
                shared.add(placement.flips[placement.columns[column][kind].name][1])
            if gap == "break" or (gap == "shared" and placement.contacted[kind, column]) or \
                    (gap == "open" and (placement.columns[column][kind] or placement.columns[column + 1][kind])):
                contacted.add(kind)
        passing = {net for net, positions in ends.items()
                   if min(positions) < cut < max(positions) and net not in shared}
        yield cut, passing, contacted, gates


# GATES OF A COLUMN
def test_least_splits_follow_the_netlist(rules):
    counts = {}
    for name in ("elv_inv_1", "elv_einvn_1", "elv_ebufn_1", "elv_muxi2_1", "elv_mux2_1"):
        counts[name] = model_of(ROOT / "cells" / f"{name}.spice", name, rules).least_splits()
    # the tri-state stacks gate TE in the NMOS row against TE_B in the PMOS row, twice; the inverting
    # mux can pair SN with SN and S with S in every column; each transmission gate of the mux has SN
    # against S, and an SN of one gate with the SN of the other joins A0N to A1N, so those are no duals
    assert counts == {"elv_inv_1": 0, "elv_einvn_1": 2, "elv_ebufn_1": 2, "elv_muxi2_1": 0, "elv_mux2_1": 2}


def finger(name, kind, drain, gate, source):
    return place.Finger(name=name, device=name, kind=kind, gate=gate, source=source, drain=drain, width=500)


def test_complementary_fingers():
    local = {"N0": "n", "P1": "p"}
    n = finger("MN", "n", "Y", "A", "VSS")
    assert place.complementary(n, finger("MP", "p", "Y", "A", "VDD"), local)
    assert place.complementary(n, finger("MP", "p", "VDD", "A", "Y"), local)      # the other way round
    assert not place.complementary(n, finger("MP", "p", "Y", "B", "VDD"), local)  # another gate
    # nodes of their own rows face each other, as in the stacks of a clocked inverter
    assert place.complementary(finger("MN", "n", "N0", "SN", "VSS"), finger("MP", "p", "P1", "SN", "VDD"), local)
    assert not place.complementary(finger("MN", "n", "P1", "SN", "VSS"), finger("MP", "p", "N0", "SN", "VDD"), local)
    # the NMOS of one transmission gate and the PMOS of the other: A0N would face A1N
    assert not place.complementary(finger("MN", "n", "M", "SN", "A0N"), finger("MP", "p", "M", "SN", "A1N"), local)


def forced_columns(rules, pairs, name="elv_einvn_1"):
    model = model_of(ROOT / "cells" / f"{name}.spice", name, rules)
    model.build()
    for column, (n, p) in enumerate(pairs):
        model.model.Add(model.at[n, column] == 1)
        model.model.Add(model.at[p, column] == 1)
    solver = model.solver(5.0)
    return solver.StatusName(solver.Solve(model.model))


def test_split_columns_just_inside(rules):
    # TE against TE_B twice, as the netlist forces
    pairs = [("XMN0", "XMP0"), ("XMN2.0", "XMP2.0"), ("XMN2.1", "XMP2.1"), ("XMN1.0", "XMP1.0"), ("XMN1.1", "XMP1.1")]
    assert forced_columns(rules, pairs) in ("OPTIMAL", "FEASIBLE")


def test_split_columns_just_past(rules):
    # A against TE_B and TE against A make three columns with two gates
    pairs = [("XMN0", "XMP0"), ("XMN1.0", "XMP2.0"), ("XMN2.0", "XMP1.0"), ("XMN2.1", "XMP2.1"), ("XMN1.1", "XMP1.1")]
    assert forced_columns(rules, pairs) == "INFEASIBLE"


def test_dual_columns_just_inside(rules):
    # the four inverters of the transmission-gate mux as duals, and each transmission gate in a column
    pairs = [("XMN2", "XMP2"), ("XMN0", "XMP0"), ("XMN3", "XMP3"), ("XMN4", "XMP4"), ("XMN1", "XMP1"), ("XMN5", "XMP5")]
    assert forced_columns(rules, pairs, "elv_mux2_1") in ("OPTIMAL", "FEASIBLE")


def test_dual_columns_just_past(rules):
    # the select inverter's NMOS and PMOS each beside a transmission gate's device of the same gate:
    # three dual columns of the four and no split column, so only the dual count refuses it
    pairs = [("XMN2", "XMP3"), ("XMN0", "XMP0"), ("XMN3", "XMP4"), ("XMN4", "XMP2"), ("XMN1", "XMP1"), ("XMN5", "XMP5")]
    assert forced_columns(rules, pairs, "elv_mux2_1") == "INFEASIBLE"


def test_largest_set_of_duals_in_either_order(rules):
    # the matching is the largest whichever finger it tries first
    for name, size in (("elv_mux2_1", 4), ("elv_muxi2_1", 9), ("elv_einvn_1", 3)):
        model = model_of(ROOT / "cells" / f"{name}.spice", name, rules)
        forward = place.complementary_pairs(model.schematic, model.rows)
        rows = {kind: list(reversed(fingers)) for kind, fingers in model.rows.items()}
        backward = place.complementary_pairs(model.schematic, rows)
        assert len(forward) == len(backward) == size
