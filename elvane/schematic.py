import re
from dataclasses import dataclass
from pathlib import Path

from . import rules as kit_rules
from .files import read_text

DEVICE_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: int           # total, nm
    length: int          # nm
    fingers: int
    line: int


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple
    path: str

    @property
    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return sorted(names)

    def gate_nets(self):
        return sorted({device.gate for device in self.devices})

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]


def to_nm(text, line_number, path):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{path}:{line_number}: cannot read the value {text!r}")
    metres = float(match.group(1)) * SCALE[match.group(2)]
    nm = metres * 1e9
    if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
        raise SchematicError(f"{path}:{line_number}: {text} is not on the 5 nm grid")
    return int(round(nm))


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split(";")[0].rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped.lstrip()[1:])
        else:
            lines.append((number, stripped.strip()))
    return lines


def parse(path, name=None, rules=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} is missing")
    text = read_text(path, SchematicError)
    lines = logical_lines(text, path)
    subckt = None
    ports = ()
    devices = []
    ended = False
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise SchematicError(f"{path}:{number}: a second .subckt")
            if len(fields) < 3:
                raise SchematicError(f"{path}:{number}: .subckt needs a name and ports")
            subckt = fields[1]
            ports = tuple(field for field in fields[2:] if "=" not in field)
            for port in ports:
                if ports.count(port) > 1:
                    raise SchematicError(f"{path}:{number}: port {port} of {subckt} is named twice")
            continue
        if keyword == ".ends":
            ended = True
            continue
        if subckt is None or ended:
            raise SchematicError(f"{path}:{number}: {fields[0]} outside the .subckt")
        if keyword[0] not in "xm":
            raise SchematicError(f"{path}:{number}: unknown device {fields[0]}")
        devices.append(parse_device(fields, number, path))

    if subckt is None or not ended:
        raise SchematicError(f"{path}: no complete .subckt")
    if name and subckt != name:
        raise SchematicError(f"{path}: the subcircuit is {subckt}, not {name}")
    if not devices:
        raise SchematicError(f"{path}: {subckt} has no devices")
    for supply in SUPPLIES:
        if supply not in ports:
            raise SchematicError(f"{path}: {subckt} has no {supply} port")

    # a port that only ties a body counts as unused
    used = set()
    for device in devices:
        used.update((device.drain, device.gate, device.source))
    for port in ports:
        if port not in used:
            raise SchematicError(f"{path}: port {port} of {subckt} is used by no device")
    driven = set(ports)
    for device in devices:
        driven.update((device.drain, device.source))
    for device in devices:
        if device.gate not in driven:
            raise SchematicError(f"{path}:{device.line}: the gate of {device.name} is on {device.gate}, "
                                 f"which no device drives and no port brings in (a floating gate)")

    # a port or a supply may reach one terminal, since the row or the block joins it outside
    terminals = {}
    for device in devices:
        for terminal in ("drain", "gate", "source"):
            terminals.setdefault(getattr(device, terminal), []).append((device, terminal))
    for net, users in terminals.items():
        if len(users) == 1 and net not in ports:
            device, terminal = users[0]
            raise SchematicError(f"{path}:{device.line}: the {terminal} of {device.name} is on {net}, "
                                 f"which no other terminal and no port uses")
    names = [device.name for device in devices]
    for device in devices:
        if names.count(device.name) > 1:
            raise SchematicError(f"{path}:{device.line}: device {device.name} is named twice")

    # kit limits
    rules = rules or kit_rules.load()
    least_length, least_width = rules["Gat_a"], rules["Act_a"]
    for device in devices:
        if device.length < least_length:
            raise SchematicError(f"{path}:{device.line}: {device.name} has l={device.length} nm, under the kit's "
                                 f"least gate length of {least_length} nm (Gat_a)")
        if device.width < least_width * device.fingers:
            raise SchematicError(f"{path}:{device.line}: {device.name} has fingers of {device.width / device.fingers:g} nm, "
                                 f"under the kit's least width of {least_width} nm (Act_a)")
    return Schematic(name=subckt, ports=ports, devices=tuple(devices), path=str(path))


def parse_device(fields, number, path):
    positional = [field for field in fields if "=" not in field]
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if len(positional) != 6:
        raise SchematicError(f"{path}:{number}: {fields[0]} needs four nodes and a model")
    name, drain, gate, source, bulk, model = positional
    kind = DEVICE_KINDS.get(model)
    if kind is None:
        raise SchematicError(f"{path}:{number}: unknown device model {model} in {name}")
    if drain == source:
        raise SchematicError(f"{path}:{number}: {name} has its drain and source both on {drain}")
    expected_bulk = "VSS" if kind == "n" else "VDD"
    if bulk != expected_bulk:
        raise SchematicError(f"{path}:{number}: {name} has its body on {bulk}, not {expected_bulk}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{path}:{number}: {name} has no {key}")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise SchematicError(f"{path}:{number}: {name} has unknown parameters {', '.join(sorted(unknown))}")
    fingers = 1
    for key in ("ng", "m"):
        if key in params:
            if not params[key].isdigit() or int(params[key]) < 1:
                raise SchematicError(f"{path}:{number}: {name} has {key}={params[key]}")
            fingers *= int(params[key])
    width = to_nm(params["w"], number, path)
    if "m" in params:
        width *= int(params["m"])
    return Device(name=name, kind=kind, drain=drain, gate=gate, source=source, bulk=bulk,
                  width=width, length=to_nm(params["l"], number, path), fingers=fingers, line=number)
