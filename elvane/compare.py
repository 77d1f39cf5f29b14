import functools
import itertools
import re
import statistics
from pathlib import Path

from . import files, results
from .characterise import characterise
from .extraction import ExtractionError, extract
from .functions import KIT_LIBERTY, CharacteriseError, evaluate, expression, kit_index
from .footprint import read_liberty
from .liberty import table_value
from .rules import kit_cell_size, kit_root
from .views import CORNERS, lef_size

COMMAND = "make compare"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
MIDDLE = (0.174, 0.039)           # ns and pF, the point named on the page
ROUNDING = 1e-7                   # pF, how far a load may miss an end of an index written to six digits
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


class CompareError(Exception):
    pass


# LIBERTY
@functools.lru_cache(maxsize=None)
def library(path):
    return read_liberty(path, CompareError)


def liberty_cell(path, cell):
    found = library(str(path)).get_groups("cell", cell)
    if len(found) != 1:
        raise CompareError(f"Liberty {path} has {len(found) or 'no'} cell {cell}")
    return found[0]


def text(value):
    return str(value).strip('"')


def table_of(group, where):
    """A Liberty table group as (slews, loads, rows)."""
    try:
        slews = [float(value) for value in group.get_array("index_1")[0]]
        loads = [float(value) for value in group.get_array("index_2")[0]]
        rows = [[float(value) for value in row] for row in group.get_array("values")]
    except (KeyError, ValueError, IndexError):
        raise CompareError(f"{where}: the table lacks its index or values") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CompareError(f"{where}: the table's values do not fill a {len(slews)} by {len(loads)} index")
    return slews, loads, rows


# KIT CELLS
def kit_liberty(corner, root=None):
    suffix = CORNERS[corner][0]
    return (Path(root) if root else kit_root()) / KIT_LIBERTY.replace("typ_1p20V_25C", suffix)


def kit_entry(cell, path):
    """Functions and enables of a kit cell, as its Liberty gives them."""
    group = liberty_cell(path, cell)
    entry = {"function": {}, "three_state": {}}
    for pin in group.get_groups("pin"):
        name = text(pin.args[0])
        if pin.get("function") is not None:
            entry["function"][name] = text(pin["function"])
        if pin.get("three_state") is not None:
            entry["three_state"][name] = text(pin["three_state"])
    if not entry["function"]:
        raise CompareError(f"{path}: {cell} has no output with a function")
    if not entry["three_state"]:
        del entry["three_state"]
    return entry


def kit_schematic(cell, out):
    """The kit's own subcircuit of a cell, taken out of its CDL."""
    path = kit_root() / KIT_CDL
    if not path.is_file():
        raise CompareError(f"the kit's netlist {path} is missing")
    match = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS\b", files.read_text(path, CompareError), re.S | re.M | re.I)
    if not match:
        raise CompareError(f"{path} has no subcircuit {cell}")
    target = Path(out) / "schematic" / f"{cell}.spice"
    files.make_folder(target.parent)
    files.write_text(target, match.group(0) + "\n")
    return target


def neighbours(table):
    return sorted({entry["neighbour"] for entry in table.values()})


def shared_load(table, cell):
    """The largest load of the slices beside a kit cell, so that both are characterised on one index."""
    loads = {entry.get("max_load") for entry in table.values() if entry["neighbour"] == cell}
    if len(loads) > 1:
        raise CompareError(f"the slices beside {cell} are characterised to different largest loads "
                           f"({', '.join(str(load) for load in sorted(loads, key=str))})")
    load = loads.pop()
    return {} if load is None else {"max_load": load}


def run(table, root=".", workers=None):
    """Every kit neighbour extracted by signoff and characterised by our own characteriser."""
    root = Path(root)
    out = root / "build" / "compare"
    cells = neighbours(table)
    try:
        extract(cells, root)
    except ExtractionError as error:
        raise CompareError(str(error)) from None
    entries = {cell: {**kit_entry(cell, kit_liberty("tt")), **shared_load(table, cell)} for cell in cells}
    schematics = {cell: kit_schematic(cell, out) for cell in cells}
    try:
        return characterise(entries, cells, list(CORNERS), root, out / "char", workers, schematics,
                            source="the kit's Liberty")
    except CharacteriseError as error:
        raise CompareError(str(error)) from None


