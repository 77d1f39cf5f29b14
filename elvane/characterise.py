import ast
import itertools
import json
import math
import os
import re
import resource
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import files
from .functions import (KIT_LIBERTY, OFF, SPECIFY_POINT, CharacteriseError, cell_index, check_functions, evaluate,
                        expression, kit_index)
from .rules import kit_root
from .schematic import SUPPLIES, parse
from .views import CORNERS

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
START = 100e-12                   # s, input edge start
OPTIONS = "noinit klu method=gear reltol=1e-5 trtol=1"
# s, the longest time step of a transition run; a load under LIGHT_LOAD (pF) gives the output its fastest
# edges and takes the shorter step. Halving both moves no delay or transition by more than a tenth of the
# 5 % or 2 ps, and no energy by more than a tenth of the factor of 1.35, that the specification allows a
# re-simulation (README, Characterisation).
STEP, LIGHT_STEP, LIGHT_LOAD = 10e-12, 2.5e-12, 0.01
FLOATING = 0.01                   # share of its on current that a disabled driver may still carry at the end
OFF_WINDOW = 2e-9                 # s, simulated after the enable ramp of a disable arc


# ARCS
def condition(state):
    """A side state as a Liberty when."""
    return "&".join(pin if value else f"!{pin}" for pin, value in sorted(state.items()))


def every_state(pins):
    """Every assignment of 0 and 1 to the pins, the last pin changing fastest."""
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


@dataclass
class Arc:
    output: str
    pin: str
    kind: str                        # combinational, three_state_enable, three_state_disable
    sense: str
    when: str = ""
    states: list = field(default_factory=list)


def arcs_of(entry, inputs):
    """Every timing arc of a cell, with the side states that each arc's tables cover."""
    arcs = []
    enables = {output: expression(text) for output, text in entry.get("three_state", {}).items()}
    for output, text in entry["function"].items():
        function = expression(text)
        enable = enables.get(output)
        enable_pins = {node.id for node in ast.walk(enable) if isinstance(node, ast.Name)} if enable else set()
        data = [pin for pin in inputs if pin not in enable_pins]
        for pin in data:
            groups = {}
            sides = [other for other in inputs if other != pin]
            for state in every_state(sides):
                if enable and evaluate(enable, {**state, pin: 0}):
                    continue
                low, high = evaluate(function, {**state, pin: 0}), evaluate(function, {**state, pin: 1})
                if low != high:
                    groups.setdefault("positive_unate" if high else "negative_unate", []).append(state)
            if len(groups) == 1:
                (sense, states), = groups.items()
                arcs.append(Arc(output, pin, "combinational", sense, "", states))
            elif groups:
                for sense, states in sorted(groups.items()):
                    when = "|".join(f"({condition(strip(state, enable_pins))})" for state in states)
                    arcs.append(Arc(output, pin, "combinational", sense, when, states))
                arcs.append(Arc(output, pin, "combinational", "non_unate", "",
                                [state for states in groups.values() for state in states]))
        for pin in sorted(enable_pins):
            sides = [other for other in inputs if other != pin]
            states = every_state(sides)
            on = [state for state in states if not evaluate(enable, {**state, pin: 0}) and evaluate(enable, {**state, pin: 1})]
            off = [state for state in states if evaluate(enable, {**state, pin: 0}) and not evaluate(enable, {**state, pin: 1})]
            if on:
                arcs.append(Arc(output, pin, "three_state_enable", "negative_unate", "", on))
                arcs.append(Arc(output, pin, "three_state_disable", "positive_unate", "", on))
            if off:
                arcs.append(Arc(output, pin, "three_state_enable", "positive_unate", "", off))
                arcs.append(Arc(output, pin, "three_state_disable", "negative_unate", "", off))
    return arcs


def strip(state, pins):
    return {pin: value for pin, value in state.items() if pin not in pins}


# DECKS
@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    suffix: str


def corners():
    return [Corner(name, vdd, temperature, suffix) for name, (suffix, vdd, temperature) in CORNERS.items()]


def header(title, corner, netlist, cell, ports):
    root = kit_root()
    return [
        f"* {title}",
        f".lib {root / MODELS} {SECTIONS[corner.name]}",
        f".temp {corner.temperature}",
        f".param vdd={corner.vdd}",
        f".include {netlist}",
        f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]


