import functools
import itertools
from pathlib import Path

from liberty.parser import parse_liberty

from .functions import CharacteriseError, evaluate, expression
from .files import read_text
from .rules import kit_root
from .views import CORNERS

KIT_FOLDER = "libs.ref/sg13g2_stdcell/lib"
PIN_KEYS = ("direction", "function", "three_state")


# LIBERTY
def read_liberty(path, error_class=CharacteriseError):
    path = Path(path)
    if not path.is_file():
        raise error_class(f"Liberty {path} is missing")
    try:
        return parse_liberty(read_text(path, error_class))
    except Exception as error:
        raise error_class(f"cannot read Liberty {path}: {str(error).splitlines()[0]}") from None


kit_library = functools.lru_cache(maxsize=None)(read_liberty)


def kit_liberty(corner):
    return kit_root() / KIT_FOLDER / f"sg13g2_stdcell_{CORNERS[corner][0]}.lib"


def text(value):
    return None if value is None else str(value).strip('"')


def liberty_pins(cell):
    return {text(name): {key: text(pin.get(key)) for key in PIN_KEYS}
            for pin in cell.get_groups("pin") for name in pin.args}


def our_pins(entry, ports):
    outputs, enables = entry["function"], entry.get("three_state", {})
    return {port: {"direction": "output", "function": outputs[port], "three_state": enables.get(port)}
            if port in outputs else {"direction": "input", "function": None, "three_state": None}
            for port in ports}


# FUNCTIONS COMPARED
def truth(function, inputs):
    tree = expression(function)
    return [evaluate(tree, dict(zip(inputs, values))) for values in itertools.product((0, 1), repeat=len(inputs))]


def difference(ours, theirs):
    """How a kit cell's pins differ from ours, or None where pins, directions and functions all agree."""
    if sorted(ours) != sorted(theirs):
        return f"has pins {', '.join(sorted(theirs))} against {', '.join(sorted(ours))}"
    for pin, mine in ours.items():
        if theirs[pin]["direction"] != mine["direction"]:
            return f"has {pin} as {theirs[pin]['direction']}"
    inputs = sorted(pin for pin, mine in ours.items() if mine["direction"] == "input")
    for pin, mine in ours.items():
        for key in ("function", "three_state"):
            if (mine[key] is None) != (theirs[pin][key] is None):
                return f"{'has' if mine[key] is None else 'lacks'} a {key} on {pin}"
            if mine[key] is not None and truth(mine[key], inputs) != truth(theirs[pin][key], inputs):
                return f"has the {key} {theirs[pin][key]} on {pin}"
    return None


# FOOTPRINTS
def footprint(name, entry, ports, path, source="cells/cells.toml"):
    """The cell_footprint of a slice: its neighbour's in the kit's Liberty at PATH, or its own."""
    where = f"{source}, {name}"
    kit = kit_library(str(path))
    ours = our_pins(entry, ports)
    own = entry.get("footprint")
    if own is not None:
        if not isinstance(own, str) or not own.isidentifier():
            raise CharacteriseError(f"{where}: footprint {own!r} is no name")
        for cell in kit.get_groups("cell"):
            if text(cell.get("cell_footprint")) == own:
                raise CharacteriseError(f"{where}: footprint {own} is that of {cell.args[0]} in {path}")
            if sorted(liberty_pins(cell)) == sorted(ours) and compared(where, cell, ours, path) is None:
                raise CharacteriseError(f"{where}: {cell.args[0]} in {path} has the same pins and function, "
                                        f"so its footprint is taken and {own} is refused")
        return own

    neighbour = entry["neighbour"]
    found = kit.get_groups("cell", neighbour)
    if len(found) != 1:
        raise CharacteriseError(f"{where}: {path} has {len(found) or 'no'} cell {neighbour}")
    reason = compared(where, found[0], ours, path)
    if reason:
        raise CharacteriseError(f"{where}: {neighbour} in {path} {reason}, so its footprint is refused; "
                                "give the slice a footprint of its own")
    taken = text(found[0].get("cell_footprint"))
    if not taken:
        raise CharacteriseError(f"{where}: {neighbour} in {path} has no cell_footprint")
    return taken


def compared(where, cell, ours, path):
    try:
        return difference(ours, liberty_pins(cell))
    except CharacteriseError as error:
        raise CharacteriseError(f"{where}: {cell.args[0]} in {path}: {error}") from None


# WRITTEN LIBERTY
def liberty_faults(path):
    """Every cell of a Liberty file without a footprint, and every output whose max_capacitance is missing
    or is not the last load of each of its delay tables."""
    library = read_liberty(path)
    cells = library.get_groups("cell")
    if not cells:
        raise CharacteriseError(f"Liberty {path} has no cell")
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    faults = []
    for cell in cells:
        name = text(cell.args[0])
        if not text(cell.get("cell_footprint")):
            faults.append(f"{name} has no cell_footprint")
        for pin in cell.get_groups("pin"):
            if text(pin.get("direction")) != "output":
                continue
            where = f"{name} pin {text(pin.args[0])}"
            limit = pin.get("max_capacitance")
            if limit is None:
                faults.append(f"{where} has no max_capacitance")
                continue
            try:
                limit = float(text(limit))
            except ValueError:
                raise CharacteriseError(f"Liberty {path}: {where} has max_capacitance {limit}, which is no number") from None
            ends = last_loads(pin, templates, where)
            if not ends:
                faults.append(f"{where} has no delay table")
            for table, load in ends.items():
                if abs(limit - load) > 1e-9:
                    faults.append(f"{where} has max_capacitance {limit:g}, but its {table} ends at {load:g} pF")
    return faults


def last_loads(pin, templates, where):
    """The last load of each delay table of a pin, by table."""
    ends = {}
    for number, timing in enumerate(pin.get_groups("timing")):
        for table in timing.groups:
            # a table's own index overrides its template's
            source = table if table.get("index_2") is not None else templates.get(text(table.args[0]) if table.args else None)
            if source is None:
                raise CharacteriseError(f"{where}: {table.group_name} names no template of the file")
            try:
                loads = [float(value) for value in source.get_array("index_2")[0]]
            except (KeyError, ValueError, IndexError):
                raise CharacteriseError(f"{where}: the index_2 of {table.group_name} cannot be read") from None
            ends[f"{table.group_name} of timing {number + 1}"] = loads[-1]
    return ends
