#!/usr/bin/env python3
# Timed paths in OpenSTA against ngspice on the flat netlist
import argparse
import csv
import itertools
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import flat_netlist  # noqa: E402
import plain_deck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STA_SCRIPT = ROOT / "sta" / "timed_paths.tcl"
PATH_LIST = ROOT / "sta" / "paths.csv"
LIBERTY = ROOT / "build" / "ci" / "lib" / "nesa__tt.lib"
MAPPED = ROOT / "build" / "ci" / "mapping" / "alu4_mapped.v"
KIT_SPICE = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MODELS = pathlib.Path("sky130A") / "libs.tech" / "combined"

BOUND = 0.10
EDGES = ("rise", "fall")
SLEW = 0.0531329
LOAD = 0.0005
SDF_DIGITS = 6
MOST_INPUTS = 20
TIMEOUT = 900
ATTEMPTS = 3
SETTLED = 0.01
VDD = plain_deck.VDD
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WARNING = re.compile(r"^\s*(?:warning|error)\b", re.I)

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
MODEL_PARAMETERS = ["mc_mm_switch=0", "mc_pr_switch=0", "corner_factor=1", "process_mc_factor=1",
                    "mismatch_factor=1"]


# a check that can't run, as the other own checks raise it
RunError = plain_deck.CheckError


class Miss(Exception):
    """A path or the SDF round trip failed the check."""


# path list

class Path:
    def __init__(self, design, start, end):
        self.design = design
        self.start = start
        self.end = end
        self.module = None
        self.stages = []
        self.vector = None
        self.moving_sides = []
        self.levels = None
        self.notes = {}
        self.end_net = None
        self.stage_nets = []
        self.ports = []
        self.outputs = []
        self.sta = {}
        self.sta_arrivals = {}
        self.earliest = {}

    @property
    def name(self):
        return f"{self.module or self.design}: {self.start} to {self.end}"

    def cells(self):
        return [cell for _, _, _, cell in self.stages]


def read_path_list(path):
    """Paths of a list file: design (a Verilog file in the project, or 'mapped'), start and end."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    rows = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or next(csv.reader([rows[0][1]])) != ["design", "start", "end"]:
        raise RunError(f"{path}: the first line must be 'design,start,end'")
    paths = []
    for number, line in rows[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != 3 or not all(fields):
            raise RunError(f"{path}: line {number} is not design,start,end: '{line}'")
        paths.append(Path(*fields))
    if not paths:
        raise RunError(f"{path}: no path")
    return paths


# logic of a design

class Logic:
    """The design's cells as truth tables from their Liberty functions, in signal order."""

    def __init__(self, design, library):
        self.design = design
        self.cells = {}
        for instance in design.instances:
            if instance.cell in self.cells:
                continue
            if instance.cell not in library.cells:
                raise RunError(f"{design.origin}: instance {instance.name}: cell {instance.cell} is not in "
                               f"{library.path}")
            self.cells[instance.cell] = truth_table(plain_deck.Cell(library, library.cells[instance.cell]))

        # check one driver a net, then order the instances by signal flow
        driven = set()
        for instance in design.instances:
            inputs, output, _ = self.cells[instance.cell]
            for pin in inputs:
                if instance.pins.get(pin) is None:
                    raise RunError(f"{design.origin}: instance {instance.name}: input {pin} is not connected")
            if instance.pins.get(output) is None:
                continue
            net = design.net(instance.pins[output])
            if net in driven or net in design.inputs() or net in ("0", "1"):
                raise RunError(f"{design.origin}: net {net} has more than one driver")
            driven.add(net)
        self.order = []
        known = {design.net(port) for port in design.inputs()} | {"0", "1"}
        waiting = list(design.instances)
        while waiting:
            ready = [instance for instance in waiting
                     if all(design.net(instance.pins[pin]) in known for pin in self.cells[instance.cell][0])]
            if not ready:
                raise RunError(f"{design.origin}: a loop or an undriven net reaches instance {waiting[0].name}")
            for instance in ready:
                self.order.append(instance)
                output = self.cells[instance.cell][1]
                if instance.pins.get(output) is not None:
                    known.add(design.net(instance.pins[output]))
            waiting = [instance for instance in waiting if instance not in ready]

    def evaluate(self, values):
        """Level of every net (None for high impedance or unknown) under the input levels."""
        levels = {"0": 0, "1": 1}
        levels.update({self.design.net(port): value for port, value in values.items()})
        for instance in self.order:
            inputs, output, table = self.cells[instance.cell]
            if instance.pins.get(output) is None:
                continue
            levels[self.design.net(instance.pins[output])] = table[
                tuple(levels[self.design.net(instance.pins[pin])] for pin in inputs)]
        return levels

    def net_of(self, instance, pin):
        return self.design.net(instance.pins[pin])