def spice_init():
    return "".join(f"osdi '{kit_root() / path}'\n" for path in OSDI) + "set num_threads=1\n"


@dataclass
class Run:
    """One ngspice process: its folder, its deck and how to read what it printed."""

    name: str
    folder: Path
    deck: str
    kind: str
    info: dict = field(default_factory=dict)


def level(value, vdd):
    return f"{vdd if value else 0}"


def transition_run(cell, ports, corner, netlist, folder, pin, output, state, edges, slews, loads,
                   kind="combinational"):
    """Edges of one input at every slew and load, in one ngspice process.

    Each edge is (input rising, output before, output after). An output that starts floating is set
    to its level before the edge. A disabled output is held at half the supply by a source, whose
    current is the driver's; the load then plays no part, so a disable run takes one load."""
    vdd = corner.vdd
    node = output.lower()
    disable = kind == "three_state_disable"
    lines = header(f"{cell} {pin} to {output} at {corner.name}, {condition(state) or 'no side input'}",
                   corner, netlist, cell, ports)
    lines[3] = f".param vdd={vdd} slew=1e-10 load=1e-15 v0=0 v1={vdd} preset=0 level=0 sign=1"
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {{v0}} {START} {{v0}} '{START}+slew/0.6' {{v1}})")
    for side, value in state.items():
        lines.append(f"v{side.lower()} {side.lower()} 0 {level(value, vdd)}")
    if disable:
        lines.append(f"vhold {node} 0 {vdd / 2}")
    else:
        lines.append(f"cload {node} 0 {{load}}")
        # high once the input edge is over and the output has settled, to end the run
        lines.append(f"bsettled settled 0 v='(time > {START} + slew / 0.6) * (sign * (v({node}) - level) > 0)'")
    if kind == "three_state_enable":
        lines.append(f".ic v({node})={{preset}}")
    lines += [f".option {OPTIONS}", ".control"]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    probe = "i(vhold)" if disable else f"v({node})"
    for rising, before, after in edges:
        v0, v1 = (0, vdd) if rising else (vdd, 0)
        edge = "rise" if rising else "fall"
        out_edge = "rise" if after else "fall"
        for slew in slews:
            for load in loads:
                ramp = slew * 1e-9 / 0.6
                stop = START + ramp + (OFF_WINDOW if disable else 5e-9 + 100e-9 * load / vdd)
                settled = 0.95 if after else 0.05
                step = LIGHT_STEP if load < LIGHT_LOAD else STEP
                lines += [f"alterparam slew = {slew * 1e-9:.6e}", f"alterparam load = {load * 1e-12:.6e}",
                          f"alterparam v0 = {v0}", f"alterparam v1 = {v1}",
                          f"alterparam preset = {vdd if before else 0}",
                          f"alterparam level = {settled * vdd:.4f}", f"alterparam sign = {1 if after else -1}",
                          "reset"]
                if not disable:
                    # the run stops once the output has settled, so its end is read from the data
                    lines.append("stop when v(settled) > 0.5")
                lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                          "let last = length(time) - 1",
                          "let finish = time[last]",
                          f"meas tran start find i(vvdd) at={START / 2:.4e}",
                          "meas tran charge integ i(vvdd) from=0 to=$&finish",
                          f"meas tran ground_start find i(vvss) at={START / 2:.4e}",
                          "meas tran ground integ i(vvss) from=0 to=$&finish",
                          f"meas tran first find {probe} at={START / 2:.4e}",
                          f"let final = {probe}[last]"]
                if disable:
                    # the last crossing, since the enable edge first kicks the current through the gate overlap
                    lines += [f"let threshold = {OFF} * first",
                              f"meas tran delay trig v({pin.lower()}) val={half} {edge}=1 targ i(vhold) val=$&threshold cross=last",
                              "let transition = 0"]
                else:
                    first, second = (low, high) if after else (high, low)
                    lines += [f"meas tran delay trig v({pin.lower()}) val={half} {edge}=1 targ v({node}) val={half} {out_edge}=1",
                              f"meas tran transition trig v({node}) val={first:.4f} {out_edge}=1 targ v({node}) val={second:.4f} {out_edge}=1"]
                lines += [f"echo POINT {int(rising)} {slew} {load} $&finish $&delay $&transition $&charge $&start $&ground $&ground_start $&first $&final",
                          "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    info = {"pin": pin, "output": output, "state": state, "edges": [list(edge) for edge in edges], "kind": kind,
            "slews": list(slews), "loads": list(loads), "vdd": vdd}
    return Run(name=folder.name, folder=folder, deck="\n".join(lines), kind="transition", info=info)