# FIGURES
def figures(folder, cell, corner, role):
    """A cell's characterised figures at a corner; missing or cut short, it fails naming both."""
    hint = f"run {COMMAND if role == 'kit' else 'make lib'}"
    try:
        return results.read_figures(Path(folder) / corner / f"{cell}.json", CompareError, hint)
    except CompareError as error:
        raise CompareError(f"{role} {cell} at {corner}: {error}") from None


def summary(values, where):
    """Median, least and greatest of some ratios."""
    if not values:
        raise CompareError(f"{where}: nothing to compare")
    return statistics.median(values), min(values), max(values)


def ratio(ours, theirs, where):
    if theirs <= 0 or ours <= 0:
        raise CompareError(f"{where}: {ours:.4g} against {theirs:.4g}, and a ratio needs two positive values")
    return ours / theirs


def ratios(ours, theirs, where):
    """Point by point ratios of two tables of one shape; None where a value is zero or negative, as a
    delay can be when a slow enable edge lets the output cross first."""
    if len(ours) != len(theirs) or any(len(a) != len(b) for a, b in zip(ours, theirs)):
        raise CompareError(f"{where}: the tables differ in shape")
    return [[a / b if a > 0 and b > 0 else None for a, b in zip(row_a, row_b)] for row_a, row_b in zip(ours, theirs)]


def spread(grid, where):
    """Median, least and greatest of a grid of ratios, and how many points had none."""
    values = [value for row in grid for value in row if value is not None]
    return summary(values, where), sum(len(row) for row in grid) - len(values)


def middle(data, grid, where):
    value = point(data, grid, where)
    if value is None:
        raise CompareError(f"{where}: a delay at the middle point is zero or negative")
    return value


def point(data, table, where, at=MIDDLE):
    """A table's value at an index point."""
    slew, load = at
    try:
        i, j = data["index_1"].index(slew), data["index_2"].index(load)
    except ValueError:
        raise CompareError(f"{where}: {slew} ns and {load} pF are not points of the index") from None
    return table[i][j]


def side_states(when, pin, inputs, where):
    """The side states where a when holds, as a frozen set; every state for no when."""
    sides = [other for other in inputs if other != pin]
    tree = expression(when) if when else None
    states = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, values))
        try:
            if tree is None or evaluate(tree, state):
                states.append(tuple(sorted(state.items())))
        except CharacteriseError as error:
            raise CompareError(f"{where}: {error}") from None
    return frozenset(states)


def arc_key(entry, inputs, where):
    return entry["pin"], entry.get("kind", "combinational"), side_states(entry.get("when", ""), entry["pin"], inputs, where)


def inputs_of(data):
    outputs = {entry["output"] for entry in data["timing"]}
    return sorted(pin for pin in data["pins"] if pin not in outputs)


def paired(ours, theirs, group, where):
    """Arcs (or power groups) of two cells paired by pin, kind and the states where they hold."""
    input_ours, input_theirs = inputs_of(ours), inputs_of(theirs)
    if input_ours != input_theirs:
        raise CompareError(f"{where}: inputs {', '.join(input_ours)} against {', '.join(input_theirs)}")
    keyed = {}
    for side, data in (("ours", ours), ("theirs", theirs)):
        for entry in data[group]:
            key = arc_key(entry, input_ours, where)
            if (side, key) in keyed:
                raise CompareError(f"{where}: two {group} entries of {entry['pin']} hold in the same states")
            keyed[side, key] = entry
    keys = [key for side, key in keyed if side == "ours"]
    unmatched = [key for side, key in keyed if (("theirs" if side == "ours" else "ours"), key) not in keyed]
    if unmatched:
        pin, kind, _ = unmatched[0]
        raise CompareError(f"{where}: the {kind} {group} entry of {pin} has no partner")
    return [(keyed["ours", key], keyed["theirs", key]) for key in keys]


