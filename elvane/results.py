import math
import sys
from dataclasses import dataclass

from .files import read_json


# SHAPES
@dataclass(frozen=True)
class Number:
    least: float = -math.inf
    whole: bool = False


@dataclass(frozen=True)
class Text:
    choices: tuple = ()


@dataclass(frozen=True)
class Flag:
    pass


@dataclass(frozen=True)
class Many:
    item: object
    length: int = None


@dataclass(frozen=True)
class Record:
    fields: dict
    optional: frozenset = frozenset()
    closed: bool = True           # an open record lets keys pass that it does not name


@dataclass(frozen=True)
class Maybe:
    shape: object                 # or null


@dataclass(frozen=True)
class Mapping:
    value: object


@dataclass(frozen=True)
class Either:
    choices: tuple                # (key, record): the record of the first key that the object has
    otherwise: object


@dataclass(frozen=True)
class ByValue:
    key: str
    choices: dict                 # the key's value -> record
    otherwise: object


class Refused(Exception):
    def __init__(self, where, reason):
        super().__init__(f"{where}: {reason}" if where else reason)
        self.where = where


def kind(value):
    return {bool: "true or false", int: "a number", float: "a number", str: "a string", list: "a list",
            dict: "an object", type(None): "null"}.get(type(value), type(value).__name__)


def check(value, shape, where=""):
    """Value held to shape; the first fault raises Refused, naming the key path."""
    if isinstance(shape, Number):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise Refused(where, f"is {kind(value)}, not a number")
        if isinstance(value, float) and not math.isfinite(value):
            raise Refused(where, f"is {value}, not a finite number")
        # JSON reads a long run of digits as an int that no float can hold
        if isinstance(value, int) and abs(value) > sys.float_info.max:
            raise Refused(where, f"has {len(str(abs(value)))} digits, past the largest float")
        if shape.whole and not isinstance(value, int):
            raise Refused(where, f"is {value}, not a whole number")
        if value < shape.least:
            raise Refused(where, f"is {value:g}, below {shape.least:g}")
    elif isinstance(shape, Text):
        if not isinstance(value, str):
            raise Refused(where, f"is {kind(value)}, not a string")
        if shape.choices and value not in shape.choices:
            raise Refused(where, f"is {value!r}, not one of {', '.join(shape.choices)}")
    elif isinstance(shape, Flag):
        if not isinstance(value, bool):
            raise Refused(where, f"is {kind(value)}, not true or false")
    elif isinstance(shape, Maybe):
        if value is not None:
            check(value, shape.shape, where)
    elif isinstance(shape, Many):
        if not isinstance(value, list):
            raise Refused(where, f"is {kind(value)}, not a list")
        if shape.length is not None and len(value) != shape.length:
            raise Refused(where, f"has {len(value)} values, not {shape.length}")
        for index, item in enumerate(value):
            check(item, shape.item, f"{where}[{index}]")
    elif isinstance(shape, Mapping):
        if not isinstance(value, dict):
            raise Refused(where, f"is {kind(value)}, not an object")
        for key, item in value.items():
            check(item, shape.value, f"{where}.{key}" if where else key)
    elif isinstance(shape, Record):
        if not isinstance(value, dict):
            raise Refused(where, f"is {kind(value)}, not an object")
        for key in shape.fields:
            if key not in value and key not in shape.optional:
                raise Refused(where, f"has no {key}")
        for key in value:
            if shape.closed and key not in shape.fields:
                raise Refused(where, f"has the unknown key {key!r}")
        for key, item in shape.fields.items():
            if key in value:
                check(value[key], item, f"{where}.{key}" if where else key)
    elif isinstance(shape, Either):
        marked = [record for key, record in shape.choices if isinstance(value, dict) and key in value]
        check(value, marked[0] if marked else shape.otherwise, where)
    elif isinstance(shape, ByValue):
        chosen = [record for choice, record in shape.choices.items() if isinstance(value, dict) and value.get(shape.key) == choice]
        check(value, chosen[0] if chosen else shape.otherwise, where)
    else:
        raise TypeError(f"no shape {shape!r}")
    return value