def capacitance_run(cell, ports, corner, netlist, folder, pin, state, slew):
    """Charge over swing into a pin, both edges, with the other inputs held."""
    vdd = corner.vdd
    lines = header(f"{cell} capacitance of {pin} at {corner.name}", corner, netlist, cell, ports)
    ramp = slew * 1e-9 / 0.6
    stop = START + ramp + 2e-9
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {START} 0 {START + ramp:.4e} {vdd} {stop:.4e} {vdd} "
                 f"{stop + ramp:.4e} 0 {2 * stop:.4e} 0)")
    for side, value in state.items():
        lines.append(f"v{side.lower()} {side.lower()} 0 {level(value, vdd)}")
    lines += [f".option {OPTIONS}", ".control", f"tran {ramp / 20:.4e} {2 * stop:.4e} 0 {ramp / 20:.4e}",
              f"meas tran rise integ i(v{pin.lower()}) from=0 to={stop:.4e}",
              f"meas tran fall integ i(v{pin.lower()}) from={stop:.4e} to={2 * stop:.4e}",
              "echo CHARGE $&rise $&fall", "quit", ".endc", ".end", ""]
    return Run(name=folder.name, folder=folder, deck="\n".join(lines), kind="capacitance", info={"pin": pin, "vdd": vdd})