def label(entry):
    kind = entry.get("kind", "combinational")
    text = f"{entry['pin']} to {entry['output']}"
    if kind != "combinational":
        text += ", " + kind.replace("three_state_", "")
    if entry.get("when"):
        text += f" when {entry['when']}"
    return text


def arc_rows(ours, theirs, where):
    """Each arc's delay and transition ratios: middle point, median, least and greatest."""
    rows = []
    for mine, kit in paired(ours, theirs, "timing", where):
        for table in DELAYS:
            if mine.get("kind") == "three_state_disable" and table.endswith("transition"):
                continue
            if table not in mine or table not in kit:
                if (table in mine) != (table in kit):
                    raise CompareError(f"{where}: {label(mine)} has {table} on one side only")
                continue
            at = f"{where}, {label(mine)}, {table}"
            grid = ratios(mine[table], kit[table], at)
            values, left_out = spread(grid, at)
            rows.append({"arc": label(mine), "table": table, "middle": middle(ours, grid, at),
                         "summary": values, "left_out": left_out})
    return rows


def energy_rows(ours, theirs, where):
    rows = []
    for mine, kit in paired(ours, theirs, "internal_power", where):
        for table in ENERGIES:
            if table not in mine or table not in kit:
                if (table in mine) != (table in kit):
                    raise CompareError(f"{where}: {label(mine)} has {table} on one side only")
                continue
            at = f"{where}, {label(mine)}, {table}"
            rows.append({"arc": label(mine), "table": table, "ours": point(ours, mine[table], at),
                         "theirs": point(theirs, kit[table], at),
                         "median": statistics.median(ratio(a, b, at) for row_a, row_b in zip(mine[table], kit[table])
                                                     for a, b in zip(row_a, row_b))})
    return rows


def leakage_rows(ours, theirs, where):
    """Leakage in each input state, paired by the state itself."""
    def states(data):
        found = {}
        for item in data["leakage"]:
            key = frozenset(side_states(item["when"], None, inputs_of(data), where))
            if len(key) != 1:
                raise CompareError(f"{where}: leakage when {item['when']!r} names no single input state")
            found[next(iter(key))] = item["value"]
        return found
    mine, kit = states(ours), states(theirs)
    if set(mine) != set(kit):
        raise CompareError(f"{where}: the leakage states differ")
    rows = [{"state": "&".join(pin if value else f"!{pin}" for pin, value in key), "ours": mine[key],
             "theirs": kit[key], "ratio": ratio(mine[key], kit[key], where)} for key in sorted(mine)]
    return rows


# EQUAL INPUT CAPACITANCE
def along_load(table, slews, loads, slew, load, where):
    """A table read at one index slew and any load inside the index, linear between points."""
    if slew not in slews:
        raise CompareError(f"{where}: {slew} ns is no point of the index")
    # the kit writes its index to six digits, so a load that it offsets may miss an end by that much
    if loads[0] - ROUNDING <= load < loads[0]:
        load = loads[0]
    if loads[-1] < load <= loads[-1] + ROUNDING:
        load = loads[-1]
    if not loads[0] <= load <= loads[-1]:
        raise CompareError(f"{where}: {load:.6g} pF lies outside the index, {loads[0]} to {loads[-1]} pF")
    return table_value(table, slews, loads, slew, load)