def truth_table(cell):
    """Input pins, output pin and the output level for every input level, unknown inputs included."""
    outputs = [name for name, pin in cell.pins.items() if pin.attributes.get("direction") in ("output", "inout")]
    if len(outputs) != 1:
        raise RunError(f"{cell.library.path}: {cell.name} has {len(outputs)} outputs, the paths need one")
    pin = cell.pins[outputs[0]]
    known = {}
    for vector in plain_deck.vectors(cell.inputs):
        known[tuple(vector[name] for name in cell.inputs)] = cell.output_level(pin, vector)

    # resolve an unknown input only where every choice for it agrees
    table = {}
    for key in itertools.product((0, 1, None), repeat=len(cell.inputs)):
        choices = {known[filled] for filled in itertools.product(*[(0, 1) if level is None else (level,)
                                                                    for level in key])}
        table[key] = choices.pop() if len(choices) == 1 else None
    return cell.inputs, outputs[0], table


def sensitise(path, logic):
    """The first vector of the other inputs in which every stage moves: fewest stages that a side input
    moves on its own first, then fewest moving side inputs, then fewest floating nets."""
    others = [port for port in logic.design.inputs() if port != path.start]
    if len(others) > MOST_INPUTS:
        raise RunError(f"{path.name}: {len(others)} other inputs, too many to enumerate")
    stages = [(logic_instance(logic, name), pin, output) for name, pin, output, _ in path.stages]

    best = None
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, levels))
        low = logic.evaluate(dict(vector, **{path.start: 0}))
        high = logic.evaluate(dict(vector, **{path.start: 1}))
        moving = moving_sides(stages, logic, low, high)
        if moving is None:
            continue
        notes = {edge: pre_empted(stages, logic, low, high, edge) for edge in EDGES} if moving else {}
        floating = sum(level is None for levels in (low, high) for level in levels.values())
        score = (sum(len(found) for found in notes.values()), len(moving), floating)
        if best is None or score < best[0]:
            best = (score, vector, moving, notes, low, high)
            if score == (0, 0, 0):
                break
    if best is None:
        raise Miss(f"{path.name}: no vector of the other inputs moves every cell of the path")
    _, path.vector, path.moving_sides, notes, low, high = best
    path.levels = {0: low, 1: high}
    path.notes = {edge: notes.get(edge, []) for edge in EDGES}
    path.end_net = logic.design.net(path.end)
    path.stage_nets = [logic.net_of(instance, output) for instance, _, output in stages]
    path.ports = logic.design.ports
    path.outputs = logic.design.outputs()


def moving_sides(stages, logic, low, high):
    """Side inputs of the stages that move with the start, or None where a stage holds or floats."""
    moving = []
    for instance, pin, output in stages:
        out = logic.net_of(instance, output)
        if low[out] is None or high[out] is None or low[out] == high[out]:
            return None
        for side in logic.cells[instance.cell][0]:
            net = logic.net_of(instance, side)
            if low[net] is None or high[net] is None:
                return None
            if side != pin and low[net] != high[net]:
                moving.append(f"{instance.name}/{side}")
    return moving


def logic_instance(logic, name):
    for instance in logic.design.instances:
        if instance.name == name:
            return instance
    raise RunError(f"{logic.design.origin}: OpenSTA names instance {name}, which the netlist lacks")


def pre_empted(stages, logic, low, high, edge):
    """Stages whose moving side inputs change the output on their own, before the path's input does."""
    before, after = (low, high) if edge == "rise" else (high, low)
    found = []
    for instance, pin, output in stages:
        inputs, _, table = logic.cells[instance.cell]
        nets = {side: logic.net_of(instance, side) for side in inputs}
        sides = [side for side in inputs if side != pin and before[nets[side]] != after[nets[side]]]
        if not sides:
            continue
        key = tuple(before[nets[side]] if side == pin else after[nets[side]] for side in inputs)
        if table[key] == after[logic.net_of(instance, output)]:
            found.append(f"{instance.name}/{'+'.join(sides)}")
    return found


# OpenSTA

def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        if "{" in text or "}" in text or "\\" in text:
            raise RunError(f"value '{text}' cannot be passed to Tcl")
        return "{" + text + "}"
    return text


