import klayout.db as db
from ortools.sat.python import cp_model

from .. import constraints as rule
from .elements import Routing

AREA_ROUNDS = 6
LINEARIZATION = 2
FOUND = ("OPTIMAL", "FEASIBLE")


def solver_for(limit, linearization, first=False, polish=False, presolve=True):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 11
    solver.parameters.max_deterministic_time = limit
    solver.parameters.linearization_level = linearization
    solver.parameters.stop_after_first_solution = first
    solver.parameters.cp_model_presolve = presolve
    if polish:
        # Probing and symmetry search took most of a short stage in presolve. They are left out of the
        # stages that start from a complete hint and of the longer search for a first routing.
        solver.parameters.cp_model_probing_level = 0
        solver.parameters.symmetry_level = 0
    return solver


POLISH_ROUNDS = ("single", "pair", "single")
POLISH_LINEARIZATION = 0


class Values:
    """A routing as the values of the model's variables, read as a solver reads them."""

    def __init__(self, values):
        self.values = list(values)

    def Value(self, variable):
        return self.values[variable.Index()]


def solve(model, limits):
    """A first routing, then a polish net by net, then one stage over the whole model for its bound.

    The first stage looks for any routing: INFEASIBLE is a proof that the candidate cannot route, and
    UNKNOWN ends the candidate with no proof. The stages after it keep the routing before when they
    find nothing better.
    """
    model.build()
    stages = []
    solver, report = search(model, model.wire, limits["first"], 0, dict(first=True, polish=True), "first")
    stages.append(report)
    if report["status"] not in FOUND:
        return None, stages
    found = Values(solver.ResponseProto().solution)
    cost = model.cost_scale * report["objective"] - sum(found.Value(use) for use in model.contact_uses)
    found, report = polish(model, found, cost, limits["polish"])
    stages.append(report)
    model.model.Add(model.routing_cost <= report["objective"])
    hint(model, found)
    # Presolve of the whole model took 22 of the 26 s of this stage in elv_muxi2_1 and left 0.2 units to
    # the search, so the stage starts from the complete hint without it.
    solver, report = search(model, model.routing_cost, limits["whole"], LINEARIZATION, dict(polish=True, presolve=False),
                            "whole")
    stages.append(report)
    if report["status"] in FOUND:
        found = Values(solver.ResponseProto().solution)
    else:
        report["kept"] = "the routing of the stage before"
    return read(model, found, stages), stages


def search(model, expression, limit, linearization, settings, label):
    """One solve of the whole model, again after each round of area cuts; the solver and its report."""
    spent = 0.0
    for attempt in range(AREA_ROUNDS):
        solver = solver_for(limit, linearization, **settings)
        model.model.Minimize(expression)
        status = solver.Solve(model.model)
        # a stage's time counts every round that it solved again after an area cut
        spent += solver.deterministic_time
        report = {"stage": label, "status": solver.StatusName(status), "time": round(spent, 3)}
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return solver, report
        if not cut_small_pieces(model, solver):
            report.update(objective=int(round(solver.ObjectiveValue())), bound=int(round(solver.BestObjectiveBound())))
            return solver, report
    report["status"] = "SMALL PIECE"
    return solver, report


def hint(model, values):
    model.model.ClearHints()
    solution = model.model.Proto().solution_hint
    solution.vars.extend(range(len(values.values)))
    solution.values.extend(values.values)