def equal_effort_rows(ours, theirs, where):
    """Delay ratios where each cell drives the same multiple of its own input pin's capacitance.

    The kit's cell takes each load of the index, and ours the same multiple of its own pin, read
    between index points. Points where ours would fall outside the index are left out."""
    rows = []
    slew = MIDDLE[0]
    for mine, kit in paired(ours, theirs, "timing", where):
        if mine.get("kind") == "three_state_disable":
            continue
        pin = mine["pin"]
        scale = ratio(ours["pins"][pin]["capacitance"], theirs["pins"][pin]["capacitance"], f"{where}, {pin}")
        for table in ("cell_rise", "cell_fall"):
            if table not in mine:
                continue
            at = f"{where}, {label(mine)}, {table} at equal input capacitance"
            values, middle = [], None
            for load in theirs["index_2"]:
                scaled = load * scale
                if not ours["index_2"][0] <= scaled <= ours["index_2"][-1]:
                    continue
                value = ratio(along_load(mine[table], ours["index_1"], ours["index_2"], slew, scaled, at),
                              along_load(kit[table], theirs["index_1"], theirs["index_2"], slew, load, at), at)
                values.append(value)
                if load == MIDDLE[1]:
                    middle = value
            if middle is None:
                raise CompareError(f"{at}: the middle load scales to {MIDDLE[1] * scale:.4g} pF, outside the index")
            rows.append({"arc": label(mine), "table": table, "scale": scale, "middle": middle,
                         "summary": summary(values, at)})
    return rows


# THE KIT'S LIBERTY
def liberty_figures(cell, corner, root=None):
    """A kit cell's timing, input capacitance and leakage as its Liberty gives them, on the same keys as ours.

    Tables keep their own index, with the output's rise and fall capacitance that some of them add."""
    path = kit_liberty(corner, root)
    group = liberty_cell(path, cell)
    where = f"{path}, {cell}"

    def number(owner, key):
        value = owner.get(key)
        if value is None:
            raise CompareError(f"{where}: no {key}")
        try:
            return float(value)
        except (TypeError, ValueError):
            raise CompareError(f"{where}: {key} is {value!r}, no number") from None

    timing, pins, offsets = [], {}, {}
    for pin in group.get_groups("pin"):
        name = text(pin.args[0])
        if text(pin.get("direction")) == "input":
            pins[name] = {"capacitance": number(pin, "capacitance")}
            continue
        for arc in pin.get_groups("timing"):
            kind = re.sub(r"_(rise|fall)$", "", text(arc.get("timing_type") or "combinational"))
            entry = {"output": name, "pin": text(arc["related_pin"]), "kind": kind,
                     "when": text(arc.get("when") or "")}
            for table in DELAYS:
                found = arc.get_groups(table)
                if found:
                    slews, loads, rows = table_of(found[0], f"{where}, {entry['pin']} {table}")
                    entry[table] = {"index_1": slews, "index_2": loads, "values": rows}
            same = next((item for item in timing if all(item[key] == entry[key] for key in ("output", "pin", "kind", "when"))),
                        None)
            if same:
                same.update({key: value for key, value in entry.items() if key in DELAYS})
            else:
                timing.append(entry)
        offsets = {way: number(pin, f"{way}_capacitance") if pin.get(f"{way}_capacitance") is not None else 0.0
                   for way in ("rise", "fall")}
    return {"timing": timing, "pins": pins, "offsets": offsets,
            "cell_leakage_power": number(group, "cell_leakage_power"), "area": number(group, "area")}


def liberty_at(entry, table, index, offsets, where):
    """A kit Liberty table read on our index. A table whose loads begin above the template's is read at
    our load plus the output's own capacitance, as the kit indexes it; it returns the grid and whether
    it was interpolated."""
    found = entry[table]
    slews, loads = index
    if found["index_1"] != slews:
        raise CompareError(f"{where}: the slew index differs from ours")
    if found["index_2"] == loads:
        return found["values"], False
    added = offsets["rise" if "rise" in table else "fall"]
    grid = [[along_load(found["values"], slews, found["index_2"], slew, load + added, where) for load in loads]
            for slew in slews]
    return grid, True