def leakage_run(cell, ports, corner, netlist, folder, inputs):
    """The supply current in every input state."""
    vdd = corner.vdd
    lines = header(f"{cell} leakage at {corner.name}", corner, netlist, cell, ports)
    lines[3] = ".param vdd={} ".format(vdd) + " ".join(f"l{pin.lower()}=0" for pin in inputs)
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{l{pin.lower()}}}")
    lines += [f".option {OPTIONS}", ".control"]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    for values in states:
        lines += [f"alterparam l{pin.lower()} = {vdd if value else 0}" for pin, value in zip(inputs, values)]
        lines += ["reset", "op", f"echo STATE {''.join(map(str, values))} $&i(vvdd)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return Run(name=folder.name, folder=folder, deck="\n".join(lines), kind="leakage", info={"inputs": inputs, "vdd": vdd})


# RUNNING
def ngspice(folder, deck, name="deck.sp"):
    """One batch run of a deck in its own folder, on one thread; its output and its CPU time.

    It runs in a worker process, so a fault of the disk is raised as CharacteriseError, which the
    parent reports in one line, and not as an OSError, which would reach it as a traceback."""
    writing(folder, lambda: folder.mkdir(parents=True, exist_ok=True))
    writing(folder / name, lambda: (folder / name).write_text(deck))
    writing(folder / ".spiceinit", lambda: (folder / ".spiceinit").write_text(spice_init()))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, env=environment,
                                timeout=1800)
    except FileNotFoundError:
        raise CharacteriseError(f"{folder}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice did not end within 30 minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "run.log"
    writing(log, lambda: log.write_bytes(result.stdout + result.stderr))
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice ended with {result.returncode}")
    try:
        output = result.stdout.decode("utf-8")
    except UnicodeDecodeError as error:
        raise CharacteriseError(f"{log}: ngspice printed a byte that is not UTF-8 (at byte {error.start})") from None
    return output, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def writing(path, write):
    try:
        write()
    except OSError as error:
        raise CharacteriseError(f"cannot write {path}: {error.strerror or error}") from None


def execute(run):
    output, seconds = ngspice(run.folder, run.deck)
    figures = read(run, output)
    figures["cpu_seconds"] = seconds
    return figures


def number(text, run, line):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{run.folder}: cannot read {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{run.folder}: {text!r} in {line!r} is no finite number")
    return value


def read(run, output):
    """What a run printed, checked for every point that its deck asked for."""
    if re.search(r"^\s*Error", output, re.M | re.I) or "failed" in output:
        match = re.search(r"^.*(Error|failed).*$", output, re.M | re.I)
        raise CharacteriseError(f"{run.folder}: ngspice reports {match.group(0).strip()!r}")
    if run.kind == "transition":
        points = {}
        for line in output.splitlines():
            if line.startswith("POINT"):
                words = line.split()
                if len(words) != 13:
                    raise CharacteriseError(f"{run.folder}: cannot read {line!r}")
                rising, slew, load = int(words[1]), number(words[2], run, line), number(words[3], run, line)
                figures = [number(word, run, line) for word in words[4:]]
                # first and final are the output's voltage before the edge and at the end of the run, or for
                # a disable run the driver's current
                points[rising, slew, load] = dict(zip(("stop", "delay", "transition", "charge", "start", "ground",
                                                       "ground_start", "first", "final"), figures))
        wanted = [(int(edge[0]), slew, load) for edge in run.info["edges"] for slew in run.info["slews"]
                  for load in run.info["loads"]]
        missing = [key for key in wanted if key not in points]
        if missing:
            raise CharacteriseError(f"{run.folder}: {len(missing)} of {len(wanted)} points are missing, "
                                    f"the first at edge {'rise' if missing[0][0] else 'fall'}, slew {missing[0][1]} ns, load {missing[0][2]} pF")
        if run.info.get("kind") == "three_state_disable":
            released(run, points)
        return {"points": points}
    if run.kind == "capacitance":
        lines = [line for line in output.splitlines() if line.startswith("CHARGE")]
        if len(lines) != 1 or len(lines[0].split()) != 3:
            raise CharacteriseError(f"{run.folder}: no charge was printed")
        rise, fall = (number(word, run, lines[0]) for word in lines[0].split()[1:])
        return {"rise": rise, "fall": fall}
    states = {}
    for line in output.splitlines():
        if line.startswith("STATE"):
            words = line.split()
            if len(words) != 3:
                raise CharacteriseError(f"{run.folder}: cannot read {line!r}")
            states[words[1]] = number(words[2], run, line)
    wanted = 2 ** len(run.info["inputs"])
    if len(states) != wanted:
        raise CharacteriseError(f"{run.folder}: {len(states)} of {wanted} input states were printed")
    return {"states": states}


def released(run, points):
    """Every disabled point must have driven its held output before the edge and carry almost nothing after it."""
    driven = {int(edge[0]): edge[1] for edge in run.info["edges"]}
    for (rising, slew, load), point in sorted(points.items()):
        where = f"{run.folder}: at slew {slew} ns"
        # a driver that holds its output high pushes current into the holding source
        if (point["first"] > 0) != bool(driven[rising]) or point["first"] == 0:
            raise CharacteriseError(f"{where} the output did not drive {'high' if driven[rising] else 'low'} "
                                    f"before the edge ({point['first']:.3g} A)")
        if abs(point["final"]) > FLOATING * abs(point["first"]):
            raise CharacteriseError(f"{where} the output is still driven after the edge: {point['final']:.3g} A "
                                    f"against {point['first']:.3g} A before it")


def run_all(runs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(zip((run.folder for run in runs), pool.map(execute, runs)))


# PLAN
def edges_of(arc, function, enable, state):
    """The (input rising, output before, output after) edges that an arc's state is timed on."""
    if arc.kind == "combinational":
        low = int(evaluate(function, {**state, arc.pin: 0}))
        high = int(evaluate(function, {**state, arc.pin: 1}))
        return ((True, low, high), (False, high, low))
    enabling = arc.sense == "negative_unate" if arc.kind == "three_state_enable" else arc.sense == "positive_unate"
    rising = not enabling if arc.kind == "three_state_enable" else enabling
    driven_at = 0 if (arc.kind == "three_state_enable") == (not rising) else 1
    driven = int(evaluate(function, {**state, arc.pin: driven_at}))
    if arc.kind == "three_state_enable":
        return ((rising, 1 - driven, driven),)
    return ((rising, driven, 1 - driven),)


def label(state):
    return "".join(str(value) for _, value in sorted(state.items())) or "x"


@dataclass
class Plan:
    cell: str
    corner: Corner
    arcs: list
    runs: dict                    # (pin, kind, state) -> Run
    capacitance: dict             # pin -> a Run for each state of the other pins
    leakage: Run
    inputs: list
    outputs: dict


def plan(name, entry, corner, root, out, slews, loads, schematic=None):
    root, out = Path(root), Path(out)
    schematic = parse(schematic or root / "cells" / f"{name}.spice", name)
    netlist = (root / "build" / "extracted" / f"{name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run signoff extract first")
    ports = schematic.ports
    outputs = {output: expression(text) for output, text in entry["function"].items()}
    inputs = [port for port in schematic.signal_ports() if port not in outputs]
    enables = {output: expression(text) for output, text in entry.get("three_state", {}).items()}
    arcs = arcs_of(entry, inputs)
    folder = out / corner.name / name
    runs = {}
    for arc in arcs:
        function, enable = outputs[arc.output], enables.get(arc.output)
        for state in arc.states:
            key = (arc.output, arc.pin, arc.kind, tuple(sorted(state.items())))
            if key in runs:
                continue
            runs[key] = transition_run(name, ports, corner, netlist,
                                       folder / f"{arc.pin.lower()}_{arc.kind.split('_')[-1]}_{label(state)}",
                                       arc.pin, arc.output, state,
                                       edges_of(arc, function, enable, state), slews,
                                       loads[:1] if arc.kind == "three_state_disable" else loads, arc.kind)
    # an input in every state of the other inputs, and a three-state output in every state that turns it off
    held = {pin: every_state([other for other in inputs if other != pin]) for pin in inputs}
    for output, enable in enables.items():
        held[output] = [state for state in every_state(inputs) if evaluate(enable, state)]
        if not held[output]:
            raise CharacteriseError(f"{name}: no input state turns {output} off")
    capacitance = {pin: [capacitance_run(name, ports, corner, netlist, folder / f"cap_{pin.lower()}_{label(state)}",
                                         pin, state, slews[1]) for state in states]
                   for pin, states in held.items()}
    leakage = leakage_run(name, ports, corner, netlist, folder / "leakage", inputs)
    return Plan(name, corner, arcs, runs, capacitance, leakage, inputs, outputs)


# RESULTS
def slowest(tables):
    """The greatest value at each point over several tables of one shape."""
    if not tables:
        raise CharacteriseError("no table to take the slowest of")
    rows, columns = len(tables[0]), len(tables[0][0])
    for table in tables:
        if len(table) != rows or any(len(row) != columns for row in table):
            raise CharacteriseError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(columns)] for i in range(rows)]


def internal_energy(point, vdd, load):
    """One edge's energy in pJ: the supply times the mean of the charge that VDD gave and VSS took over
    the run, each less the leakage of the state before the edge, once the load's own charge in the same
    run is taken out. A rising input pushes gate charge back into VDD, so VDD alone would give a falling
    output a negative energy."""
    supplied = -point["charge"] + point["start"] * point["stop"]
    returned = point["ground"] - point["ground_start"] * point["stop"]
    loaded = load * 1e-12 * abs(point["final"] - point["first"])
    return vdd * (supplied + returned - loaded) / 2 * 1e12


def assemble(plan_, results, slews, loads):
    """Liberty figures of one cell at one corner, in ns, pF, pJ and pW."""
    vdd = plan_.corner.vdd
    timing, power = [], []
    for arc in plan_.arcs:
        tables = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": [],
                  "rise_power": [], "fall_power": []}
        for state in arc.states:
            run = plan_.runs[arc.output, arc.pin, arc.kind, tuple(sorted(state.items()))]
            points = results[run.folder]["points"]
            simulated = run.info["loads"]
            for rising, before, after in run.info["edges"]:
                way = "rise" if after else "fall"
                delay, transition, energy = [], [], []
                for slew in slews:
                    delay.append([]), transition.append([]), energy.append([])
                    for load in loads:
                        # a disabled output is held, so its one simulated load stands for every load
                        point = points[int(rising), slew, load if len(simulated) > 1 else simulated[0]]
                        delay[-1].append(point["delay"] * 1e9)
                        transition[-1].append(point["transition"] * 1e9)
                        if arc.kind != "three_state_disable":
                            energy[-1].append(internal_energy(point, vdd, load))
                tables[f"cell_{way}"].append(delay)
                tables[f"{way}_transition"].append(transition)
                tables[f"{way}_power"].append(energy)
        entry = {"output": arc.output, "pin": arc.pin, "kind": arc.kind, "sense": arc.sense, "when": arc.when,
                 "states": [condition(state) for state in arc.states]}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if tables[key]:
                entry[key] = slowest(tables[key])
        if arc.kind == "three_state_disable":
            # a released output has no edge of its own; its transition is given as the delay, as the kit does
            for way in ("rise", "fall"):
                if f"cell_{way}" in entry:
                    entry[f"{way}_transition"] = entry[f"cell_{way}"]
        timing.append(entry)
        if arc.kind != "three_state_disable" and arc.sense != "non_unate":
            energies = {key: slowest(tables[key]) for key in ("rise_power", "fall_power") if tables[key]}
            for key, table in energies.items():
                least = min(min(row) for row in table)
                if least < 0:
                    raise CharacteriseError(f"{plan_.cell} at {plan_.corner.name}: {key} of {arc.pin} to {arc.output} "
                                            f"is {least:.4g} pJ, below zero")
            power.append({"output": arc.output, "pin": arc.pin, "when": arc.when, **energies})
    pins = {}
    for pin, runs in plan_.capacitance.items():
        # the largest charge over the states of the other pins, each edge on its own
        charges = [results[run.folder] for run in runs]
        rise = max(abs(charge["rise"]) for charge in charges) / vdd * 1e12
        fall = max(abs(charge["fall"]) for charge in charges) / vdd * 1e12
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    states = results[plan_.leakage.folder]["states"]
    leakage = []
    for key, current in sorted(states.items()):
        when = "&".join(pin if bit == "1" else f"!{pin}" for pin, bit in zip(plan_.inputs, key))
        leakage.append({"when": when, "value": -vdd * current * 1e12})
    runs = [*plan_.runs.values(), *itertools.chain(*plan_.capacitance.values()), plan_.leakage]
    return {"cpu_seconds": round(sum(results[run.folder]["cpu_seconds"] for run in runs), 1),
            "cell": plan_.cell, "corner": plan_.corner.name, "vdd": vdd, "temperature": plan_.corner.temperature,
            "index_1": slews, "index_2": loads, "timing": timing, "internal_power": power, "pins": pins,
            "leakage": leakage, "cell_leakage_power": sum(item["value"] for item in leakage) / len(leakage)}



