from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import constraints as rule
from .schematic import SUPPLIES

SWITCHING_WEIGHT = 10
BREAK_WEIGHT = 20
DENSITY_WEIGHT = 50
JOIN_WEIGHT = 30


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    gate: str
    source: str
    drain: str
    width: int


@dataclass
class Placement:
    cell: str
    width: int
    gate_length: int
    columns: list                 # for each column, {"n": finger or None, "p": finger or None}
    xs: list                      # gate centre of each column
    flips: dict                   # finger name -> (left net, right net)
    gaps: dict                    # (kind, column) -> "shared", "open" or "break", between column and column + 1
    contacted: dict               # (kind, column) -> bool, for shared gaps
    status: dict = field(default_factory=dict)
    candidate: int = 0


def fingers_of(schematic, template):
    lengths = {device.length for device in schematic.devices}
    if len(lengths) != 1:
        raise PlacementError(f"{schematic.name}: devices of more than one length ({sorted(lengths)})")
    fingers = []
    for device in schematic.devices:
        room = template.finger_max(device.kind)
        count = device.fingers
        each = device.width // count
        row = "NMOS" if device.kind == "n" else "PMOS"
        if device.width % count or each % 5:
            raise PlacementError(f"{schematic.name}: {device.name} of {device.width} nm does not split into {count} fingers on the 5 nm grid")
        if each > room:
            raise PlacementError(f"{schematic.name}: {device.name} has fingers of {each} nm, wider than the {room} nm {row} row; give it more fingers (ng)")
        for index in range(count):
            suffix = f".{index}" if count > 1 else ""
            fingers.append(Finger(name=device.name + suffix, device=device.name, kind=device.kind,
                                  gate=device.gate, source=device.source, drain=device.drain, width=each))
    return fingers, lengths.pop()


def needs_contact(net, fingers, schematic):
    """A shared diffusion can go without contacts only on an internal two-terminal net."""
    if net in schematic.ports or net in SUPPLIES:
        return True
    if any(finger.gate == net for finger in fingers):
        return True
    ends = sum((finger.source == net) + (finger.drain == net) for finger in fingers)
    return ends != 2


