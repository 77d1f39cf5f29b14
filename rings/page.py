import hashlib
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "rings"))
from elvane.command import Parser  # noqa: E402
from elvane.files import WriteError, read_json, read_printed, read_text, write_text  # noqa: E402
import ring  # noqa: E402

COMMAND = "make ring-page"
FIGURES = ("freq_mhz", "first_stage_ratio", "output_toggles", "swing_frac", "supply_ua", "ring_supply_ua",
           "disabled_frac")
CORNERS = ("tt", "ss")
PLOTTED = ("elv_ring_inv", "tt")
PLOT_PERIODS = 3
PLOT_SIZE = (72, 12)              # characters across and rows down


class PageError(Exception):
    pass


# RUN
def short_name(name):
    return name.removeprefix("elv_ring_")


def supplies(root=ROOT):
    path = Path(root) / "signoff" / "rings.limits.toml"
    try:
        limits = tomllib.loads(read_text(path, PageError))
    except tomllib.TOMLDecodeError as error:
        raise PageError(f"{path} is not valid TOML: {error}") from None
    corners = limits.get("corner")
    if not isinstance(corners, list):
        raise PageError(f"{path} has no list of corners")
    found = {}
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        vdd = corner.get("vdd") if isinstance(corner, dict) else None
        if not isinstance(name, str) or isinstance(vdd, bool) or not isinstance(vdd, (int, float)) \
                or not 0 < vdd < math.inf:
            raise PageError(f"{path}: a corner has no name and supply, found {corner!r}")
        found[name] = float(vdd)
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise PageError(f"{path} gives no supply at {', '.join(missing)}")
    return found


def printed(text, source):
    """The figures that a run of a ring's testbench printed."""
    found = read_printed(text, source, PageError)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PageError(f"{source}: no {', '.join(missing)} was printed")
    return found


def runs(folder, benches):
    """Each ring's figures at each corner, from the sign-off's runs of its testbench. The run must
    have used the testbenches in the folder benches."""
    folder = Path(folder)
    report_path = folder / "report.json"
    report = read_json(report_path, PageError, "run make signoff-rings", keys=("verdict", "checks", "inputs"))
    for key, kind in (("verdict", str), ("checks", dict), ("inputs", dict)):
        if not isinstance(report[key], kind):
            raise PageError(f"{report_path}: {key} is {type(report[key]).__name__}, not {kind.__name__}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or spec.get("status") != "pass":
        raise PageError(f"{report_path}: the spec check did not pass")
    for entry in ring.RINGS.values():
        name = ring.bench_name(entry)
        path = Path(benches) / name
        if not path.is_file():
            raise PageError(f"{path} is missing")
        if report["inputs"].get(f"benches/{name}") != hashlib.sha256(path.read_bytes()).hexdigest():
            raise PageError(f"{report_path} was made with another benches/{name}")
    found = {}
    for name in ring.RINGS:
        for corner in CORNERS:
            log = folder / "spec" / ring.bench_name(ring.RINGS[name]).removesuffix(".sp") / corner / "run.log"
            if not log.is_file():
                raise PageError(f"{log} is missing: the sign-off ran no testbench of {name} at {corner}")
            found[name, corner] = printed(read_text(log, PageError), log)
    return report, found


# FIGURES
def loop_stages(entry):
    return entry.stages + 1


def stage_delay_ps(entry, freq_mhz):
    if freq_mhz <= 0:
        raise PageError(f"{entry.name} has a frequency of {freq_mhz} MHz")
    return 1e6 / (2 * loop_stages(entry) * freq_mhz)


def energy_fj(entry, supply_v, supply_ua, freq_mhz):
    """Energy drawn for each stage of the loop and each ring cycle."""
    if freq_mhz <= 0:
        raise PageError(f"{entry.name} has a frequency of {freq_mhz} MHz")
    return supply_v * supply_ua / freq_mhz / loop_stages(entry) * 1e3


def ratio(ours, theirs, what):
    if theirs <= 0 or ours <= 0:
        raise PageError(f"{what}: cannot set {ours} against {theirs}")
    return ours / theirs


# HAND CALCULATION
# Zero-bias junction capacitance (CJORBOT per area, CJORSTI per length of perimeter) and oxide
# thickness (TOXO) of the kit's thin-oxide devices, from the typical model cards.
JUNCTION = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11)}
OXIDE = {"sg13_lv_nmos": 3.9 * 8.854e-12 / 2.2404e-9, "sg13_lv_pmos": 3.9 * 8.854e-12 / 1.9704e-9}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# Besides the loop, the clock buffer's inner node, its output and the first flip-flop's two clock
# inverters switch once in every cycle, in reset too.
CLOCK_NETS = ("xclock_buffer_net1", "clock", "xdivider_0_clkneg", "xdivider_0_clkpos")


def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise PageError(f"{where}: {text!r} is no value")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def net_of(node):
    return node.split("__")[0]


