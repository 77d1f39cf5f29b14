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


# Each stage: label, objective, linearization, and how its solver is set (first solution only, polish, presolve).
STAGES = (("quick", "wire", 0, dict(first=True, presolve=False)),
          ("first", "wire", 0, dict(first=True, polish=True)),
          ("wire", "wire", LINEARIZATION, dict(polish=True)),
          ("contacts", "contacts", LINEARIZATION, dict(polish=True)))


def solve(model, limits):
    """Stages one after the other, each bounded by the last and started from its solution.

    The quick stage looks for a routing without presolve, which settles most candidates within a few
    units: INFEASIBLE is a proof and ends the candidate. Where it ends UNKNOWN, the first stage looks
    again with presolve; if that finds nothing either, the candidate ends unrouted, with no proof when
    the status is UNKNOWN. The later stages polish from a complete hint and keep the routing of the
    stage before when they find nothing better.
    """
    model.build()
    stages = []
    best = None
    for label, objective, linearization, settings in STAGES:
        if label == "first" and best is not None:
            continue
        expression = getattr(model, objective)
        spent = 0.0
        for attempt in range(AREA_ROUNDS):
            solver = solver_for(limits[label], linearization, **settings)
            model.model.Minimize(expression)
            status = solver.Solve(model.model)
            # a stage's time counts every round that it solved again after an area cut
            spent += solver.deterministic_time
            report = {"stage": label, "status": solver.StatusName(status), "time": round(spent, 3)}
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                break
            if not cut_small_pieces(model, solver):
                break
            report["status"] = "SMALL PIECE"
        else:
            report["status"] = "SMALL PIECE"
        stages.append(report)
        if report["status"] not in FOUND:
            if best is not None:
                # a later stage that finds nothing keeps the routing of the stage before
                report["kept"] = "the routing of the stage before"
                continue
            if label == "quick" and report["status"] == "UNKNOWN":
                continue
            return None, stages
        best = solver
        value = int(round(solver.ObjectiveValue()))
        report.update(objective=value, bound=int(round(solver.BestObjectiveBound())))
        model.model.Add(expression <= value)
        model.model.ClearHints()
        for variable in model.hinted:
            model.model.AddHint(variable, solver.Value(variable))
    return read(model, best, stages), stages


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