def liberty_rows(ours, kit, liberty, where):
    """The kit's Liberty at the middle point beside its extracted netlist, and ours beside both."""
    rows, interpolated, absent = [], False, []
    index = (kit["index_1"], kit["index_2"])
    extracted = {arc_key(entry, inputs_of(kit), where): entry for entry in kit["timing"]}
    mine = {arc_key(entry, inputs_of(ours), where): entry for entry in ours["timing"]}
    listed = {arc_key(entry, sorted(liberty["pins"]), where) for entry in liberty["timing"]}
    absent += [(label(entry), "timing group") for key, entry in extracted.items() if key not in listed]
    for entry in liberty["timing"]:
        key = arc_key(entry, sorted(liberty["pins"]), where)
        if key not in extracted:
            raise CompareError(f"{where}: the Liberty arc {label(entry)} was not characterised")
        for table in DELAYS:
            if entry["kind"] == "three_state_disable" and table.endswith("transition"):
                continue
            if table not in entry and table in extracted[key]:
                absent.append((label(entry), table))
            if table not in entry or table not in extracted[key]:
                continue
            at = f"{where}, Liberty {label(entry)}, {table}"
            grid, moved = liberty_at(entry, table, index, liberty["offsets"], at)
            interpolated |= moved
            simulated = extracted[key][table]
            values, left_out = spread(ratios(grid, simulated, at), at)
            row = {"arc": label(entry), "table": table, "liberty": point(kit, grid, at),
                   "extracted": point(kit, simulated, at), "spread": values, "left_out": left_out}
            row["difference"] = row["liberty"] / row["extracted"]
            if key in mine and table in mine[key]:
                ours_value = point(ours, mine[key][table], at)
                row["ours_over_liberty"] = ratio(ours_value, row["liberty"], at)
                row["ours_over_extracted"] = ratio(ours_value, row["extracted"], at)
            rows.append(row)
    return rows, interpolated, absent


# PAGE
CORNER_NAMES = tuple(CORNERS)


def fixed(value, digits=3):
    return f"{value:.{digits}f}"


def spread_text(values):
    median, least, greatest = values
    return fixed(median), f"{fixed(least)} to {fixed(greatest)}"


def slice_area(name, root):
    width, height = lef_size(Path(root) / "lef" / f"{name}.lef")
    return width * height


def kit_area(cell):
    width, height = kit_cell_size(cell)
    return width * height / 1e6


def on_kit_index(data, where):
    """Figures cut to the kit's own index. A bus driver characterised past the kit's last load then
    compares point for point, and the kit's Liberty, which ends there, can be read on every point."""
    slews, loads = kit_index()
    if data["index_1"] != slews or data["index_2"][:len(loads)] != loads:
        raise CompareError(f"{where}: the figures do not begin with the kit's index")
    if len(data["index_2"]) == len(loads):
        return data

    def cut(table):
        return [row[:len(loads)] for row in table]
    return {**data, "index_2": loads,
            "timing": [{key: cut(value) if key in DELAYS else value for key, value in arc.items()}
                       for arc in data["timing"]],
            "internal_power": [{key: cut(value) if key in ("rise_power", "fall_power") else value
                                for key, value in arc.items()} for arc in data["internal_power"]]}


def comparison(table, root="."):
    """Every figure of the page, read and checked before anything is written."""
    root = Path(root)
    result = {}
    for name, entry in table.items():
        neighbour = entry["neighbour"]
        corners = {}
        for corner in CORNER_NAMES:
            where = f"{name} against {neighbour} at {corner}"
            ours = on_kit_index(figures(root / "build" / "char", name, corner, "slice"), where)
            kit = on_kit_index(figures(root / "build" / "compare" / "char", neighbour, corner, "kit"), where)
            if ours["index_1"] != kit["index_1"] or ours["index_2"] != kit["index_2"]:
                raise CompareError(f"{where}: the two cells were characterised on different indexes")
            pins = {}
            for pin in ours["pins"]:
                if pin not in kit["pins"]:
                    raise CompareError(f"{where}: the kit cell has no pin {pin}")
                pins[pin] = (ours["pins"][pin]["capacitance"], kit["pins"][pin]["capacitance"])
            liberty = liberty_figures(neighbour, corner)
            second, interpolated, absent = liberty_rows(ours, kit, liberty, f"{neighbour} at {corner}")
            corners[corner] = {
                "arcs": arc_rows(ours, kit, where), "energy": energy_rows(ours, kit, where),
                "leakage": leakage_rows(ours, kit, where), "pins": pins,
                "effort": equal_effort_rows(ours, kit, where),
                "mean_leakage": (ours["cell_leakage_power"], kit["cell_leakage_power"]),
                "liberty": second, "interpolated": interpolated, "absent": absent, "offsets": liberty["offsets"],
                "liberty_leakage": (liberty["cell_leakage_power"], kit["cell_leakage_power"]),
                "liberty_pins": {pin: (liberty["pins"][pin]["capacitance"], kit["pins"][pin]["capacitance"])
                                 for pin in liberty["pins"]},
            }
        result[name] = {"neighbour": neighbour, "area": (slice_area(name, root), kit_area(neighbour)),
                        "corners": corners}
    return result