def node_capacitance(netlist, nets):
    """Capacitance on each named net of an extracted netlist, in F: every capacitor on a piece of
    the net, with coupling to other nets taken whole, the junctions of the drains and sources on it
    at zero bias, and the oxide of the gates on it."""
    wanted = set(nets)
    total = dict.fromkeys(wanted, 0.0)
    seen = False
    for number, line in enumerate(netlist.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        where = f"line {number}"
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise PageError(f"{where}: a capacitor needs two nodes and a value")
            seen = True
            for node in {net_of(fields[1]), net_of(fields[2])} & wanted:
                total[node] += value(fields[3], where)
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in JUNCTION:
            area, perimeter = JUNCTION[fields[5]]
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                for terminal, prefix in ((fields[1], "d"), (fields[3], "s")):
                    if net_of(terminal) in wanted:
                        total[net_of(terminal)] += (value(parameters[f"a{prefix}"], where) * area
                                                    + value(parameters[f"p{prefix}"], where) * perimeter)
                if net_of(fields[2]) in wanted:
                    total[net_of(fields[2])] += (value(parameters["w"], where) * value(parameters["l"], where)
                                                 * OXIDE[fields[5]])
            except KeyError as missing:
                raise PageError(f"{where}: the device gives no {missing.args[0]}") from None
    if not seen:
        raise PageError("the netlist holds no capacitor")
    return total


def switched_fj(netlist, nets, supply_v):
    """C V^2 of nets that each switch once in a cycle, in fJ."""
    return sum(node_capacitance(netlist, nets).values()) * supply_v ** 2 * 1e15


# PLOT
def read_wave(path):
    rows = []
    for number, line in enumerate(read_text(path, PageError).splitlines(), 1):
        fields = line.split()
        try:
            row = (float(fields[0]), float(fields[1]))
        except (IndexError, ValueError):
            row = (math.nan, math.nan)
        if not all(math.isfinite(item) for item in row):
            raise PageError(f"{path}:{number}: expected a time and a voltage, found {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PageError(f"{path} holds no waveform")
    return rows


def text_plot(rows, start, stop, supply):
    width, height = PLOT_SIZE
    grid = [[" "] * width for _ in range(height)]
    for time, volts in rows:
        if start <= time <= stop:
            column = min(width - 1, int((time - start) / (stop - start) * width))
            row = min(height - 1, max(0, int(round((1 - volts / supply) * (height - 1)))))
            grid[row][column] = "*"
    lines = [f"{supply * (1 - index / (height - 1)):5.2f} V |" + "".join(cells).rstrip()
             for index, cells in enumerate(grid)]
    lines.append("        +" + "-" * width)
    lines.append(f"         {start * 1e9:.2f} ns" + " " * (width - 20) + f"{stop * 1e9:.2f} ns")
    return lines


# PAGE
def number(value, digits=1):
    return f"{value:.{digits}f}"


def commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise PageError(f"{root} is no git checkout, so the run cannot be named") from None
    return result.stdout.strip()


def page(root):
    root = Path(root)
    folder = root / "build" / "signoff" / "rings"
    report, found = runs(folder, root / "benches")
    made_at = commit(root)
    volts = supplies(root)
    rings = ring.RINGS
    lines = [
        "# Ring oscillators",
        "",
        f"Generated by `{COMMAND}` from rings/page.py. The figures come from `signoff run signoff/rings.toml`",
        f"in the CI run of commit {made_at} (report.json and the runs of each testbench beside it), on the",
        "extracted netlists with wire resistance. The verdict of that run was "
        f"SIGNOFF {report['verdict']}.",
        "",
        "Each ring is an sg13g2_nand2_1 enable gate and a chain of stages, and the ring node (the gate's",
        "output) clocks a divide-by-64 ripple chain of sg13g2_dfrbp_1 through an sg13g2_buf_1. Stage delay is",
        "1/(2 N f), where N counts the enable gate with the stages. The kit rings have exactly the stages of",
        "the rings that they are set beside.",
        "",
        "## Frequency",
        "",
        "| ring | stages | tt (MHz) | ss (MHz) | over the kit ring, tt | over the kit ring, ss | stage delay, tt (ps) | stage delay, ss (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, entry in rings.items():
        tt, ss = (found[name, corner]["freq_mhz"] for corner in CORNERS)
        kit = entry.compared_with
        if kit:
            over = [number(ratio(found[name, corner]["freq_mhz"], found[kit, corner]["freq_mhz"], name), 3)
                    for corner in CORNERS]
        else:
            over = ["", ""]
        delays = [number(stage_delay_ps(entry, found[name, corner]["freq_mhz"])) for corner in CORNERS]
        lines.append(f"| {name} | {entry.stages} × {entry.stage.cell} | {number(tt)} | {number(ss)} | "
                     f"{over[0]} | {over[1]} | {delays[0]} | {delays[1]} |")
    muxi2 = rings["elv_ring_muxi2"]
    kit_mux2 = rings["elv_ring_kit_mux2"]
    delay_ratios = [number(ratio(stage_delay_ps(muxi2, found[muxi2.name, corner]["freq_mhz"]),
                                 stage_delay_ps(kit_mux2, found[kit_mux2.name, corner]["freq_mhz"]), "muxi2"), 3)
                    for corner in CORNERS]
    lines += [
        "",
        "The ratio is our frequency over that of the kit ring. elv_ring_muxi2 has no kit ring of its parity,",
        "because the kit has no inverting mux, so it is set beside elv_ring_kit_mux2 by stage delay: its stage",
        f"delay is {delay_ratios[0]} times that of elv_ring_kit_mux2 at tt and {delay_ratios[1]} times at ss.",
        "",
        "## Supply current and energy",
        "",
        "The supply current of the whole structure is the mean over the periods that set the frequency.",
        "The testbench then resets the divider again, and the ring's own current is the mean over one more",
        "period. It still holds the clock buffer and the clock inverters of the first flip-flop, which",
        "switch once in each cycle in reset too. The energy is the ring's current times the supply, over the",
        "frequency and the N stages of the loop.",
        "",
        "| ring | supply, tt (uA) | supply, ss (uA) | ring alone, tt (uA) | ring alone, ss (uA) | energy per stage and cycle, tt (fJ) | energy per stage and cycle, ss (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, entry in rings.items():
        values = [found[name, corner] for corner in CORNERS]
        energies = [energy_fj(entry, volts[corner], found[name, corner]["ring_supply_ua"], found[name, corner]["freq_mhz"])
                    for corner in CORNERS]
        lines.append(f"| {name} | {number(values[0]['supply_ua'])} | {number(values[1]['supply_ua'])} | "
                     f"{number(values[0]['ring_supply_ua'])} | {number(values[1]['ring_supply_ua'])} | "
                     f"{number(energies[0], 2)} | {number(energies[1], 2)} |")
    lines += [
        "",
        "## Divider and swing",
        "",
        "The divider is reset while the enable gate holds the ring, so the first rising clock edge rolls it",
        "under and the divided output rises within the first period. The first stage's period over the ring",
        "period is 2 when the divider keeps up.",
        "",
        "| ring | first stage, tt | first stage, ss | output edges, tt | output edges, ss | swing over supply, tt | swing over supply, ss | held level, tt | held level, ss |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in rings:
        values = [found[name, corner] for corner in CORNERS]
        lines.append(f"| {name} | {number(values[0]['first_stage_ratio'], 4)} | {number(values[1]['first_stage_ratio'], 4)} | "
                     f"{values[0]['output_toggles']:.0f} | {values[1]['output_toggles']:.0f} | "
                     f"{number(values[0]['swing_frac'], 3)} | {number(values[1]['swing_frac'], 3)} | "
                     f"{number(values[0]['disabled_frac'], 3)} | {number(values[1]['disabled_frac'], 3)} |")
    lines += [
        "",
        "The swing is more than the supply, because the ring node overshoots both rails by its coupling to",
        "the next stages. The held level is the lowest level of the ring node, over the supply, while EN is",
        "low before the start.",
        "",
        "## Accuracy",
        "",
        "The time step is a 140th of the expected period. Against a 2 ps step, it read the frequency of",
        "elv_ring_inv 0.6 % low at tt and at ss, in review runs outside CI of the testbench before commit",
        "3706409, which read the ring as this one does. The bias is common to our rings and the kit rings,",
        "so it largely cancels in the ratios. The extracted wire resistance has no temperature coefficient,",
        "so the ss runs take it at its room temperature value. Scaled by 1.38, a typical coefficient of",
        "aluminium over 100 K that we did not find in the kit, it took elv_ring_inv",
        "at ss 0.35 % lower in the same runs.",
        "",
    ]

    # ring node
    name, corner = PLOTTED
    wave = read_wave(folder / "spec" / ring.bench_name(rings[name]).removesuffix(".sp") / corner / "ring.txt")
    freq = found[name, corner]["freq_mhz"]
    start = next((time for time, volts in wave if time > ring.ENABLE_NS * 1e-9), None)
    if start is None:
        raise PageError(f"the waveform of {name} at {corner} ends before the enable rises")
    stop = start + PLOT_PERIODS / (freq * 1e6)
    lines += [
        "## Ring node",
        "",
        f"v(ring) of {name} at {corner} over the first {PLOT_PERIODS} ring periods after the enable rises,",
        "one point for each simulated time step.",
        "",
        "```",
        *text_plot(wave, start, stop, volts[corner]),
        "```",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = Parser(prog="page.py")
    parser.add_argument("--run", type=Path, default=ROOT, help="the checkout whose sign-off of the rings is read")
    parser.add_argument("-o", "--output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = page(arguments.run)
        if arguments.output:
            write_text(arguments.output, text)
        else:
            sys.stdout.write(text)
    except (PageError, WriteError) as error:
        print(f"elvane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