# READING
def read(path, shape, error, hint):
    """A JSON file that an earlier step wrote, held to shape; a fault raises error naming the file."""
    data = read_json(path, error, hint)
    try:
        return check(data, shape(data) if callable(shape) else shape)
    except Refused as fault:
        raise error(f"{path}{': ' if fault.where else ' '}{fault}; {hint}") from None


def table(rows, columns, least=-math.inf):
    return Many(Many(Number(least), columns), rows)


# CHARACTERISER RESULTS
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
KINDS = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate", "non_unate")


def figures_shape(data):
    """A characteriser result, with every table on its own index of slews by loads.

    Only an enable arc may have a delay below zero: a slow enable edge lets the output cross half the
    supply before the input does, and the characteriser writes that as it is."""
    index = Record({"index_1": Many(Number(0)), "index_2": Many(Number(0))}, closed=False)
    check(data, index)
    rows, columns = len(data["index_1"]), len(data["index_2"])
    arc = {"output": Text(), "pin": Text(), "kind": Text(KINDS), "sense": Text(SENSES), "when": Text(),
           "states": Many(Text()), **{key: table(rows, columns, 0) for key in DELAYS + TRANSITIONS}}
    enable = {**arc, **{key: table(rows, columns) for key in DELAYS}}
    tables = frozenset(DELAYS + TRANSITIONS)
    power = Record({"output": Text(), "pin": Text(), "when": Text(), **{key: table(rows, columns, 0) for key in ENERGIES}},
                   frozenset(ENERGIES))
    pin = Record({key: Number(0) for key in ("capacitance", "rise_capacitance", "fall_capacitance")})
    return Record({
        "index_1": Many(Number(0)), "index_2": Many(Number(0)),
        "timing": Many(ByValue("kind", {"three_state_enable": Record(enable, tables)}, Record(arc, tables))),
        "internal_power": Many(power), "pins": Mapping(pin),
        "leakage": Many(Record({"when": Text(), "value": Number()})), "cell_leakage_power": Number(),
        "cpu_seconds": Number(0), "cell": Text(), "corner": Text(), "vdd": Number(0), "temperature": Number(),
    })


def read_figures(path, error, hint):
    return read(path, figures_shape, error, hint)


# BUILD REPORTS
COUNT = Number(0, whole=True)
STAGE = Record({"stage": Text(), "status": Text(), "time": Number(0), "bound": Number(), "objective": Number(),
                "improved": COUNT, "neighbourhoods": COUNT, "skipped": COUNT, "kept": Text()},
               frozenset(("bound", "objective", "improved", "neighbourhoods", "skipped", "kept")))
TRIED = Either((("same as", Record({"candidate": COUNT, "same as": COUNT, "cpu_seconds": Number(0)})),
                ("exhausted", Record({"exhausted": Maybe(Number(0)), "placement": Many(STAGE), "cpu_seconds": Number(0)}))),
               Record({"candidate": COUNT, "width": Number(0), "placement": Many(STAGE), "routing": Many(STAGE),
                       "cpu_seconds": Number(0)}))
BUILD_REPORT = Record({
    "cell": Text(), "width_nm": Number(0), "height_nm": Number(0), "transistors": COUNT, "fingers": COUNT,
    "columns": Many(Many(Maybe(Text()), 2)), "gate_x_nm": Many(Number()), "spread": Many(Flag()),
    "candidate": COUNT, "candidates_tried": COUNT, "tried": Many(TRIED), "placement": Many(STAGE),
    "routing": Many(STAGE), "switching_nets": Many(Text()), "wire_length_nm": Mapping(Number(0)),
    "seeds_nm": Mapping(Many(Number(), 2)), "layers": Many(Text()), "metal2_nm": Mapping(Number(0)), "vias": COUNT,
    "cpu_seconds": Number(0),
})