def corner_header(first, per_corner):
    columns = [f"{corner} {label}" for corner in CORNER_NAMES for label in per_corner]
    return [f"| {' | '.join(first)} | {' | '.join(columns)} |", "|" + "---|" * (len(first) + len(columns))]


def rows_by_key(corners, group, key):
    """The rows of one group at every corner, in the order of the first corner."""
    order = [key(row) for row in corners[CORNER_NAMES[0]][group]]
    found = {corner: {key(row): row for row in corners[corner][group]} for corner in CORNER_NAMES}
    for corner in CORNER_NAMES:
        if set(found[corner]) != set(order):
            raise CompareError(f"the {group} rows differ between {CORNER_NAMES[0]} and {corner}")
    return [(item, [found[corner][item] for corner in CORNER_NAMES]) for item in order]


def left_out_lines(corners, group):
    """A sentence for each table whose range leaves points out."""
    lines = []
    for corner in CORNER_NAMES:
        for row in corners[corner][group]:
            if row["left_out"]:
                lines.append(f"- {row['arc']}, {row['table']} at {corner}: {row['left_out']} of the 49 points are left "
                             "out of the median and range, because a delay there is zero or negative.")
    return [""] + lines if lines else []


def page(table, root=".", made_at=None):
    from .report import commit
    data = comparison(table, root)
    made_at = made_at or commit(root)
    seconds = sum(figures(Path(root) / "build" / "compare" / "char", cell, corner, "kit")["cpu_seconds"]
                  for cell in neighbours(table) for corner in CORNER_NAMES)
    lines = overview_lines(data, made_at, seconds)
    for name, item in data.items():
        corners = item["corners"]
        lines += [f"## {name} against {item['neighbour']}", ""]
        lines += delay_lines(corners)
        lines += capacitance_lines(name, corners)
        lines += leakage_lines(name, corners)
        lines += energy_lines(corners)
        lines += effort_lines(corners)
    lines += second_source_lines(data)
    return "\n".join(lines)


def overview_lines(data, made_at, seconds):
    slew, load = MIDDLE
    lines = [
        "# Comparison with the kit",
        "",
        f"Generated by `{COMMAND}` from build/char (our slices, written by `make lib`), build/compare/char (the kit",
        f"neighbours) and the kit's Liberty files; do not edit. The runs were made at commit {made_at}, and",
        f"the kit neighbours took {seconds:.0f} s of ngspice CPU time at the three corners.",
        "",
        "Each kit neighbour is extracted with `signoff extract`, as our slices are, and simulated by our own",
        "characteriser with the same index, thresholds, straight input ramp and definitions, so both sides come",
        "from one simulator on one kind of netlist. Ratios are elvane over kit, so a ratio below 1 means that",
        "our slice is smaller, faster or draws less. Delay and transition ratios are given at the middle point",
        f"({slew} ns input transition, {load} pF load) and as the median, least and greatest over the 49 points",
        "of the index. Arcs are paired by input pin and by the side states in which they hold, and each",
        "table is set beside the table of the same name, so cell_rise compares two rising outputs.",
        "",
        "elv_muxi2_1 inverts and the kit has no inverting 2:1 mux, so it is set beside sg13g2_mux2_1. Its",
        "rising output is therefore compared with a rising output that the opposite input edge causes.",
        "",
        "| slice | kit neighbour | area (um2) | its area (um2) | area ratio | "
        + " | ".join(f"median delay ratio {corner}" for corner in CORNER_NAMES) + " |",
        "|---|---|---|---|---|" + "---|" * len(CORNER_NAMES),
    ]
    for name, item in data.items():
        ours_area, kit_area_ = item["area"]
        medians = []
        for corner in CORNER_NAMES:
            delays = [row["summary"][0] for row in item["corners"][corner]["arcs"] if row["table"].startswith("cell_")]
            medians.append(fixed(statistics.median(delays)))
        lines.append(f"| {name} | {item['neighbour']} | {ours_area:.4f} | {kit_area_:.4f} | "
                     f"{fixed(ratio(ours_area, kit_area_, name))} | " + " | ".join(medians) + " |")
    return lines + ["", "The median delay ratio is the median over a slice's arcs of each delay table's own median.", ""]


