import ast
import re
from pathlib import Path

from .place import input_nets
from .files import read_text
from .rules import kit_root

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
SPECIFY_POINT = (1, 1)            # slew and load index of the Verilog specify delays
OFF = 0.1                         # share of its on current below which a disabled driver is off


class CharacteriseError(Exception):
    pass


# BOOLEAN FUNCTIONS
def expression(text):
    """A Liberty function as a Python expression tree over pin names."""
    python = text.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    try:
        tree = ast.parse(python.strip(), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"cannot read the function {text!r}") from None
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Expression, ast.BoolOp, ast.UnaryOp, ast.Not, ast.And, ast.Or, ast.Name, ast.Load)):
            raise CharacteriseError(f"cannot read the function {text!r}")
    return tree


def evaluate(tree, values):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise CharacteriseError(f"the function names {node.id}, which is no input")
            return bool(values[node.id])
        if isinstance(node, ast.UnaryOp):
            return not walk(node.operand)
        parts = [walk(value) for value in node.values]
        return all(parts) if isinstance(node.op, ast.And) else any(parts)
    return walk(tree)


def check_functions(name, entry, schematic, source="cells/cells.toml"):
    """A cell's functions and enables, read as the characteriser reads them and held to its schematic."""
    where = f"{source}, {name}"
    ports = schematic.signal_ports()
    outputs = [port for port in ports if port not in input_nets(schematic)]
    for output in entry["function"]:
        if output not in outputs:
            raise CharacteriseError(f"{where}: {output} is no output of {schematic.path}")
    for output in outputs:
        if output not in entry["function"]:
            raise CharacteriseError(f"{where}: output {output} of {schematic.path} has no function")
    inputs = [port for port in ports if port not in outputs]
    for key in ("function", "three_state"):
        for output, text in entry.get(key, {}).items():
            try:
                tree = expression(text)
            except CharacteriseError:
                raise CharacteriseError(f"{where}: cannot read the {key} of {output}, {text!r}") from None
            for node in ast.walk(tree):
                if isinstance(node, ast.Name) and node.id not in inputs:
                    raise CharacteriseError(f"{where}: the {key} of {output} names {node.id}, "
                                            f"which is no input of {schematic.path}")


# THE KIT'S INDEX
def kit_index(path=None):
    """The slew and load index of the kit's delay tables, in ns and pF."""
    path = Path(path or kit_root() / KIT_LIBERTY)
    if not path.is_file():
        raise CharacteriseError(f"Liberty {path} is missing")
    text = read_text(path, CharacteriseError)
    group = re.search(rf"lu_table_template\s*\(\s*{KIT_TEMPLATE}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not group:
        raise CharacteriseError(f"Liberty {path} has no template {KIT_TEMPLATE}")
    indexes = []
    for key in ("index_1", "index_2"):
        match = re.search(rf"{key}\s*\(\s*\"([^\"]*)\"\s*\)", group.group(1))
        if not match:
            raise CharacteriseError(f"Liberty {path} gives {KIT_TEMPLATE} no {key}")
        try:
            indexes.append([float(value) for value in match.group(1).split(",")])
        except ValueError:
            raise CharacteriseError(f"Liberty {path} has an unreadable {key} in {KIT_TEMPLATE}") from None
    return indexes

def cell_index(name, entry, index, source="cells/cells.toml"):
    """A cell's slews and loads: the kit's index, with one more load where the cell drives a larger net."""
    slews, loads = index
    largest = entry.get("max_load")
    if largest is None:
        return slews, loads
    if isinstance(largest, bool) or not isinstance(largest, (int, float)) or not largest > loads[-1]:
        raise CharacteriseError(f"{source}, {name}: max_load must be a load in pF above {loads[-1]}, "
                                f"the last of the kit's index, not {largest!r}")
    return slews, [*loads, float(largest)]