def characterise(table, names, corner_names, root=".", out=None, workers=None, schematics=None,
                 source="cells/cells.toml"):
    """Each cell's figures at each corner into OUT/CORNER/CELL.json. A cell is read from cells/CELL.spice
    unless schematics gives another file, as for the kit's cells."""
    root = Path(root)
    out = Path(out) if out else root / "build" / "char"
    for name in corner_names:
        if name not in CORNERS:
            raise CharacteriseError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    schematics = {name: Path(schematics[name]) if schematics and name in schematics else root / "cells" / f"{name}.spice"
                  for name in names}
    for name in names:
        check_functions(name, table[name], parse(schematics[name], name), source)
    index = kit_index()
    indexes = {name: cell_index(name, table[name], index, source) for name in names}
    chosen = [corner for corner in corners() if corner.name in corner_names]
    plans = [plan(name, table[name], corner, root, out, *indexes[name], schematics[name])
             for corner in chosen for name in names]
    runs = [run for item in plans for run in (*item.runs.values(), *itertools.chain(*item.capacitance.values()),
                                              item.leakage)]
    results = run_all(runs, workers or os.cpu_count())
    written = []
    for item in plans:
        figures = assemble(item, results, *indexes[item.cell])
        path = out / item.corner.name / f"{item.cell}.json"
        files.write_text(path, json.dumps(figures, indent=1, sort_keys=True) + "\n")
        written.append(path)
    return written
