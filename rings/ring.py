import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# the Makefile runs this on the system Python, where the project's package is not installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from elvane.command import Parser  # noqa: E402
from elvane.files import WriteError, make_folder, read_text, write_text  # noqa: E402
from elvane.rules import RuleError, kit_root  # noqa: E402

DIVIDER_STAGES = 6                # divide by 64
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
PORTS = ("DIV", "EN", "RESET_B")  # after them VDD and VSS in the schematic
RING_NODE = "ring"
FIRST_STAGE = "q0"


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    data: str                     # the input that the loop passes through
    output: str
    inverting: bool
    ties: tuple = ()              # (pin, "low" or "high")


@dataclass(frozen=True)
class Ring:
    name: str
    stage: Stage
    stages: int
    expected_mhz: tuple           # at the typical and slow corners, from which the testbench times its run
    compared_with: str = ""       # the kit ring of the same stages


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


# STAGES
INV = Stage("elv_inv_1", "A", "Y", True)
EINVN = Stage("elv_einvn_1", "A", "Z", True, (("TE_B", "low"),))
EBUFN = Stage("elv_ebufn_1", "A", "Z", False, (("TE_B", "low"),))
MUX2 = Stage("elv_mux2_1", "S", "X", False, (("A0", "low"), ("A1", "high")))
MUXI2 = Stage("elv_muxi2_1", "S", "Y", True, (("A0", "low"), ("A1", "high")))
KIT_INV = Stage("sg13g2_inv_1", "A", "Y", True)
KIT_EINVN = Stage("sg13g2_einvn_2", "A", "Z", True, (("TE_B", "low"),))
KIT_EBUFN = Stage("sg13g2_ebufn_2", "A", "Z", False, (("TE_B", "low"),))
KIT_MUX2 = Stage("sg13g2_mux2_1", "S", "X", False, (("A0", "low"), ("A1", "high")))

# Stage counts hold each ring between 200 MHz and 1 GHz at the typical corner. The enable gate is
# the one inversion of the buffer and transmission-gate mux rings. The expected frequencies are those
# of the extracted rings at tt and ss, rounded.
RINGS = {ring.name: ring for ring in (
    Ring("elv_ring_inv", INV, 22, (730, 460), "elv_ring_kit_inv"),
    Ring("elv_ring_einvn", EINVN, 14, (750, 480), "elv_ring_kit_einvn"),
    Ring("elv_ring_ebufn", EBUFN, 8, (660, 410), "elv_ring_kit_ebufn"),
    Ring("elv_ring_mux2", MUX2, 6, (700, 440), "elv_ring_kit_mux2"),
    Ring("elv_ring_muxi2", MUXI2, 8, (690, 430)),
    Ring("elv_ring_kit_inv", KIT_INV, 22, (750, 470)),
    Ring("elv_ring_kit_einvn", KIT_EINVN, 14, (740, 470)),
    Ring("elv_ring_kit_ebufn", KIT_EBUFN, 8, (740, 470)),
    Ring("elv_ring_kit_mux2", KIT_MUX2, 6, (660, 410)),
)}


class Ties:
    """Tie cells of a ring, made when a pin first asks for a level."""

    def __init__(self):
        self.instances = {}

    def net(self, level):
        if level not in ("low", "high"):
            raise RingError(f"no tie level {level!r}")
        if level not in self.instances:
            cell, pin = ("sg13g2_tielo", "L_LO") if level == "low" else ("sg13g2_tiehi", "L_HI")
            self.instances[level] = Instance(cell, f"{level}_tie", {pin: f"tie_{level}"})
        return f"tie_{level}"


def inversions(ring):
    return 1 + (ring.stages if ring.stage.inverting else 0)