def delay_lines(corners):
    lines = ["### Delay and transition", ""]
    lines += corner_header(["arc", "table"], ("middle", "median", "range"))
    for (arc, table_name), rows in rows_by_key(corners, "arcs", lambda row: (row["arc"], row["table"])):
        cells = []
        for row in rows:
            cells += [fixed(row["middle"]), *spread_text(row["summary"])]
        lines.append(f"| {arc} | {table_name} | " + " | ".join(cells) + " |")
    return lines + left_out_lines(corners, "arcs")


def capacitance_lines(name, corners):
    lines = ["", "### Input capacitance (fF)", ""]
    lines += corner_header(["pin"], ("elvane", "kit", "ratio"))
    for pin in corners[CORNER_NAMES[0]]["pins"]:
        cells = []
        for corner in CORNER_NAMES:
            mine, kit = corners[corner]["pins"][pin]
            cells += [fixed(mine * 1000, 2), fixed(kit * 1000, 2), fixed(ratio(mine, kit, f"{name} {pin} at {corner}"))]
        lines.append(f"| {pin} | " + " | ".join(cells) + " |")
    return lines


def leakage_lines(name, corners):
    lines = ["", "### Leakage (pW)", ""]
    lines += corner_header(["input state"], ("elvane", "kit", "ratio"))
    for state, rows in rows_by_key(corners, "leakage", lambda row: row["state"]):
        cells = []
        for row in rows:
            cells += [fixed(row["ours"], 1), fixed(row["theirs"], 1), fixed(row["ratio"])]
        lines.append(f"| {state} | " + " | ".join(cells) + " |")
    cells = []
    for corner in CORNER_NAMES:
        mine, kit = corners[corner]["mean_leakage"]
        cells += [fixed(mine, 1), fixed(kit, 1), fixed(ratio(mine, kit, f"{name} at {corner}"))]
    return lines + ["| mean | " + " | ".join(cells) + " |"]


def energy_lines(corners):
    lines = ["", "### Energy per transition (fJ at the middle point)", ""]
    lines += corner_header(["arc", "table"], ("elvane", "kit", "median ratio"))
    for (arc, table_name), rows in rows_by_key(corners, "energy", lambda row: (row["arc"], row["table"])):
        cells = []
        for row in rows:
            cells += [fixed(row["ours"] * 1000, 2), fixed(row["theirs"] * 1000, 2), fixed(row["median"])]
        lines.append(f"| {arc} | {table_name} | " + " | ".join(cells) + " |")
    return lines


def effort_lines(corners):
    slew, load = MIDDLE
    lines = ["", "### Delay at equal input capacitance", "",
             "Here the kit's cell drives each load of the index and ours the same multiple of its own pin's",
             f"capacitance, read between index points at {slew} ns. The middle column is at the kit's {load} pF.",
             "Loads that would fall outside our index are left out of the median and range.", ""]
    lines += corner_header(["arc", "table"], ("pin ratio", "middle", "median", "range"))
    for (arc, table_name), rows in rows_by_key(corners, "effort", lambda row: (row["arc"], row["table"])):
        cells = []
        for row in rows:
            cells += [fixed(row["scale"]), fixed(row["middle"]), *spread_text(row["summary"])]
        lines.append(f"| {arc} | {table_name} | " + " | ".join(cells) + " |")
    return lines + [""]