def tcl_list(items):
    return "{" + " ".join(tcl_word(item) if not isinstance(item, list) else tcl_list(item) for item in items) + "}"


def run(command, folder, log, timeout=TIMEOUT):
    """Run command in folder, its output to log; exit status and the output."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} ran past {timeout} s in {folder}") from None
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from None
    (folder / log).write_text(result.stdout)
    return result.returncode, result.stdout


def run_sta(folder, tag, settings, paths):
    """One OpenSTA session of sta/timed_paths.tcl; its log."""
    lines = [f"set {name} {tcl_word(value)}" for name, value in settings.items()]
    lines.append(f"set step {tag}")
    lines.append("set paths {")
    lines += ["  " + tcl_list(path) for path in paths]
    lines.append("}")
    lines.append(f"source {tcl_word(STA_SCRIPT)}")
    (folder / f"sta_{tag}.tcl").write_text("\n".join(lines) + "\n")

    print(f"timed paths: in {folder}: sta -no_init -no_splash -exit sta_{tag}.tcl", flush=True)
    status, text = run(["sta", "-no_init", "-no_splash", "-exit", f"sta_{tag}.tcl"], folder, f"sta_{tag}.log")
    log = folder / f"sta_{tag}.log"
    problems = [line.strip() for line in text.splitlines() if WARNING.search(line)]
    if status != 0:
        raise RunError(f"sta exited {status}, see {log}\n  " + "\n  ".join(problems or text.splitlines()[-5:]))
    if problems:
        raise Miss(f"sta printed {len(problems)} warning or error line(s), see {log}\n  " + "\n  ".join(problems))
    return text


def sections(text, log):
    """The report of each '== path NAME EDGE' marker, by (name, edge), and the text after other markers."""
    found = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"== path (.+) (rise|fall|any)", line)
        if match:
            if current is not None:
                raise RunError(f"{log}: report of {current} not closed")
            current = (match.group(1), match.group(2))
            if current in found:
                current = (*current, "again")
            if current in found:
                raise RunError(f"{log}: report of {current[:2]} printed three times")
            found[current] = []
            continue
        if line == "== end":
            if current is None:
                raise RunError(f"{log}: '== end' outside a report")
            current = None
            continue
        if line.startswith("== "):
            found[line[3:]] = []
            continue
        if current is not None:
            found[current].append(line)
    if current is not None:
        raise RunError(f"{log}: report of {current} not closed")
    return {key: "\n".join(lines) for key, lines in found.items()}


def report_of(found, key, where):
    """The parsed path report of one section; a missing section fails."""
    if key not in found:
        raise RunError(f"{where}: no report section")
    return parse_path(found[key], where)


ROW = re.compile(r"^\s*((?:" + NUMBER + r"\s+)*)([v^])\s+(\S+)\s+\((\S+)\)\s*$")


def parse_path(text, where):
    """Start, end, their edges, the arrival and the rows (pin, cell, edge, delay, slew) of one reported path."""
    if re.search(r"^No paths found\.", text, re.M):
        raise Miss(f"{where}: OpenSTA finds no path")
    if len(re.findall(r"^Startpoint: ", text, re.M)) != 1:
        raise RunError(f"{where}: not exactly one path in the report")
    start = re.search(r"^Startpoint: (\S+) \(input port\)", text, re.M)
    end = re.search(r"^Endpoint: (\S+) \(output port\)", text, re.M)
    arrival = re.search(r"^\s*(" + NUMBER + r")\s+data arrival time\s*$", text, re.M)
    header = re.search(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$", text, re.M)
    if not (start and end and arrival and header):
        raise RunError(f"{where}: unreadable path report")
    body = text[header.end():arrival.start()]
    rows = []
    for line in body.splitlines():
        if not line.strip() or re.fullmatch(r"-+", line.strip()):
            continue
        if re.fullmatch(r"\s*(" + NUMBER + r")\s+(" + NUMBER + r")\s+[v^] input external delay\s*", line):
            continue
        match = ROW.match(line)
        if not match:
            raise RunError(f"{where}: unparsed report line '{line.strip()}'")
        figures = [float(word) for word in match.group(1).split()]
        if len(figures) not in (3, 4) or not all(math.isfinite(value) for value in figures):
            raise RunError(f"{where}: unparsed report line '{line.strip()}'")
        slew, delay, time_ns = figures[-3:]
        rows.append({"pin": match.group(3), "cell": match.group(4), "edge": "rise" if match.group(2) == "^" else "fall",
                     "delay": delay, "slew": slew, "time": time_ns})
    if len(rows) < 2 or rows[0]["cell"] != "in" or rows[-1]["cell"] != "out":
        raise RunError(f"{where}: the report does not run from an input port to an output port")
    return {"start": start.group(1), "end": end.group(1), "start_edge": rows[0]["edge"],
            "end_edge": rows[-1]["edge"], "arrival": float(arrival.group(1)), "rows": rows}


def stages_of(report, where):
    """(instance, input pin, output pin, cell) of each cell of a reported path."""
    pins = report["rows"][1:-1]
    if len(pins) % 2:
        raise RunError(f"{where}: the report has an odd number of cell pins")
    stages = []
    for entry, exit_ in zip(pins[::2], pins[1::2]):
        instance, pin = entry["pin"].rsplit("/", 1)
        out_instance, output = exit_["pin"].rsplit("/", 1)
        if instance != out_instance or entry["cell"] != exit_["cell"]:
            raise RunError(f"{where}: {entry['pin']} and {exit_['pin']} are not the pins of one cell")
        stages.append((instance, pin, output, entry["cell"]))
    return stages


def through_pins(path):
    pins = []
    for instance, pin, output, _ in path.stages:
        pins += [f"{instance}/{pin}", f"{instance}/{output}"]
    return pins


def check_stages(path, logic):
    """Each stage drives the next one's pin, as the netlist connects them."""
    net = logic.design.net(path.start)
    for name, pin, output, cell in path.stages:
        instance = logic_instance(logic, name)
        if instance.cell != cell or logic.net_of(instance, pin) != net:
            raise RunError(f"{path.name}: OpenSTA's {name}/{pin} ({cell}) is not on net {net} of the netlist")
        net = logic.net_of(instance, output)
    if net != logic.design.net(path.end):
        raise RunError(f"{path.name}: the last stage drives {net}, not {path.end}")