def instances(ring):
    """Every instance of a ring, with its pins on named nets."""
    if ring.stages < 1:
        raise RingError(f"{ring.name} has no stage")
    if inversions(ring) % 2 == 0:
        raise RingError(f"{ring.name} has {inversions(ring)} inversions in its loop, which cannot oscillate")
    ties = Ties()
    found = []

    # ENABLE GATE AND RING
    last = f"s{ring.stages}"
    found.append(Instance("sg13g2_nand2_1", "enable", {"A": last, "B": "EN", "Y": RING_NODE}))
    before = RING_NODE
    for index in range(1, ring.stages + 1):
        pins = {ring.stage.data: before, ring.stage.output: f"s{index}"}
        for pin, level in ring.stage.ties:
            pins[pin] = ties.net(level)
        found.append(Instance(ring.stage.cell, f"stage_{index}", pins))
        before = f"s{index}"

    # DIVIDER
    # Each stage toggles on the rising Q of the stage before, so the chain counts down and its
    # reset state rolls under on the first clock edge.
    found.append(Instance("sg13g2_buf_1", "clock_buffer", {"A": RING_NODE, "X": "clock"}))
    for index in range(DIVIDER_STAGES):
        clock = "clock" if index == 0 else f"q{index - 1}"
        found.append(Instance("sg13g2_dfrbp_1", f"divider_{index}", {
            "CLK": clock, "D": f"qn{index}", "RESET_B": "RESET_B", "Q": f"q{index}", "Q_N": f"qn{index}"}))
    found.append(Instance("sg13g2_buf_2", "output_buffer", {"A": f"q{DIVIDER_STAGES - 1}", "X": "DIV"}))

    found.extend(ties.instances.values())
    return found


def nets(found):
    return sorted({net for instance in found for net in instance.pins.values()} - set(PORTS))


# TESTBENCH
# The divider is reset while the enable gate holds the ring, so the first rising clock edge rolls
# it under and the divided output rises within the first period. The first period after the enable
# is within 0.1 % of the later ones, so three are read after it. The divider is then reset again,
# and one more period gives the current of the ring without the divider's.
ENABLE_NS = 1.0
MEASURED = 3
STEPS_PER_PERIOD = 140            # 10 ps at tt reads 0.6 % slow against 2 ps, in a third of the time
SLOW_SUPPLY = 1.14                # V, below which the slow corner's expected period is taken
SLOWER = 1.35                     # how much slower than expected a ring may run and still be read
HOLD_PERIODS = 5.0 * SLOWER       # after the enable: past the first stage's third rise
STOP_PERIODS = HOLD_PERIODS + 0.5 + 2 * SLOWER


def timeline(ring, corner):
    """Times in s of the divider's second reset, the start of the held window and the end of the
    run, and the time step."""
    period = 1e-6 / ring.expected_mhz[corner]
    hold = ENABLE_NS * 1e-9 + HOLD_PERIODS * period
    return hold, hold + period / 2, ENABLE_NS * 1e-9 + STOP_PERIODS * period, period / STEPS_PER_PERIOD