def polish(model, found, cost, limit):
    """Route each signal net again with every other net held, then each pair of them, then each net again.

    A neighbourhood's routing is kept only when it costs less and leaves no small piece. The last round
    runs only when the pairs kept something, since the single nets were tried on the same routing. A
    group inside one that was proved optimal since the last change is not solved, because its routings
    are among those of the larger group and none of them costs less.
    """
    signals = [net for net in model.routed]
    signals.sort(key=lambda net: (net not in model.switching, net))
    neighbourhoods = {"single": [(net,) for net in signals],
                      "pair": [(a, b) for i, a in enumerate(signals) for b in signals[i + 1:]]}
    spent, tried, improved, before, skipped = 0.0, 0, 0, 0, 0
    settled = []                 # groups proved optimal on the routing found
    part = model.model.Clone()
    part.Minimize(model.routing_cost)
    variables = part.Proto().variables
    held = [(use.Index(), net) for (key, net), use in model.use.items()]
    domains = {index: (0, 1) for index, _ in held}
    for number, kind in enumerate(POLISH_ROUNDS):
        if number == len(POLISH_ROUNDS) - 1 and improved == before:
            break
        before = improved
        for group in neighbourhoods[kind]:
            if proved_optimal(group, settled):
                skipped += 1
                continue
            # every other net's elements are held at the routing found, by their domains
            for index, net in held:
                domain = (0, 1) if net in group else (found.values[index],) * 2
                if domains[index] != domain:
                    variables[index].domain.clear()
                    variables[index].domain.extend(domain)
                    domains[index] = domain
            part.ClearHints()
            solution = part.Proto().solution_hint
            solution.vars.extend(range(len(found.values)))
            solution.values.extend(found.values)
            # with every other net held, presolve costs more than the search it saves
            solver = solver_for(limit, POLISH_LINEARIZATION, polish=True, presolve=False)
            status = solver.Solve(part)
            spent += solver.deterministic_time
            tried += 1
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                continue
            # The objective comes back as a float, which can lie a hair under the cost of an equal routing.
            value = int(round(solver.ObjectiveValue()))
            if value >= cost:
                if status == cp_model.OPTIMAL:
                    settled.append(group)
                continue
            if cut_small_pieces(model, solver):
                # the cut went into the whole model, so the copy is taken again with it
                part = model.model.Clone()
                part.Minimize(model.routing_cost)
                variables = part.Proto().variables
                domains = {index: (0, 1) for index, _ in held}
                continue
            found = Values(solver.ResponseProto().solution)
            cost = value
            improved += 1
            settled = []
    return found, {"stage": "polish", "status": "FEASIBLE", "time": round(spent, 3), "objective": cost,
                   "neighbourhoods": tried, "improved": improved, "skipped": skipped}


def proved_optimal(group, settled):
    """True when a group is inside one already proved optimal, so that its own routing cannot cost less."""
    return any(set(group) <= set(other) for other in settled)


def cut_small_pieces(model, solver):
    """Forbid every Metal1 or Metal2 piece under its rule's area unless a neighbour grows it; True if any was found."""
    found = False
    for layer in ("Metal1", "Metal2"):
        neighbours = model.relations.neighbours[layer]
        used = {key: net for (key, net), use in model.use.items()
                if layer in model.by_key[key].shapes and solver.Value(use)}
        pieces = []
        seen = set()
        for key in sorted(used, key=repr):
            if key in seen:
                continue
            piece, stack = [], [key]
            seen.add(key)
            while stack:
                current = stack.pop()
                piece.append(current)
                for other in neighbours[current]:
                    if other in used and other not in seen:
                        seen.add(other)
                        stack.append(other)
            pieces.append(piece)
        least = rule.min_area(model.rules, layer)
        for piece in pieces:
            region = db.Region()
            for key in piece:
                rect = model.by_key[key].shapes[layer]
                region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
            if any(key[0] == "drop" for key in piece) or region.merged().area() >= least:
                continue
            found = True
            inside = sum(model.use[key, used[key]] for key in piece)
            around = sum(model.use[other, net] for key in piece for other in neighbours[key]
                         if other not in piece and other in model.by_key
                         for net in model.by_key[other].nets if (other, net) in model.use)
            model.model.Add(inside - around <= len(piece) - 1)
    return found


def read(model, solver, stages):
    used = {key: net for (key, net), use in model.use.items() if solver.Value(use)}
    lengths = {net: 0 for net in model.nets}
    pins = {}
    for key, net in used.items():
        element = model.by_key[key]
        lengths[net] += element.length
        if element.kind == "pin":
            pins[net] = element.shapes["Metal1"]
    return Routing(cell=model.placement.cell, elements=model.elements, used=used, wire_length=lengths, pins=pins,
                   status=stages)