class PlacementModel:
    """CP-SAT model of two device rows with shared diffusion."""

    def __init__(self, schematic, template, rules, extra_columns=0, sites=None):
        self.schematic = schematic
        self.template = template
        self.rules = rules
        self.fingers, self.length = fingers_of(schematic, template)
        self.rows = {kind: [f for f in self.fingers if f.kind == kind] for kind in "np"}
        self.count = max(len(self.rows["n"]), len(self.rows["p"])) + extra_columns
        self.switching = switching_nets(schematic)
        self.excluded = []
        self.fixed_sites = sites

    # MODEL
    def build(self):
        model = cp_model.CpModel()
        rules, length, count = self.rules, self.length, self.count
        self.model = model
        self.at = {}
        self.flip = {}
        for finger in self.fingers:
            self.flip[finger.name] = model.NewBoolVar(f"flip_{finger.name}")
            for column in range(count):
                self.at[finger.name, column] = model.NewBoolVar(f"at_{finger.name}_{column}")
            model.AddExactlyOne(self.at[finger.name, column] for column in range(count))
        self.occupied = {}
        for kind, fingers in self.rows.items():
            for column in range(count):
                occupied = model.NewBoolVar(f"occupied_{kind}_{column}")
                model.Add(sum(self.at[f.name, column] for f in fingers) == occupied)
                self.occupied[kind, column] = occupied

        # finger orientation at a column: which net faces left
        self.facing = {}
        for finger in self.fingers:
            for column in range(count):
                for flipped in (0, 1):
                    literal = model.NewBoolVar(f"face_{finger.name}_{column}_{flipped}")
                    flip = self.flip[finger.name] if flipped else self.flip[finger.name].Not()
                    model.AddBoolAnd([self.at[finger.name, column], flip]).OnlyEnforceIf(literal)
                    model.AddBoolOr([self.at[finger.name, column].Not(), flip.Not()]).OnlyEnforceIf(literal.Not())
                    self.facing[finger.name, column, flipped] = literal

        # DIFFUSION SHARING
        big = rule.break_pitch(rules, length) * (count + 2)
        self.x = [model.NewIntVar(0, big, f"x_{column}") for column in range(count)]
        self.shared = {}
        self.shared_contacted = {}
        self.shared_open = {}
        self.sharing = {}             # (column, net) -> pair literals that put net on a diffusion shared there
        # a spread gap leaves Metal1 room between the gate and contact columns
        self.spread = [model.NewBoolVar(f"spread_{column}") for column in range(count - 1)]
        for kind, fingers in self.rows.items():
            for column in range(count - 1):
                pairs_contacted = []
                pairs_open = []
                for left in fingers:
                    for right in fingers:
                        if left is right:
                            continue
                        for left_flip in (0, 1):
                            for right_flip in (0, 1):
                                net = right_net(left, left_flip)
                                if net != left_net(right, right_flip):
                                    continue
                                pair = model.NewBoolVar("")
                                model.AddImplication(pair, self.facing[left.name, column, left_flip])
                                model.AddImplication(pair, self.facing[right.name, column + 1, right_flip])
                                model.AddBoolOr([pair, self.facing[left.name, column, left_flip].Not(),
                                                 self.facing[right.name, column + 1, right_flip].Not()])
                                contacted = needs_contact(net, self.fingers, self.schematic) or left.width != right.width
                                (pairs_contacted if contacted else pairs_open).append(pair)
                                self.sharing.setdefault((column, net), []).append(pair)
                shared_contacted = model.NewBoolVar(f"shared_contacted_{kind}_{column}")
                shared_open = model.NewBoolVar(f"shared_open_{kind}_{column}")
                model.Add(sum(pairs_contacted) == shared_contacted)
                model.Add(sum(pairs_open) == shared_open)
                shared = model.NewBoolVar(f"shared_{kind}_{column}")
                model.Add(shared == shared_contacted + shared_open)
                self.shared[kind, column] = shared
                self.shared_contacted[kind, column] = shared_contacted
                self.shared_open[kind, column] = shared_open

                gap = self.x[column + 1] - self.x[column]
                spread = self.spread[column]
                model.Add(gap >= rule.uncontacted_pitch(rules, length))
                model.Add(gap >= rule.contacted_pitch(rules, length)).OnlyEnforceIf(shared_contacted)
                model.Add(gap >= rule.break_pitch(rules, length)).OnlyEnforceIf(
                    [self.occupied[kind, column], self.occupied[kind, column + 1], shared.Not()])
                model.Add(gap >= rule.spread_pitch(rules, length, "open")).OnlyEnforceIf(spread)
                model.Add(gap >= rule.spread_pitch(rules, length, "contacted")).OnlyEnforceIf([spread, shared_contacted])
                model.Add(gap >= rule.spread_pitch(rules, length, "break")).OnlyEnforceIf(
                    [spread, self.occupied[kind, column], self.occupied[kind, column + 1], shared.Not()])

            # diffusion ends across empty columns
            for left in range(count):
                for right in range(left + 2, count):
                    between = [self.occupied[kind, column].Not() for column in range(left + 1, right)]
                    model.Add(self.x[right] - self.x[left] >= rule.break_pitch(rules, length)).OnlyEnforceIf(
                        [self.occupied[kind, left], self.occupied[kind, right]] + between)

        # every column holds a finger, so that no column is wasted
        for column in range(count):
            model.AddBoolOr([self.occupied["n", column], self.occupied["p", column]])

        # WIDTH
        site = self.template.site
        self.sites = model.NewIntVar(1, big // site + 4, "sites")
        for kind in "np":
            margin = rule.side_margin(rules, length, kind, self.template.psd_side)
            for column in range(count):
                model.Add(self.x[column] >= margin).OnlyEnforceIf(self.occupied[kind, column])
                model.Add(self.sites * site >= self.x[column] + margin).OnlyEnforceIf(self.occupied[kind, column])
        if self.fixed_sites is not None:
            model.Add(self.sites == self.fixed_sites)
        for column in range(count - 1):
            model.Add(self.x[column + 1] > self.x[column])

        # WIRING ESTIMATE
        # spans are counted in columns, which keeps the model linear and tight
        self.span = {}
        self.limits = {}
        for net in sorted(signal_nets(self.schematic)):
            touching = [f for f in self.fingers if net in (f.gate, f.source, f.drain)]
            low = model.NewIntVar(0, count - 1, f"low_{net}")
            high = model.NewIntVar(0, count - 1, f"high_{net}")
            for finger in touching:
                model.Add(low <= self.column_of(finger))
                model.Add(high >= self.column_of(finger))
            self.span[net] = high - low
            self.limits[net] = (low, high)
        self.wiring = sum((SWITCHING_WEIGHT if net in self.switching else 1) * span
                          for net, span in self.span.items())

        # the gap between the rows carries every net that spans a boundary, so the busiest boundary counts
        density = model.NewIntVar(0, len(self.span), "density")
        for column in range(count - 1):
            crossing = []
            for net in sorted(self.span):
                low, high = self.limits[net]
                inside = model.NewBoolVar("")
                left = model.NewBoolVar("")
                right = model.NewBoolVar("")
                model.Add(low <= column).OnlyEnforceIf(left)
                model.Add(low > column).OnlyEnforceIf(left.Not())
                model.Add(high >= column + 1).OnlyEnforceIf(right)
                model.Add(high < column + 1).OnlyEnforceIf(right.Not())
                model.AddBoolAnd([left, right]).OnlyEnforceIf(inside)
                model.AddBoolOr([left.Not(), right.Not()]).OnlyEnforceIf(inside.Not())
                crossing.append(inside)
            model.Add(density >= sum(crossing))
        self.wiring = self.wiring + DENSITY_WEIGHT * density
        self.add_density_limit()

        # neighbouring gates of one net in a row join by poly beyond the row, which spares the gap
        joins = []
        for kind, fingers in self.rows.items():
            for column in range(count - 1):
                for left in fingers:
                    for right in fingers:
                        if left is right or left.gate != right.gate or left.gate in SUPPLIES:
                            continue
                        joined = model.NewBoolVar("")
                        model.AddImplication(joined, self.at[left.name, column])
                        model.AddImplication(joined, self.at[right.name, column + 1])
                        joins.append(joined)
        self.wiring = self.wiring - JOIN_WEIGHT * sum(joins)

        # broken diffusion costs width, and in a wider cell it still costs routing room
        breaks = []
        for kind in "np":
            for column in range(count - 1):
                broken = model.NewBoolVar(f"break_{kind}_{column}")
                model.Add(broken >= self.occupied[kind, column] + self.occupied[kind, column + 1] - self.shared[kind, column] - 1)
                breaks.append(broken)
        self.wiring = self.wiring + BREAK_WEIGHT * sum(breaks)

        # GATES OF A COLUMN
        # A column whose two gates differ needs two ways out of it for gate nets.
        gate_at = {}
        for kind, fingers in self.rows.items():
            for column in range(count):
                for net in sorted({finger.gate for finger in fingers}):
                    gate_at[kind, column, net] = sum(self.at[f.name, column] for f in fingers if f.gate == net)
        gates = sorted({finger.gate for finger in self.fingers if finger.gate not in SUPPLIES})
        splits = []
        for column in range(count):
            for low in gates:
                for high in gates:
                    if low == high or ("n", column, low) not in gate_at or ("p", column, high) not in gate_at:
                        continue
                    split = model.NewBoolVar("")
                    model.Add(split >= gate_at["n", column, low] + gate_at["p", column, high] - 1)
                    splits.append(split)
        # complementary gates share a column wherever the netlist allows it: at least as many columns
        # hold a dual pair as the largest set of disjoint duals. The count of split columns that this
        # implies is stated as well, as a cut.
        local = row_nets(self.schematic)
        duals = []
        for n in self.rows["n"]:
            for p in self.rows["p"]:
                if complementary(n, p, local):
                    for column in range(count):
                        dual = model.NewBoolVar("")
                        model.AddMultiplicationEquality(dual, [self.at[n.name, column], self.at[p.name, column]])
                        duals.append(dual)
        model.Add(sum(duals) >= len(complementary_pairs(self.schematic, self.rows)))
        model.Add(sum(splits) <= self.least_splits())

        # IDENTICAL FINGERS IN ORDER
        for kind, fingers in self.rows.items():
            for index, finger in enumerate(fingers):
                for other in fingers[index + 1:]:
                    if same_finger(finger, other):
                        model.Add(self.column_of(finger) < self.column_of(other))

    def add_density_limit(self):
        """At every cut between two columns, the nets that must pass it fit what can carry them there.

        Positions count in quarter columns: a finger in column c has its gate at 4c and its diffusions
        at 4c - 1 and 4c + 1, so the cut between columns c and c + 1 is at 4c + 2. A net must pass the
        cut when it has a terminal on each side, unless a diffusion shared at the cut joins both sides.
        """
        model, count = self.model, self.count
        gates = {finger.gate for finger in self.fingers}
        low, high = {}, {}
        for net in sorted(signal_nets(self.schematic)):
            low[net] = model.NewIntVar(-1, 4 * count, f"first_{net}")
            high[net] = model.NewIntVar(-1, 4 * count, f"last_{net}")
        for finger in self.fingers:
            centre = 4 * self.column_of(finger)
            flip = self.flip[finger.name]
            ends = []
            if finger.gate in low:
                ends.append((finger.gate, centre))
            if finger.source != finger.drain:
                # not flipped: the source is on the left
                if finger.source in low:
                    ends.append((finger.source, centre - 1 + 2 * flip))
                if finger.drain in low:
                    ends.append((finger.drain, centre + 1 - 2 * flip))
            elif finger.source in low:
                ends += [(finger.source, centre - 1), (finger.source, centre + 1)]
            for net, position in ends:
                model.Add(low[net] <= position)
                model.Add(high[net] >= position)
        full, with_gates = rule.crossing_capacity(self.template, ())
        row_cost = {kind: full - rule.crossing_capacity(self.template, (kind,))[0] for kind in "np"}
        poly = with_gates - full
        self.passing = {}
        for column in range(count - 1):
            cut = 4 * column + 2
            passing = {}
            for net in low:
                left = model.NewBoolVar("")
                right = model.NewBoolVar("")
                model.Add(low[net] < cut).OnlyEnforceIf(left)
                model.Add(low[net] > cut).OnlyEnforceIf(left.Not())
                model.Add(high[net] > cut).OnlyEnforceIf(right)
                model.Add(high[net] < cut).OnlyEnforceIf(right.Not())
                shared = self.sharing.get((column, net), [])
                passes = model.NewBoolVar(f"passes_{net}_{column}")
                model.AddBoolOr([left.Not(), right.Not(), passes] + shared)
                passing[net] = passes
            blocked = []
            for kind in "np":
                # a diffusion at the cut is contacted unless it is shared without contacts
                occupied = model.NewBoolVar("")
                model.AddImplication(self.occupied[kind, column], occupied)
                model.AddImplication(self.occupied[kind, column + 1], occupied)
                contacted = model.NewBoolVar("")
                model.Add(contacted >= occupied - self.shared_open[kind, column])
                blocked.append(row_cost[kind] * contacted)
            metal = full - sum(blocked)
            model.Add(sum(passing[net] for net in passing if net not in gates) <= metal)
            model.Add(sum(passing.values()) <= metal + poly)
            self.passing[column] = passing

    def least_splits(self):
        """The fewest columns whose NMOS and PMOS gates differ, when every column holds a finger.

        Every column holds a finger, so the columns with both rows filled number the fingers less the
        columns; of those, each complementary pair (complementary_pairs) can share a column.
        """
        both = len(self.rows["n"]) + len(self.rows["p"]) - self.count
        return max(0, both - len(complementary_pairs(self.schematic, self.rows)))

    def identical_groups(self):
        """Fingers that can trade places, in the order that the model keeps them."""
        groups = []
        for finger in self.fingers:
            for group in groups:
                if same_finger(group[0], finger) and group[0].kind == finger.kind:
                    group.append(finger)
                    break
            else:
                groups.append([finger])
        return groups

    def column_of(self, finger):
        return sum(column * self.at[finger.name, column] for column in range(self.count))

    # SOLVING
    def solver(self, limit):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 7
        solver.parameters.max_deterministic_time = limit
        return solver

    def minimise(self, expression, limit, label, start=None):
        """One stage; a solver that found a solution, or None, and the stage's report.

        A stage after the first starts from the solution of the stage before as a complete hint,
        which meets every bound added so far.
        """
        self.model.ClearHints()
        if start is not None:
            hint = self.model.Proto().solution_hint
            values = start.ResponseProto().solution
            hint.vars.extend(range(len(values)))
            hint.values.extend(values)
        self.model.Minimize(expression)
        solver = self.solver(limit)
        status = solver.Solve(self.model)
        name = solver.StatusName(status)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return None, {"stage": label, "status": name, "time": round(solver.deterministic_time, 4)}
        value = int(round(solver.ObjectiveValue()))
        bound = int(round(solver.BestObjectiveBound()))
        self.model.Add(expression <= value)
        return solver, {"stage": label, "status": name, "objective": value, "bound": bound,
                        "time": round(solver.deterministic_time, 4)}

    def next_candidate(self, limits):
        """The best placement not excluded yet, with its stage reports.

        limits gives each stage's deterministic limit by its label ("order" for both row orders). Only
        the width stage can end the search: a later stage that finds nothing keeps the solution of the
        stage before, which already meets every constraint.
        """
        self.build()
        for literals in self.excluded:
            self.model.AddBoolOr([self.literal(name, value).Not() for name, value in literals])
        stages = []
        steps = [(self.sites, "width"), (self.wiring, "wiring")]
        for kind in "np":
            fingers = self.rows[kind]
            steps.append((sum(self.column_of(finger) * self.count ** (len(fingers) - 1 - index)
                              for index, finger in enumerate(fingers)), f"order {kind}"))
        steps.append((sum(self.flip[finger.name] * 2 ** index for index, finger in enumerate(self.fingers)), "flips"))
        steps.append((-sum(self.spread), "spread"))
        steps.append((sum(spread * 2 ** index for index, spread in enumerate(self.spread)), "spread order"))
        solver = None
        for expression, label in steps:
            found, report = self.minimise(expression, limits[label.split()[0]], label, start=solver)
            stages.append(report)
            if found is not None:
                solver = found
            elif solver is None:
                return None, stages
            else:
                report["kept"] = "the solution of the stage before"
        placement = self.read(solver)
        # the placement goes whatever its spread, since fewer spread gaps leave less room; its mirror
        # image goes too, because routing is the same in a mirror
        last = self.count - 1
        mirrored = {}
        for group in self.identical_groups():
            slots = sorted((last - placement.column_index[f.name], 1 - placement.flipped[f.name]) for f in group)
            mirrored.update({finger.name: slot for finger, slot in zip(group, slots)})
        # the flips go with it: the model already chose the best flips for these columns
        for slots in ({f.name: (placement.column_index[f.name], placement.flipped[f.name]) for f in self.fingers}, mirrored):
            self.excluded.append([(("at", name, column), 1) for name, (column, _) in slots.items()])
        return placement, stages

    def literal(self, key, value):
        variable = self.at[key[1], key[2]] if key[0] == "at" else self.flip[key[1]]
        return variable if value else variable.Not()

    def read(self, solver):
        rules, length = self.rules, self.length
        columns = [{"n": None, "p": None} for _ in range(self.count)]
        column_index = {}
        flipped = {}
        flips = {}
        for finger in self.fingers:
            column = next(c for c in range(self.count) if solver.Value(self.at[finger.name, c]))
            columns[column][finger.kind] = finger
            column_index[finger.name] = column
            flipped[finger.name] = solver.Value(self.flip[finger.name])
            flips[finger.name] = (left_net(finger, flipped[finger.name]), right_net(finger, flipped[finger.name]))

        gaps = {}
        contacted = {}
        for kind in "np":
            for column in range(self.count - 1):
                left, right = columns[column][kind], columns[column + 1][kind]
                if left is None or right is None:
                    gaps[kind, column] = "open"
                elif solver.Value(self.shared[kind, column]):
                    gaps[kind, column] = "shared"
                    contacted[kind, column] = bool(solver.Value(self.shared_contacted[kind, column]))
                else:
                    gaps[kind, column] = "break"

        # pack tight, then centre in the sites
        spread = [bool(solver.Value(variable)) for variable in self.spread]
        xs, used = pack(columns, gaps, contacted, spread, rules, length, self.template)
        site = self.template.site
        width = max(-(-used // site), solver.Value(self.sites)) * site
        shift = (width - used) // 2 // 5 * 5
        xs = [x + shift for x in xs]
        placement = Placement(cell=self.schematic.name, width=width, gate_length=length, columns=columns,
                              xs=xs, flips=flips, gaps=gaps, contacted=contacted)
        placement.column_index = column_index
        placement.flipped = flipped
        placement.spread = spread
        return placement


def row_nets(schematic):
    """Each internal net that only one row's diffusion joins and no gate reads, with that row."""
    kinds, gates = {}, {device.gate for device in schematic.devices}
    for device in schematic.devices:
        for net in (device.drain, device.source):
            kinds.setdefault(net, set()).add(device.kind)
    return {net: kind.pop() for net, kind in kinds.items()
            if len(kind) == 1 and net not in schematic.ports and net not in gates}


def complementary(n, p, local):
    """An NMOS and a PMOS finger that are duals: one gate net, and each side of the NMOS facing a side of
    the PMOS on the same net, VSS facing VDD, or a node of its own row facing one of the other's."""
    if n.gate != p.gate:
        return False

    def facing(a, b):
        return a == b or (a, b) == ("VSS", "VDD") or (local.get(a) == "n" and local.get(b) == "p")
    return any(facing(n.source, first) and facing(n.drain, second)
               for first, second in ((p.source, p.drain), (p.drain, p.source)))


def complementary_pairs(schematic, rows):
    """The most NMOS and PMOS fingers that can be paired as duals (a largest bipartite matching)."""
    local = row_nets(schematic)
    partner = {}

    def augment(n, seen):
        for p in rows["p"]:
            if p.name in seen or not complementary(n, p, local):
                continue
            seen.add(p.name)
            if p.name not in partner or augment(partner[p.name], seen):
                partner[p.name] = n
                return True
        return False

    for n in rows["n"]:
        augment(n, set())
    return {(n.name, p) for p, n in partner.items()}


def pack(columns, gaps, contacted, spread, rules, length, template):
    """Gate centres packed as tight as the gaps allow, and the width that they use."""
    xs = [0]
    for column in range(len(columns) - 1):
        wide = spread[column]
        need = rule.spread_pitch(rules, length, "open") if wide else rule.uncontacted_pitch(rules, length)
        for kind in "np":
            if gaps[kind, column] == "shared" and contacted[kind, column]:
                need = max(need, rule.spread_pitch(rules, length, "contacted") if wide else rule.contacted_pitch(rules, length))
            elif gaps[kind, column] == "break":
                need = max(need, rule.spread_pitch(rules, length, "break") if wide else rule.break_pitch(rules, length))
        for kind in "np":
            last = max((c for c in range(column + 1) if columns[c][kind]), default=None)
            if last is not None and columns[column + 1][kind] and last < column:
                need = max(need, xs[last] + rule.break_pitch(rules, length) - xs[column])
        xs.append(xs[-1] + need)

    margins = {kind: rule.side_margin(rules, length, kind, template.psd_side) for kind in "np"}
    occupied = [(column, kind) for column, slot in enumerate(columns) for kind in "np" if slot[kind]]
    left = max(margins[kind] - xs[column] for column, kind in occupied)
    xs = [x + left for x in xs]
    return xs, max(xs[column] + margins[kind] for column, kind in occupied)


def left_net(finger, flipped):
    return finger.drain if flipped else finger.source


def right_net(finger, flipped):
    return finger.source if flipped else finger.drain


def same_finger(one, other):
    return (one.kind, one.gate, one.width) == (other.kind, other.gate, other.width) and \
        {one.source, one.drain} == {other.source, other.drain}


def signal_nets(schematic):
    return {net for net in schematic.nets if net not in SUPPLIES}


def input_nets(schematic):
    driven = set()
    for device in schematic.devices:
        driven.update((device.drain, device.source))
    return {port for port in schematic.signal_ports() if port not in driven}


def switching_nets(schematic):
    """The output and every internal node that toggles with an input."""
    return signal_nets(schematic) - input_nets(schematic)


def to_record(placement):
    """The placement as plain data, for the solution file."""
    return {
        "cell": placement.cell,
        "width": placement.width,
        "gate_length": placement.gate_length,
        "columns": [[slot[kind].name if slot[kind] else None for kind in "np"] for slot in placement.columns],
        "xs": placement.xs,
        "flips": {name: list(nets) for name, nets in sorted(placement.flips.items())},
        "gaps": [[kind, column, gap, placement.contacted.get((kind, column))] for (kind, column), gap in sorted(placement.gaps.items())],
        "spread": placement.spread,
    }


def from_record(record, schematic, template):
    fingers, _ = fingers_of(schematic, template)
    by_name = {finger.name: finger for finger in fingers}
    columns = [{"n": by_name.get(n), "p": by_name.get(p)} for n, p in record["columns"]]
    placement = Placement(cell=record["cell"], width=record["width"], gate_length=record["gate_length"],
                          columns=columns, xs=record["xs"],
                          flips={name: tuple(nets) for name, nets in record["flips"].items()},
                          gaps={(kind, column): gap for kind, column, gap, _ in record["gaps"]},
                          contacted={(kind, column): contacted for kind, column, gap, contacted in record["gaps"] if gap == "shared"})
    placement.spread = record["spread"]
    return placement