def second_source_lines(data):
    lines = [
        "## The kit's Liberty as a second source",
        "",
        "The kit's own Liberty files are set beside the simulation of its extracted netlists at the middle",
        "point. A comparison read from the two Liberty files differs from the one above by the kit's column",
        "\"Liberty over extracted\", because our Liberty is the characterisation above.",
        "",
    ]
    lines += offset_lines(data)
    seen = set()
    for name, item in data.items():
        cell = item["neighbour"]
        if cell not in seen:
            seen.add(cell)
            lines += kit_liberty_lines(cell, item["corners"])
        lines += liberty_ratio_lines(name, cell, item["corners"])
    return lines


def offset_lines(data):
    moved = sorted({item["neighbour"] for item in data.values()
                    for corner in CORNER_NAMES if item["corners"][corner]["interpolated"]})
    if not moved:
        return []
    lines = ["The tables of " + ", ".join(moved) + " are indexed at the load plus the output's own capacitance.",
             "They are read at our load plus that capacitance, linearly between their index points:", "",
             "| kit cell | corner | added on rising tables (fF) | added on falling tables (fF) |", "|---|---|---|---|"]
    for cell in moved:
        item = next(item for item in data.values() if item["neighbour"] == cell)
        for corner in CORNER_NAMES:
            offsets = item["corners"][corner]["offsets"]
            lines.append(f"| {cell} | {corner} | {fixed(offsets['rise'] * 1000, 2)} | {fixed(offsets['fall'] * 1000, 2)} |")
    return lines + [""]


def kit_liberty_lines(cell, corners):
    lines = [f"### {cell}", ""]
    lines += ["| arc | table | corner | Liberty (ns) | extracted (ns) | Liberty over extracted | "
              "its median and range over the index |", "|---|---|---|---|---|---|---|"]
    for corner in CORNER_NAMES:
        for row in corners[corner]["liberty"]:
            median, span = spread_text(row["spread"])
            lines.append(f"| {row['arc']} | {row['table']} | {corner} | {row['liberty']:.4f} | "
                         f"{row['extracted']:.4f} | {fixed(row['difference'])} | {median}, {span} |")
    lines += left_out_lines(corners, "liberty")
    absent = {}
    for corner in CORNER_NAMES:
        for arc, table in corners[corner]["absent"]:
            absent.setdefault((arc, table), []).append(corner)
    if absent:
        lines += [""] + [f"- The kit's Liberty has no {table} for {arc} (at {', '.join(found)})."
                         for (arc, table), found in absent.items()]
    lines += ["", "| figure | corner | Liberty | extracted | Liberty over extracted |", "|---|---|---|---|---|"]
    for corner in CORNER_NAMES:
        listed, simulated = corners[corner]["liberty_leakage"]
        lines.append(f"| mean leakage (pW) | {corner} | {listed:.1f} | {simulated:.1f} | "
                     f"{fixed(ratio(listed, simulated, f'{cell} at {corner}'))} |")
        for pin, (listed, simulated) in corners[corner]["liberty_pins"].items():
            lines.append(f"| {pin} capacitance (fF) | {corner} | {listed * 1000:.2f} | {simulated * 1000:.2f} | "
                         f"{fixed(ratio(listed, simulated, f'{cell} {pin} at {corner}'))} |")
    return lines + [""]


def liberty_ratio_lines(name, cell, corners):
    lines = [f"{name} over {cell} at the middle point, read from the two Liberty files and from the two",
             "simulations:", "",
             "| arc | table | corner | from Liberty | from the extracted netlists |", "|---|---|---|---|---|"]
    for corner in CORNER_NAMES:
        for row in corners[corner]["liberty"]:
            if "ours_over_liberty" in row:
                lines.append(f"| {row['arc']} | {row['table']} | {corner} | {fixed(row['ours_over_liberty'])} | "
                             f"{fixed(row['ours_over_extracted'])} |")
    return lines + [""]