# SDF round trip

def compare_sdf(before, after, where):
    """Lines naming every arc and path whose delay moved by more than the last digit written."""
    step = 10.0 ** -SDF_DIGITS
    changes = []
    if [row["pin"] for row in before["rows"]] != [row["pin"] for row in after["rows"]]:
        return [f"{where}: the path runs through other pins after read_sdf"]
    for old, new in zip(before["rows"], after["rows"]):
        if abs(new["delay"] - old["delay"]) > step * 1.0001:
            changes.append(f"{where}: {old['pin']} {old['delay']:.6f} ns before, {new['delay']:.6f} ns after")
    if abs(after["arrival"] - before["arrival"]) > step * len(before["rows"]) * 1.0001:
        changes.append(f"{where}: arrival {before['arrival']:.6f} ns before, {after['arrival']:.6f} ns after")
    return changes


# ngspice

def probe(net, nodes, ports):
    """The deck's name for a net of the design: a port's outer node, or the node inside xdesign."""
    return ports[net] if net in ports else f"xdesign.{nodes[net]}"


def deck_text(path, edge, settle, flat, ports, nodes, module, thresholds, load, slew, pdk_root):
    """A deck of the flat netlist: the start makes the opposite edge, settles, then the measured edge."""
    opposite = "fall" if edge == "rise" else "rise"
    ramp = plain_deck.ramp_time(slew, thresholds, edge)
    t_first = 0.1
    t_edge = t_first + ramp + settle
    stop = t_edge + ramp + settle
    before, after = (path.levels[0], path.levels[1]) if edge == "rise" else (path.levels[1], path.levels[0])

    lines = [f"* Timed path {path.name}, start {edge}"]
    lines += [f".param {parameter}" for parameter in MODEL_PARAMETERS]
    lines += [f'.include "{pdk_root / MODELS / name}"' for name in MODEL_FILES]
    lines += [".temp 25", "", f'.include "{flat}"', "", "* supplies", plain_deck.supply_sources(), ""]

    # drive the start's two edges, then hold the other inputs at the vector
    lines.append("* start: the opposite edge, then the measured edge")
    initial = 1 if edge == "rise" else 0
    points = [(0.0, VDD * initial)]
    points += plain_deck.edge_points(t_first, slew, opposite, thresholds)
    points += plain_deck.edge_points(t_edge, slew, edge, thresholds)
    lines.append(plain_deck.pwl_source("start", ports[path.start], points))
    lines.append("* other inputs")
    for port, level in path.vector.items():
        lines.append(f"vin_{ports[port]} {ports[port]} 0 {VDD * level:g}")

    # load every output as set_load does
    lines.append("* outputs")
    for number, port in enumerate(path.outputs):
        lines.append(f"cload{number} {ports[port]} 0 {load:.10g}p")
    lines += [f"xdesign {' '.join(ports[port] for port in path.ports)} vgnd vnb vpb vpwr {module}", ""]

    # Measure the end before and after, the delay, and each stage's last crossing. The run goes 10 ps past
    # the last measure, because a find at the stop time itself can fall outside the last time point.
    end = ports[path.end]
    end_edge = "rise" if after[path.end_net] else "fall"
    lines += [
        f".tran 0.1p {stop + 0.01:.9g}n 0 1p",
        f".meas tran before find v({end}) at={t_edge:.9g}n",
        f".meas tran after find v({end}) at={stop:.9g}n",
        f".meas tran delay trig v({ports[path.start]}) val={thresholds[f'input_{edge}'] * VDD:.6g} {edge}=1 "
        f"targ v({end}) val={thresholds[f'output_{end_edge}'] * VDD:.6g} {end_edge}=last",
        f".meas tran stage0 when v({ports[path.start]})={thresholds[f'input_{edge}'] * VDD:.6g} {edge}=1",
    ]
    for number, net in enumerate(path.stage_nets, 1):
        stage_edge = "rise" if after[net] else "fall"
        lines.append(f".meas tran stage{number} when v({probe(net, nodes, ports)})="
                     f"{thresholds[f'output_{stage_edge}'] * VDD:.6g} {stage_edge}=last")
    lines += ["", ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", before[path.end_net], after[path.end_net]


def simulate(job):
    """ngspice's start to end delay and each stage's arrival, in ns, for one path and start edge."""
    path, edge, folder, settings = job
    settle = 0.5 + 2.0 * max(path.sta.values())
    name = plain_deck.safe_name(f"{path.module}_{path.start}_{path.end}_{edge}")
    log = folder / f"{name}.log"
    stages = [f"stage{number}" for number in range(len(path.stages) + 1)]
    for attempt in range(1, ATTEMPTS + 1):
        deck, before_level, after_level = deck_text(path, edge, settle, **settings)
        (folder / f"{name}.sp").write_text(deck)
        status, text = run(["ngspice", "-b", f"{name}.sp"], folder, log.name)
        if status != 0:
            raise RunError(f"ngspice exited {status} on {folder / (name + '.sp')}, see {log}")
        measures = plain_deck.read_measures(text, ["before", "after", "delay"] + stages, str(log))
        if (abs(measures["before"] - VDD * before_level) <= SETTLED * VDD
                and abs(measures["after"] - VDD * after_level) <= SETTLED * VDD):
            arrivals = [(measures[stage] - measures["stage0"]) * 1e9 for stage in stages[1:]]
            return measures["delay"] * 1e9, arrivals
        settle *= 2
    raise RunError(f"{path.name} {edge}: {path.end} did not settle at {VDD * before_level:g} V before the edge and "
                   f"{VDD * after_level:g} V after it in {ATTEMPTS} attempts, see {log}")


def simulate_design(design, paths, library, source, folder, slew, load, pdk_root):
    """ngspice's delay and stage arrivals for each path and start edge, on the design's flat netlist."""
    flat = folder / f"{design.name}.spice"
    ports, nodes = flat_netlist.write_spice(design, source, flat)
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)

    # The kit's spinit sets ngbehavior=hsa so that nf and W read as the kit means them. ngspice -b
    # reads .spiceinit from its working folder, so the settings are placed beside the decks.
    (decks / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    settings = {"flat": flat.resolve(), "ports": ports, "nodes": nodes, "module": design.name,
                "thresholds": library.thresholds(), "load": load, "slew": slew,
                "pdk_root": pathlib.Path(pdk_root).resolve()}
    jobs = [(path, edge, decks, settings) for path in paths for edge in EDGES]
    print(f"timed paths: {design.name}: {len(jobs)} ngspice runs in {decks}", flush=True)
    return dict(zip([(path, edge) for path, edge, _, _ in jobs], plain_deck.run_all(jobs, simulate)))


# comparison

def path_error(sta_ns, ngspice_ns):
    if not (ngspice_ns > 0 and math.isfinite(sta_ns)):
        raise RunError(f"ngspice delay {ngspice_ns} ns cannot be compared")
    return (sta_ns - ngspice_ns) / ngspice_ns


def beyond_bound(results):
    return [result for result in results if abs(result["error"]) > BOUND]


def worst(results):
    """The result with the largest error magnitude."""
    if not results:
        raise RunError("no path was timed")
    return max(results, key=lambda result: abs(result["error"]))


def median(results):
    return statistics.median(abs(result["error"]) for result in results)


def result_lines(result):
    """The verdict of one path edge; a missed edge adds each stage's arrival in both tools."""
    passed = not beyond_bound([result])
    line = (f"{result['name']} start {result['edge']}: {len(result['cells'])} cells, sta {result['sta']:.6f} ns, "
            f"ngspice {result['ngspice']:.6f} ns, error {100 * result['error']:+.2f} %: {'ok' if passed else 'MISS'}")
    if result["note"]:
        line += (f" (side inputs move {', '.join(result['note'])} on their own, so OpenSTA's earliest arrival is "
                 f"compared; the path itself arrives at {result['sta_path']:.6f} ns)")
    lines = [line]
    if not passed:
        lines += [f"  arrival at {stage}: sta {sta:.6f} ns, ngspice {ngspice:.6f} ns"
                  for stage, sta, ngspice in result["stages"]]
    return lines


KIT_PREFIX = "sky130_fd_sc_hd__"


def report_text(results, options, commit, command):
    """doc/paths.rst as the run writes it."""
    worst_result = worst(results)
    lines = [
        ".. Generated by scripts/timed_paths.py; do not edit.",
        f".. Command: {command}",
        "",
        "Timed paths",
        "===========",
        "",
        "nesa's tables are held to their bound cell by cell. Here whole paths are timed as you would time "
        "them: OpenSTA reads the merged Liberty and the design, the pin capacitances of the receiving gates "
        "load each net, and slews pass from cell to cell. ngspice simulates the same paths on the flat "
        "transistor netlist, in which every instance is its cell's subcircuit and the receiving gates load "
        "every net. Every path must be within 10 % of ngspice on both start edges.",
        "",
        "The other inputs hold a vector, found by enumerating them, in which a change at the start moves "
        "every cell of the path. OpenSTA takes the same vector by set_case_analysis, so it uses the when arcs "
        "of that state. OpenSTA 3.1.0 still merges into each pin the slews of the timing edges that the case "
        "disables, so the check disables those edges as well. The start is a straight ramp of "
        f"{options.slew:g} ns from 20 % to 80 %, after the opposite edge, and every output carries "
        f"{options.load:g} pF. Delays run from the start's 50 % crossing to the end's, and the error is "
        "(OpenSTA - ngspice) / ngspice.",
        "",
        f"The table comes from a run at commit {commit} with ``{command}``. The worst error is "
        f"{100 * worst_result['error']:+.2f} % ({worst_result['name']}, start {worst_result['edge']}), and the "
        f"median magnitude is {100 * median(results):.2f} % over {len(results)} path edges. Kit cells are "
        f"named without the prefix {KIT_PREFIX}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - path",
        "     - cells",
        "     - start",
        "     - OpenSTA ns",
        "     - ngspice ns",
        "     - error %",
    ]
    for result in results:
        cells = " ".join(cell.removeprefix(KIT_PREFIX) for cell in result["cells"])
        lines += [
            f"   * - {result['name']}",
            f"     - {cells}",
            f"     - {result['edge']}",
            f"     - {result['sta']:.4f}",
            f"     - {result['ngspice']:.4f}",
            f"     - {100 * result['error']:+.2f}",
        ]

    # name the edges that another path ends
    for result in results:
        if result["note"]:
            moving = "rising" if result["edge"] == "rise" else "falling"
            lines += ["", f"In {result['name']} with the start {moving}, no vector holds every side input, and "
                          f"{', '.join(result['note'])} moves its cell's output before the path's own input "
                          "arrives, so the end moves along a shorter path and the listed path is false for that "
                          "edge. The table compares ngspice with OpenSTA's earliest arrival at the end under the "
                          f"same case ({result['sta']:.4f} ns, min path); through the listed path OpenSTA gives "
                          f"{result['sta_path']:.4f} ns."]
    return "\n".join(lines) + "\n"


# the run

def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Time whole paths in OpenSTA and simulate them in ngspice on the "
                                                 "flat transistor netlist.")
    parser.add_argument("out", type=pathlib.Path, help="folder for netlists, decks, logs and the report (under build/)")
    parser.add_argument("--liberty", type=pathlib.Path, default=LIBERTY, help="merged Liberty library")
    parser.add_argument("--paths", type=pathlib.Path, action="append",
                        help=f"path list, design,start,end a line (default {PATH_LIST.relative_to(ROOT)}); "
                             "give it again to add a list")
    parser.add_argument("--mapped", type=pathlib.Path, default=MAPPED, help="netlist that 'mapped' names")
    parser.add_argument("--cells", type=pathlib.Path, default=ROOT / "cells", help="folder of the own cells' netlists")
    parser.add_argument("--slew", type=float, default=SLEW, help="input transition of the start, 20-80 %%, ns")
    parser.add_argument("--load", type=float, default=LOAD, help="load on every output, pF")
    parser.add_argument("--pdk-root", type=pathlib.Path, default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    parser.add_argument("--commit", help="commit named in the report (default: git describe --always --dirty)")
    options = parser.parse_args(argv)
    options.paths = options.paths or [PATH_LIST]
    return options


def design_file(path, options):
    if path.design == "mapped":
        return options.mapped.resolve()
    file = (ROOT / path.design).resolve()
    if not file.is_relative_to(ROOT):
        raise RunError(f"design {path.design} lies outside the project")
    return file


def commit_name(options):
    if options.commit:
        return options.commit
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def time_design(file, paths, options, folder, library, source):
    """Sensitise, time and simulate the paths of one design; one result a path and edge."""
    design = flat_netlist.read_verilog(file)
    logic = Logic(design, library)
    folder.mkdir(parents=True, exist_ok=True)
    for path in paths:
        path.module = design.name
        for port, kind in ((path.start, "input"), (path.end, "output")):
            if design.directions.get(port) != kind:
                raise RunError(f"{path.name}: {port} is not an {kind} of {design.name}")
    settings = {"liberty": options.liberty.resolve(), "netlist": file, "design": design.name,
                "slew": f"{options.slew:.10g}", "load": f"{options.load:.10g}", "sdf": folder / f"{design.name}.sdf"}

    # find the worst path from each start to its end, either edge
    text = run_sta(folder, "worst", settings, [[path.name, path.start, path.end] for path in paths])
    found = sections(text, folder / "sta_worst.log")
    for path in paths:
        where = f"{path.name} (sta_worst.log)"
        report = report_of(found, (path.name, "any"), where)
        path.stages = stages_of(report, where)
        check_stages(path, logic)
        print(f"timed paths: {path.name}: {len(path.stages)} cells, {' '.join(path.cells())}", flush=True)

    # write and read back the SDF, in a session without case analysis
    text = run_sta(folder, "sdf", settings, [[path.name, path.start, path.end, through_pins(path)] for path in paths])
    found = sections(text, folder / "sta_sdf.log")
    changes = []
    for path in paths:
        for edge in EDGES:
            where = f"{path.name} start {edge} (sta_sdf.log)"
            changes += compare_sdf(report_of(found, (path.name, edge), f"{where}, before read_sdf"),
                                   report_of(found, (path.name, edge, "again"), f"{where}, after read_sdf"), where)
    if "sdf read" not in found:
        raise RunError(f"{folder / 'sta_sdf.log'}: the run stops before read_sdf")
    if changes:
        raise Miss(f"SDF round trip of {design.name} changes delays:\n  " + "\n  ".join(changes))
    print(f"timed paths: {design.name}: write_sdf -digits {SDF_DIGITS} and read_sdf leave every path delay "
          f"within {10.0 ** -SDF_DIGITS:g} ns an arc, without a warning", flush=True)

    # find a sensitising vector for each path
    for path in paths:
        sensitise(path, logic)
        held = " ".join(f"{port}={level}" for port, level in path.vector.items())
        print(f"timed paths: {path.name}: {held}", flush=True)
        if path.moving_sides:
            print(f"timed paths: {path.name}: no vector holds every side input; side inputs that move: "
                  f"{' '.join(path.moving_sides)}", flush=True)

    # time each path in OpenSTA under its vector
    text = run_sta(folder, "case", settings, [[path.name, path.start, path.end, through_pins(path),
                                               [item for pair in path.vector.items() for item in pair]]
                                              for path in paths])
    found = sections(text, folder / "sta_case.log")
    for path in paths:
        for edge in EDGES:
            where = f"{path.name} start {edge} (sta_case.log)"
            report = report_of(found, (path.name, edge), where)
            if [row["pin"] for row in report["rows"][1:-1]] != through_pins(path):
                raise RunError(f"{where}: OpenSTA's path leaves the pins it was given")
            end_edge = "rise" if path.levels[1 if edge == "rise" else 0][path.end_net] else "fall"
            if report["start_edge"] != edge or report["end_edge"] != end_edge:
                raise Miss(f"{where}: OpenSTA times {path.end} {report['end_edge']}, the cells' functions "
                           f"make it {end_edge}")
            path.sta[edge] = report["arrival"]
            path.sta_arrivals[edge] = [row["time"] for row in report["rows"][2:-1:2]]

            # A side input that moves a stage's output on its own ends the edge along another path, so
            # ngspice sees the end move at the earliest arrival, which OpenSTA gives as the min path.
            if path.notes[edge]:
                where = f"{path.name} start {edge}, earliest arrival (sta_case.log)"
                earliest = report_of(found, (f"{path.name}:earliest", edge), where)
                if earliest["start_edge"] != edge or earliest["end_edge"] != end_edge:
                    raise Miss(f"{where}: OpenSTA's earliest path times {path.end} {earliest['end_edge']}, the "
                               f"cells' functions make it {end_edge}")
                path.earliest[edge] = earliest["arrival"]

    # simulate the flat netlist
    simulated = simulate_design(design, paths, library, source, folder, options.slew, options.load,
                                options.pdk_root)

    results = []
    for (path, edge), (delay, arrivals) in simulated.items():
        stages = [f"{name}/{pin}->{output} ({cell})" for name, pin, output, cell in path.stages]
        compared = path.earliest.get(edge, path.sta[edge])
        result = {"name": path.name, "edge": edge, "cells": path.cells(), "sta": compared, "ngspice": delay,
                  "error": path_error(compared, delay), "note": path.notes[edge], "sta_path": path.sta[edge],
                  "stages": list(zip(stages, path.sta_arrivals[edge], arrivals))}
        for line in result_lines(result):
            print(line, flush=True)
        results.append(result)
    return results


def check(options, command):
    started = time.monotonic()
    folder = options.out.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise RunError(f"{folder}: the output folder must be under build/, outside the sources")
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    kit = options.pdk_root / KIT_SPICE
    for file in [options.liberty, STA_SCRIPT, kit, *options.paths]:
        if not pathlib.Path(file).is_file():
            raise RunError(f"{file}: no such file")
    if not (options.slew > 0 and options.load >= 0 and math.isfinite(options.slew) and math.isfinite(options.load)):
        raise RunError("slew must be positive and load not negative")
    folder.mkdir(parents=True, exist_ok=True)

    # read the lists, then the library's cells and header
    paths = [path for list_file in options.paths for path in read_path_list(list_file)]
    listed = [(path.design, path.start, path.end) for path in paths]
    twice = sorted({entry for entry in listed if listed.count(entry) > 1})
    if twice:
        raise RunError("paths listed twice: " + ", ".join(",".join(entry) for entry in twice))
    designs = {}
    for path in paths:
        file = design_file(path, options)
        if not file.is_file():
            raise RunError(f"{file}: no such file")
        designs.setdefault(file, []).append(path)
    library = plain_deck.Library(options.liberty)
    print(f"timed paths: {len(paths)} paths in {len(designs)} designs, {len(library.cells)} cells in "
          f"{options.liberty}; start slew {options.slew:g} ns, load {options.load:g} pF on every output", flush=True)
    source = flat_netlist.CellSource(options.cells, kit)

    results = []
    for file, design_paths in designs.items():
        results += time_design(file, design_paths, options, folder / file.stem, library, source)

    # judge every path and edge, then write the report
    misses = beyond_bound(results)
    worst_result = worst(results)
    print(f"timed paths: worst error {100 * worst_result['error']:+.2f} % ({worst_result['name']}, start "
          f"{worst_result['edge']}), median magnitude {100 * median(results):.2f} % over {len(results)} path edges",
          flush=True)
    report = folder / "paths.rst"
    report.write_text(report_text(results, options, commit_name(options), command))
    print(f"timed paths: report in {report}", flush=True)
    print(f"timed paths: {time.monotonic() - started:.1f} s", flush=True)
    return misses


def main(argv=None):
    options = arguments(argv)
    command = " ".join(["python3", "scripts/timed_paths.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        misses = check(options, command)
    except (RunError, flat_netlist.NetlistError) as error:
        print(f"timed paths: cannot run: {error}", flush=True)
        print("timed paths: NOT RUN", flush=True)
        return 2
    except Miss as error:
        print(f"timed paths: {error}", flush=True)
        print("timed paths: FAIL", flush=True)
        return 1
    if misses:
        print(f"timed paths: FAIL, {len(misses)} path edge(s) beyond {100 * BOUND:g} %", flush=True)
        return 1
    print(f"timed paths: PASS, every path edge within {100 * BOUND:g} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