def bench(ring):
    pulse = f"0 0 {ENABLE_NS / 2:g}e-9 0 {ENABLE_NS / 2 + 0.05:g}e-9 $supply"
    runs = []
    for corner in (1, 0):
        hold, held, stop, step = timeline(ring, corner)
        runs += [f"  alter @vreset[pwl] = [ {pulse} {hold:.4g} $supply {hold + 50e-12:.4g} 0 ]",
                 f"  set hold = {hold:.4g}",
                 f"  set held = {held:.4g}",
                 f"  tran {step:.2g} {stop:.4g}"]
    lines = [
        f"{ring.name}: ring frequency, first divider stage and supply current",
        "* Generated by make rings from rings/ring.py; do not edit.",
        f"xdut div en reset_b vdd vss {ring.name}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vreset reset_b 0 pwl(0 0 1 0)",
        f"ven en 0 pwl(0 0 {ENABLE_NS:g}n 0 {ENABLE_NS + 0.05:g}n {{vdd}})",
        "cdiv div 0 10f",
        ".option klu",
        ".control",
        f"save v(xdut.{RING_NODE}) v(xdut.{FIRST_STAGE}) v(div) v(vdd) i(vvdd)",
        "op",
        "let supply = v(vdd)",
        "set supply = $&supply",
        "let half = supply / 2",
        "set half = $&half",
        f"if $supply < {SLOW_SUPPLY}",
        *runs[:4],
        "else",
        *runs[4:],
        "end",
        f"wrdata ring.txt v(xdut.{RING_NODE}) v(div)",
        "",
        "* HELD BY THE ENABLE GATE",
        f"meas tran disabled_low min v(xdut.{RING_NODE}) from=0.1n to={ENABLE_NS:g}n",
        "let disabled_frac = disabled_low / $supply",
        "echo disabled_frac = $&disabled_frac",
        "",
        "* RING NODE",
        f"meas tran ring_start when v(xdut.{RING_NODE})=$half rise=2",
        f"meas tran ring_end when v(xdut.{RING_NODE})=$half rise={2 + MEASURED}",
        f"let period = (ring_end - ring_start) / {MEASURED}",
        "let freq_mhz = 1e-6 / period",
        "echo freq_mhz = $&freq_mhz",
        f"meas tran ring_high max v(xdut.{RING_NODE}) from=ring_start to=ring_end",
        f"meas tran ring_low min v(xdut.{RING_NODE}) from=ring_start to=ring_end",
        "let swing_frac = (ring_high - ring_low) / $supply",
        "echo swing_frac = $&swing_frac",
        "meas tran supply_current avg i(vvdd) from=ring_start to=ring_end",
        "let supply_ua = -supply_current * 1e6",
        "echo supply_ua = $&supply_ua",
        "",
        "* DIVIDER",
        f"meas tran divider_start when v(xdut.{FIRST_STAGE})=$half rise=1",
        f"meas tran divider_end when v(xdut.{FIRST_STAGE})=$half rise=3 to=$hold",
        "let first_stage_ratio = (divider_end - divider_start) / 2 / period",
        "echo first_stage_ratio = $&first_stage_ratio",
        "* edges of the divided output before the second reset",
        "let above = (v(div) gt $half) * (time lt $hold)",
        "let samples = length(above)",
        "let changes = abs(above[1,samples - 1] - above[0,samples - 2]) * (time[1,samples - 1] lt $hold)",
        "let output_toggles = mean(changes) * length(changes)",
        "echo output_toggles = $&output_toggles",
        "",
        "* RING WITHOUT THE DIVIDER",
        f"meas tran held_start when v(xdut.{RING_NODE})=$half rise=1 from=$held",
        f"meas tran held_end when v(xdut.{RING_NODE})=$half rise=2 from=$held",
        "meas tran ring_current avg i(vvdd) from=held_start to=held_end",
        "let ring_supply_ua = -ring_current * 1e6",
        "echo ring_supply_ua = $&ring_supply_ua",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# VERILOG
def verilog(ring):
    found = instances(ring)
    lines = [f"// Generated by rings/ring.py; do not edit.",
             f"module {ring.name} ({', '.join(PORTS)});",
             "  output DIV;", "  input EN;", "  input RESET_B;", ""]
    lines += [f"  wire {net};" for net in nets(found)]
    lines.append("")
    for instance in found:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def model(ring):
    """The ring as a black box, for designs that instantiate it and for the sign-off's port check."""
    return "\n".join([
        f"// {ring.name}: ring oscillator behind a divide-by-64; its frequency is measured by its testbench.",
        f"module {ring.name} ({', '.join(PORTS)});",
        "  output DIV;", "  input EN;", "  input RESET_B;", "endmodule", ""])


# SCHEMATIC
def subcircuit_ports(text, cell, source):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise RingError(f"{source} has no subcircuit {cell}")
    return match.group(1).split()


def subcircuit(text, cell, source):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise RingError(f"{source} has no subcircuit {cell}")
    return match.group(0)


def as_instances(text):
    """The kit's CDL names its transistors as M devices, and its ngspice models are subcircuits."""
    return re.sub(r"^M", "XM", text, flags=re.M | re.I)


def sources(cells, kit):
    """Each cell's subcircuit text, from cells/ for the slices and from the kit's CDL for the others."""
    found = {}
    cdl = None
    for cell in sorted(cells):
        if cell.startswith("elv_"):
            path = ROOT / "cells" / f"{cell}.spice"
            found[cell] = (read_text(path, RingError), str(path))
        else:
            if cdl is None:
                path = Path(kit) / KIT_CDL
                if not path.is_file():
                    raise RingError(f"the kit's netlist {path} is missing")
                cdl = (read_text(path, RingError), str(path))
            found[cell] = cdl
    return found


def schematic(ring, kit):
    found = instances(ring)
    texts = sources({instance.cell for instance in found}, kit)
    lines = [f"* {ring.name}, generated by rings/ring.py; do not edit.",
             f".subckt {ring.name} {' '.join(PORTS)} VDD VSS"]
    for index, instance in enumerate(found):
        text, source = texts[instance.cell]
        order = subcircuit_ports(text, instance.cell, source)
        pins = dict(instance.pins, VDD="VDD", VSS="VSS")
        missing = sorted(set(order) - set(pins))
        unknown = sorted(set(pins) - set(order))
        if missing or unknown:
            raise RingError(f"{ring.name}: {instance.name} of {instance.cell} leaves {missing} open "
                            f"and names {unknown}, which it lacks")
        lines.append(f"x{instance.name} {' '.join(pins[port] for port in order)} {instance.cell}")
    lines += [f".ends {ring.name}", ""]
    for cell in sorted({instance.cell for instance in found}):
        text, source = texts[cell]
        lines += [as_instances(subcircuit(text, cell, source)), ""]
    return "\n".join(lines)


# LABELS
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


def read_nodes(path):
    """The nets to label, each with its layer and a point on its metal in database units."""
    nodes = {}
    for number, line in enumerate(read_text(path, RingError).splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[1] not in TEXT_LAYERS or not all(re.fullmatch(r"-?\d+", field) for field in fields[2:]):
            raise RingError(f"{path}:{number}: expected a net, a metal and two coordinates, found {line!r}")
        net = fields[0]
        if net not in (RING_NODE, FIRST_STAGE):
            raise RingError(f"{path}:{number}: {net} is not a probed net")
        if net in nodes:
            raise RingError(f"{path}:{number}: {net} is named twice")
        nodes[net] = (fields[1], int(fields[2]), int(fields[3]))
    for net in (RING_NODE, FIRST_STAGE):
        if net not in nodes:
            raise RingError(f"{path} gives no point on {net}")
    return nodes


def label(name, source, nodes_path, target):
    """The flow's GDS with the probed nets labelled in the top cell, as pins are."""
    import klayout.db as db
    from elvane.files import write_gds

    nodes = read_nodes(nodes_path)
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise RingError(f"cannot read {source}: {error}") from None
    top = layout.top_cells()
    if len(top) != 1 or top[0].name != name:
        raise RingError(f"{source} has top cells {[cell.name for cell in top]}, not {name} alone")
    for net, (metal, x, y) in nodes.items():
        drawn = db.Region(top[0].begin_shapes_rec(layout.layer(TEXT_LAYERS[metal][0], 0)))
        if drawn.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).is_empty():
            raise RingError(f"{nodes_path}: the point of {net} at ({x}, {y}) is on no {metal} of {source}")
        top[0].shapes(layout.layer(*TEXT_LAYERS[metal])).insert(db.Text(net, db.Trans(x, y)))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    make_folder(Path(target).parent)
    write_gds(layout, target, options)


def chosen(name):
    if name not in RINGS:
        raise RingError(f"no ring {name}; rings are {', '.join(RINGS)}")
    return RINGS[name]


def bench_name(ring):
    return f"ring_{ring.name.removeprefix('elv_ring_')}.sp"


def main(argv=None):
    parser = Parser(prog="ring.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("verilog", "model", "spice"):
        writing = commands.add_parser(command)
        writing.add_argument("name")
        writing.add_argument("output", type=Path)
    benches = commands.add_parser("benches")
    benches.add_argument("folder", type=Path)
    labelling = commands.add_parser("label")
    labelling.add_argument("name")
    labelling.add_argument("source", type=Path)
    labelling.add_argument("nodes", type=Path)
    labelling.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "benches":
            make_folder(arguments.folder)
            for ring in RINGS.values():
                write_text(arguments.folder / bench_name(ring), bench(ring))
        elif arguments.command == "label":
            label(chosen(arguments.name).name, arguments.source, arguments.nodes, arguments.output)
        else:
            ring = chosen(arguments.name)
            writers = {"verilog": verilog, "model": model, "spice": lambda ring: schematic(ring, kit_root())}
            text = writers[arguments.command](ring)
            # an unchanged netlist keeps its time, so that an edit elsewhere in this file starts no flow run
            if not arguments.output.is_file() or arguments.output.read_text() != text:
                make_folder(arguments.output.parent)
                write_text(arguments.output, text)
    except (RingError, RuleError, WriteError) as error:
        print(f"elvane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
