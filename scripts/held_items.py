#!/usr/bin/env python3
# Held-item check against plain ngspice decks
import argparse
import csv
import decimal
import fnmatch
import glob
import io
import json
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plain_deck import (CheckError, Cell, Library, VDD, arc_states, compare, edge_points, evaluate,  # noqa: E402
                        extract_subckt, fill, netlist_path, node_name, pdk_root, port_nodes, pwl_source, pwl_text,
                        read_measures, read_table, read_template, run_all, run_deck, safe_name, state_text,
                        supply_sources, vectors)

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "decks" / "held_item.sp"
RECORD_FIELDS = ["item", "slew_ps", "load_ff", "waveform", "start_v", "state", "ngspice_ps"]
TABLE_AGREEMENT = 0.005
ATTEMPTS = 4
PULL_SIEMENS = 0.01
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ITEM_TEXT = re.compile(
    rf"^the table gives (?P<table>{NUMBER}) ps at slew (?P<slew>{NUMBER}) ps \((?P<waveform>[^)]*)\), "
    rf"load (?P<load>{NUMBER}) fF(?:, (?P<output>\w+) starting at (?P<start>{NUMBER}) V)?; "
    rf"ngspice (?P<low>{NUMBER})(?: to (?P<high>{NUMBER}))? ps"
    rf"(?: \((?P<percent>{NUMBER})%, allowed (?P<allowed>{NUMBER}) ps\))?"
    rf"(?: from (?P<state>\S+=[01](?: \S+=[01])*))?(?:; .*)?$")
ITEM_NAME = re.compile(
    r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^-/@~]+)-(?P<output>[^/@~]+)"
    r"(?:@(?P<when>[^/~]+))?(?:~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?P<between>/between)?$")
WAVEFORMS = {"a straight ramp": "ramp", "the library's driver waveform": "library"}


# pending rows, names and texts

def printed(value):
    """Four significant digits in plain notation, as signoff prints its figures."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def held_rows(pending, name):
    """Item patterns of the pending rows NAME:arcs:ITEM whose reason starts with 'tool:'."""
    try:
        lines = pathlib.Path(pending).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {pending}: {error.strerror}")
    patterns = []
    for line in lines:
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        parts = key.split(":", 2)
        if len(parts) != 3 or parts[1] != "arcs" or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        if reason.startswith("tool:"):
            patterns.append(parts[2])
    return patterns


def parse_name(item):
    match = ITEM_NAME.match(item)
    if not match:
        raise CheckError(f"cannot parse the item name {item!r}")
    fields = match.groupdict()
    fields["between"] = bool(fields["between"])
    return fields


def parse_state(text):
    vector = {}
    for pair in text.split():
        pin, value = pair.split("=")
        vector[pin] = int(value)
    return vector


def parse_text(text):
    """Point, state and figures of a signoff arcs item text; the printed numbers stay as strings."""
    match = ITEM_TEXT.match(text.strip())
    if not match or match.group("waveform") not in WAVEFORMS:
        raise CheckError(f"cannot parse the item text {text!r}")
    fields = match.groupdict()
    return {
        "table_ps": float(fields["table"]),
        "slew_ps": fields["slew"],
        "load_ff": fields["load"],
        "waveform": WAVEFORMS[fields["waveform"]],
        "start_v": fields["start"] or "",
        "state": fields["state"] or "",
        "ngspice_ps": fields["high"] or fields["low"],
    }


def match_items(patterns, names, statuses, origin):
    """Names held by the patterns: an exact name must exist, a wildcard takes the failing items it matches."""
    held = []
    for pattern in patterns:
        if any(mark in pattern for mark in "*?["):
            found = [name for name in names if fnmatch.fnmatchcase(name, pattern) and statuses.get(name) != "pass"]
            if not found:
                raise CheckError(f"the pending row arcs:{pattern} matches no failing item of {origin}")
        elif pattern in names:
            found = [pattern]
        else:
            raise CheckError(f"the held item {pattern} is missing from {origin}")
        held += [name for name in found if name not in held]
    return held


# report and record

def items_from_report(path, patterns):
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise CheckError(f"no report {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise CheckError(f"cannot read the report {path}: {error}")
    try:
        entries = {entry["name"]: entry for entry in report["checks"]["arcs"]["items"]}
    except (KeyError, TypeError):
        raise CheckError(f"the report {path} has no checks.arcs.items")
    held = match_items(patterns, list(entries), {name: entry.get("status") for name, entry in entries.items()}, path)

    items = {}
    for name in held:
        entry = entries[name]
        fields = parse_text(entry.get("text", ""))
        try:
            figures = [float(value) for value in entry["ngspice_ps"]]
            fields["report_table_ps"] = float(entry["table_ps"])
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: item {name} has no table_ps and ngspice_ps figures")
        if not figures:
            raise CheckError(f"{path}: item {name} has no ngspice figure")
        # The text names the figure signoff judged: the largest of a range over states, or one run. For a
        # missed item ngspice_ps also holds a second run of signoff's own, which the text does not use.
        judged = float(fields["ngspice_ps"])
        closest = min(figures, key=lambda figure: abs(figure - judged))
        if abs(closest - judged) > 0.0005 * abs(judged) + 0.01:
            raise CheckError(f"{path}: item {name} prints {judged} ps, which is none of its ngspice_ps {figures}")
        fields["signoff_ps"] = closest
        fields["ngspice_ps"] = printed(closest)
        items[name] = fields
    return items


def write_record(path, items, command, report):
    buffer = io.StringIO()
    buffer.write("# Generated by scripts/held_items.py. Do not edit: rewrite it with the command below.\n")
    buffer.write(f"# Command: {command}\n")
    buffer.write(f"# From the arcs items of {report}: the point, state and ngspice figure of each held item.\n")
    writer = csv.DictWriter(buffer, fieldnames=RECORD_FIELDS, lineterminator="\n")
    writer.writeheader()
    for name in sorted(items):
        writer.writerow({"item": name, **{field: items[name][field] for field in RECORD_FIELDS[1:]}})
    pathlib.Path(path).write_text(buffer.getvalue())


def read_record(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the record {path}: {error.strerror}")
    reader = csv.DictReader([line for line in lines if not line.startswith("#")])
    if reader.fieldnames != RECORD_FIELDS:
        raise CheckError(f"{path}: columns {reader.fieldnames} instead of {RECORD_FIELDS}")
    items = {}
    for row in reader:
        if None in row or None in row.values():
            raise CheckError(f"{path}:{reader.line_num}: {len(RECORD_FIELDS)} fields expected")
        item = dict(row)
        name = item.pop("item")
        try:
            item["signoff_ps"] = float(item["ngspice_ps"])
            float(item["slew_ps"]), float(item["load_ff"])
        except ValueError:
            raise CheckError(f"{path}: unreadable figures for {name}")
        if item["waveform"] not in WAVEFORMS.values():
            raise CheckError(f"{path}: unknown waveform {item['waveform']!r} for {name}")
        items[name] = item
    return items


def record_differences(record, items):
    """Lines naming every held item where the record and the report part."""
    differences = []
    for name in sorted(set(record) | set(items)):
        if name not in record:
            differences.append(f"{name} is held but not in the record")
        elif name not in items:
            differences.append(f"{name} is in the record but not held")
        else:
            for field in RECORD_FIELDS[1:]:
                kept, reported = record[name][field], items[name][field]
                if field in ("slew_ps", "load_ff", "ngspice_ps", "start_v") and kept and reported:
                    same = float(kept) == float(reported)
                else:
                    same = kept == reported
                if not same:
                    differences.append(f"{name}: {field} {kept!r} in the record, {reported!r} in the report")
    return differences


# cells, groups and states of the items

def timing_group(cell, fields):
    pin = cell.output(fields["output"])
    candidates = []
    for timing in pin.children("timing"):
        attributes = timing.attributes
        if attributes.get("related_pin", "").split() != [fields["related"]]:
            continue
        if attributes.get("timing_type", "combinational") == "three_state_disable":
            continue
        if fields["sense"] and attributes.get("timing_sense") != SENSES[fields["sense"]]:
            continue
        when = attributes.get("when")
        if bool(when) != bool(fields["when"]):
            continue
        if when and not same_function(when, fields["when"], cell.inputs):
            continue
        candidates.append(timing)
    if len(candidates) != 1:
        raise CheckError(f"{cell.name}: {len(candidates)} timing groups fit {fields['related']}-{fields['output']}"
                         f" when {fields['when'] or '-'} sense {fields['sense'] or '-'}")
    return pin, candidates[0]


def same_function(first, second, pins):
    return all(evaluate(first, vector) == evaluate(second, vector) for vector in vectors(pins))


class Item:
    def __init__(self, name, fields, cell, point):
        self.name = name
        self.fields = fields
        self.cell = cell
        self.point = point
        self.kind = parse_name(name)["kind"]
        self.runs = {}

    def figure(self, placement):
        """Slowest state and its delay or transition (ns) at one placement of the load."""
        results = [(run.state, run.delay_ns if self.kind == "delay" else run.transition_ns)
                   for run in self.runs[placement]]
        return max(results, key=lambda result: result[1])


class Run:
    def __init__(self, cell, pin, related, timing_type, vector, edge, output_edge, slew_ns, cap_f, waveforms,
                 estimate):
        self.cell = cell
        self.pin = pin
        self.related = related
        self.timing_type = timing_type
        self.vector = vector
        self.edge = edge
        self.output_edge = output_edge
        self.slew_ns = slew_ns
        self.cap_f = cap_f
        self.waveforms = waveforms
        self.estimate = estimate
        self.delay_ns = None
        self.transition_ns = None

    @property
    def key(self):
        return (self.cell.name, self.pin.name, self.related, self.timing_type, tuple(sorted(self.vector.items())),
                self.slew_ns, round(self.cap_f, 21), self.waveforms is not None)

    @property
    def state(self):
        return state_text(self.vector, self.cell.inputs)


def plan_item(name, fields, cells, corner):
    """The item's cell, table value and runs at both loads."""
    point = parse_name(name)
    if point["corner"] != corner:
        raise CheckError(f"{name}: corner {point['corner']}, but the Liberty files given are of {corner}")
    if point["cell"] not in cells:
        raise CheckError(f"{name}: no Liberty file given holds cell {point['cell']}")
    cell = cells[point["cell"]]
    library = cell.library
    pin, timing = timing_group(cell, point)
    timing_type = timing.attributes.get("timing_type", "combinational")
    if timing_type not in ("combinational", "three_state_enable"):
        raise CheckError(f"{name}: timing_type {timing_type} is not simulated here")

    # table value at the printed point
    kind = f"cell_{point['edge']}" if point["kind"] == "delay" else f"{point['edge']}_transition"
    tables = {group.kind: read_table(group, library) for group in timing.groups}
    if kind not in tables:
        raise CheckError(f"{name}: the timing group has no {kind}")
    slew = float(fields["slew_ps"]) * 1e-12 / library.time_unit
    load = float(fields["load_ff"]) * 1e-15 / library.capacitance_unit
    table_ps = tables[kind].at(slew, load) * library.time_unit / 1e-12
    printed_ps = printed_range(tables[kind], fields["slew_ps"], fields["load_ff"], library.time_unit,
                               library.capacitance_unit)
    estimate = max(table.at(slew, load) for table in tables.values()) * library.time_unit / 1e-9

    # states: the one signoff names, else every state of the group with this output edge
    level = 1 if point["edge"] == "rise" else 0
    states = [state for state in arc_states(cell, pin, point["related"], timing_type,
                                            timing.attributes.get("timing_sense"), timing.attributes.get("when"))
              if state[3] == level]
    if fields["state"]:
        vector = parse_state(fields["state"])
        if sorted(vector) != sorted(cell.inputs):
            raise CheckError(f"{name}: the state {fields['state']} does not give every input of {cell.name}")
        states = [state for state in states if state[0] == vector]
        if not states:
            raise CheckError(f"{name}: {fields['state']} is no state of the group with a {point['edge']} output")
    if not states:
        raise CheckError(f"{name}: the group has no state with a {point['edge']} output")
    if timing_type == "three_state_enable" and fields["start_v"]:
        if abs(float(fields["start_v"]) - VDD * (1 - level)) > 0.01:
            raise CheckError(f"{name}: the output starts at {fields['start_v']} V, not at the other rail")

    waveforms = {edge: cell.waveform(edge) for edge in ("rise", "fall")} if fields["waveform"] == "library" else None
    outside = load * library.capacitance_unit
    own = outside - cell.pin_capacitance(pin)
    if own < 0:
        raise CheckError(f"{name}: index_2 {fields['load_ff']} fF is below the pin's own capacitance")
    item = Item(name, fields, cell, {"slew_ns": slew * library.time_unit / 1e-9, "table_ps": table_ps,
                                     "printed_ps": printed_ps, "index_2": outside, "own": own})
    for cap_name, cap in (("index_2", outside), ("own", own)):
        item.runs[cap_name] = [Run(cell, pin, point["related"], timing_type, vector, edge, point["edge"],
                                   item.point["slew_ns"], cap, waveforms, estimate)
                               for vector, edge, _, _ in states]
    return item


def half_unit(text):
    """Half a unit of the last digit of a printed number ("792.3" gives 0.05)."""
    exponent = decimal.Decimal(text).as_tuple().exponent
    if not isinstance(exponent, int):
        raise CheckError(f"'{text}' is not a printed number")
    return 0.5 * 10.0 ** exponent


def printed_range(table, slew_text, load_text, time_unit, capacitance_unit):
    """Least and greatest table value (ps) over the points that print as the given slew (ps) and load
    (fF). Bilinear interpolation is linear along each axis inside a grid cell, so the extremes lie on
    the box corners and where grid lines cross the box."""
    def span(text, scale, index):
        value, half = float(text), half_unit(text)
        low, high = (value - half) * scale, (value + half) * scale
        return [low, high] + [x for x in index if low < x < high]

    slews = span(slew_text, 1e-12 / time_unit, table.index_1)
    loads = span(load_text, 1e-15 / capacitance_unit, table.index_2)
    values = [table.at(slew, load) * time_unit / 1e-12 for slew in slews for load in loads]
    return min(values), max(values)


def table_agrees(reported, low, high):
    """The report's table figure lies within the printed range, or within TABLE_AGREEMENT of it."""
    margin = TABLE_AGREEMENT * abs(reported)
    return low - margin <= reported <= high + margin


# simulation

def simulate(run, template, folder, netlists):
    cell, pin, related = run.cell, run.pin, run.related
    thresholds = cell.library.thresholds()
    opposite = "fall" if run.edge == "rise" else "rise"
    level = 1 if run.output_edge == "rise" else 0
    waveforms = run.waveforms or {"rise": None, "fall": None}
    ramp = max(edge_points(0.0, run.slew_ns, direction, thresholds, waveforms[direction])[-1][0]
               for direction in ("rise", "fall"))
    period = 1.5 * ramp + 4 * run.estimate + 0.3
    netlist, ports = netlists[cell.name]
    nodes = port_nodes(ports, cell.inputs, pin.name, cell.name)
    enable = run.timing_type == "three_state_enable"
    name = safe_name(f"{cell.name}_{related}_{run.output_edge}_{run.state}_{run.slew_ns * 1000:.4g}ps_"
                     f"{run.cap_f * 1e15:.4g}fF")

    for attempt in range(1, ATTEMPTS + 1):
        # related pin: opposite edge, then the measured edge; an enable is pulled to the other rail between
        t_first = 0.1
        if enable:
            t_pull = t_first + period
            t_release = t_pull + 0.3
            t_edge = t_release + 0.02
            pull = pwl_text([(0.0, 0.0), (t_pull, 0.0), (t_pull + 0.005, PULL_SIEMENS),
                             (t_release, PULL_SIEMENS), (t_release + 0.005, 0.0)])
        else:
            t_edge = t_first + period
            pull = "0"
        inputs = []
        for input_pin in cell.inputs:
            if input_pin == related:
                start = run.vector[related]
                points = [(0.0, VDD * (1 - start))]
                points += edge_points(t_first, run.slew_ns, opposite, thresholds, waveforms[opposite])
                points += edge_points(t_edge, run.slew_ns, run.edge, thresholds, waveforms[run.edge])
            else:
                points = [(0.0, VDD * run.vector[input_pin])]
            inputs.append(pwl_source(safe_name(input_pin).lower(), node_name(input_pin), points))
        step = min(max(min(ramp, run.estimate) / 50, 0.0002), 0.005)
        first, second = (("lower", "upper") if run.output_edge == "rise" else ("upper", "lower"))

        deck = folder / "decks" / f"{name}_{attempt}.sp"
        log = folder / "logs" / f"{name}_{attempt}.log"
        deck.write_text(fill(template, {
            "PDK_ROOT": pdk_root(), "CELL": cell.name, "RELATED": related, "STATE": run.state,
            "NETLIST": netlist, "NODES": " ".join(nodes), "SUPPLIES": supply_sources(), "INPUTS": "\n".join(inputs),
            "OUTPUT": node_name(pin.name), "CEXT": f"{run.cap_f:.6g}", "PULL": pull,
            "PULL_LEVEL": f"{VDD * (1 - level):.6g}", "RELATED_NODE": node_name(related),
            "STEP": f"{step:.6g}n", "STOP": f"{t_edge + period:.6g}n", "MAX_STEP": f"{step:.6g}n",
            "T_EDGE": f"{t_edge:.9g}n", "V_INPUT": f"{thresholds['input_' + run.edge] * VDD:.6g}",
            "INPUT_EDGE": run.edge, "V_OUTPUT": f"{thresholds['output_' + run.output_edge] * VDD:.6g}",
            "OUTPUT_EDGE": run.output_edge,
            "V_FIRST": f"{thresholds[first + '_' + run.output_edge] * VDD:.6g}",
            "V_SECOND": f"{thresholds[second + '_' + run.output_edge] * VDD:.6g}"}, str(deck)))
        text = run_deck(deck, log)

        # the output must rest at the other rail before the edge, and cross after it
        start_level = read_measures(text, ["vstart"], str(log))["vstart"]
        settled = abs(start_level - VDD * (1 - level)) <= 0.01 * VDD
        try:
            figures = read_measures(text, ["delay", "transition"], str(log)) if settled else None
        except CheckError:
            if attempt == ATTEMPTS:
                raise
            figures = None
        if figures is not None:
            run.delay_ns = figures["delay"] / 1e-9
            run.transition_ns = figures["transition"] / 1e-9 / thresholds["derate"]
            print(f"held_items:   {cell.name} {related} {run.output_edge} from {run.state} at slew "
                  f"{run.slew_ns * 1000:.4g} ps, {run.cap_f * 1e15:.4g} fF outside: delay {run.delay_ns * 1000:.4g} ps,"
                  f" transition {run.transition_ns * 1000:.4g} ps", flush=True)
            return run
        if attempt == ATTEMPTS:
            raise CheckError(f"{log}: the output was not at {VDD * (1 - level):.3g} V before the edge "
                             f"after {ATTEMPTS} attempts")
        period *= 2
    return run


# comparison and main

def compare_item(item, report_mode):
    """Print the item's lines and return its number of misses."""
    misses = 0
    state, mine = item.figure("index_2")
    signoff_ns = item.fields["signoff_ps"] / 1000
    error, bound, holds = compare(mine, signoff_ns)
    print(f"{item.name}  index_2 {item.point['index_2'] * 1e15:.4g} fF outside, from {state}: ngspice "
          f"{mine * 1000:.4g} ps against signoff's {signoff_ns * 1000:.4g} ps, error {error * 1000:+.2f} ps, "
          f"allowed {bound * 1000:.2f} ps  {'pass' if holds else 'MISS'}")
    misses += not holds

    state, mine = item.figure("own")
    table_ns = item.point["table_ps"] / 1000
    error, bound, holds = compare(table_ns, mine)
    print(f"{item.name}  index_2 - C_Z {item.point['own'] * 1e15:.4g} fF outside, from {state}: table "
          f"{table_ns * 1000:.4g} ps against ngspice {mine * 1000:.4g} ps, error {error * 1000:+.2f} ps, "
          f"allowed {bound * 1000:.2f} ps  {'pass' if holds else 'MISS'}")
    misses += not holds

    if report_mode:
        # the report prints the point to four digits, so the table may give anything between its least and
        # greatest value over the points that print alike
        reported = item.fields["report_table_ps"]
        low, high = item.point["printed_ps"]
        if not table_agrees(reported, low, high):
            print(f"{item.name}  MISS the table interpolates to {low:.4g} to {high:.4g} ps at the points that print as the "
                  f"reported one, the report gives {reported:.4g} ps")
            misses += 1
    return misses


def expand(patterns):
    paths = []
    for pattern in patterns:
        found = sorted(glob.glob(pattern)) if any(mark in pattern for mark in "*?[") else [pattern]
        if not found:
            raise CheckError(f"no Liberty file matches {pattern}")
        paths += found
    return paths


class StaleRecord(Exception):
    pass


def report_stale(differences, arguments):
    for line in differences:
        print(f"held_items: stale record: {line}")
    print(f"held_items: rewrite the record with: python3 scripts/held_items.py --report {arguments.report} "
          f"--pending {arguments.pending} --name {arguments.name} --write-record {arguments.check_record}")


def main():
    parser = argparse.ArgumentParser(description="Stand-ins for signoff arcs items held by 'tool:' rows")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--report", help="signoff's report.json")
    source.add_argument("--record", help="the committed record, read instead of a report")
    parser.add_argument("--write-record", help="write the record from the report and stop")
    parser.add_argument("--check-record", default="signoff/held.csv",
                        help="record that must agree with the report (report mode)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="nesa", help="NAME of the pending keys NAME:arcs:ITEM")
    parser.add_argument("--lib", nargs="+", default=[], help="Liberty files")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist file holding the cell's .subckt; {cell} stands for the cell name")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/held_items", help="folder for decks and logs")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    arguments = parser.parse_args()

    try:
        patterns = held_rows(arguments.pending, arguments.name)
        if arguments.write_record:
            if not arguments.report:
                raise CheckError("--write-record needs --report")
            items = items_from_report(arguments.report, patterns)
            command = (f"python3 scripts/held_items.py --report {arguments.report} --pending {arguments.pending} "
                       f"--name {arguments.name} --write-record {arguments.write_record}")
            write_record(arguments.write_record, items, command, arguments.report)
            print(f"held_items: wrote {len(items)} held items to {arguments.write_record}")
            return
        template = read_template(arguments.template)

        # held items and their points
        if arguments.report:
            items = items_from_report(arguments.report, patterns)
            origin = arguments.report
        else:
            record = read_record(arguments.record)
            held = match_items(patterns, list(record), {}, arguments.record)
            items = {name: record[name] for name in held}
            origin = arguments.record
            for name in sorted(set(record) - set(held)):
                print(f"held_items: note: {name} stands in the record but is not held")
        print(f"held_items: {len(patterns)} 'tool:' rows on {arguments.pending}, {len(items)} held items from {origin}",
              flush=True)

        stale = []
        if arguments.report:
            if pathlib.Path(arguments.check_record).exists():
                stale = record_differences(read_record(arguments.check_record), items)
            elif items:
                stale = [f"there is no record {arguments.check_record}"]
        if not items:
            if stale:
                raise StaleRecord(stale)
            print(f"held_items: no held items (no {arguments.name}:arcs row with a reason starting with 'tool:'), "
                  "nothing to check")
            return

        # cells, tables and runs
        needed = sorted({parse_name(name)["cell"] for name in items})
        cells = {}
        for path in expand(arguments.lib):
            library = Library(path, needed)
            for group in library.cells.values():
                cells.setdefault(group.name, Cell(library, group))
        planned = [plan_item(name, items[name], cells, arguments.corner) for name in sorted(items)]
        runs = {}
        for item in planned:
            for cap_name, members in item.runs.items():
                item.runs[cap_name] = [runs.setdefault(run.key, run) for run in members]

        folder = pathlib.Path(arguments.out)
        for sub in ("decks", "logs", "netlists"):
            (folder / sub).mkdir(parents=True, exist_ok=True)
        netlists = {}
        for name in needed:
            errors = []
            for pattern in arguments.netlist:
                try:
                    netlists[name] = extract_subckt(netlist_path(pattern, name), name, folder / "netlists")
                    break
                except CheckError as error:
                    errors.append(str(error))
            else:
                raise CheckError("; ".join(errors) or f"no --netlist given for {name}")
        print(f"held_items: {len(runs)} ngspice runs", flush=True)
        run_all(list(runs.values()), lambda run: simulate(run, template, folder, netlists), arguments.jobs)
    except StaleRecord as stale:
        report_stale(stale.args[0], arguments)
        sys.exit(1)
    except CheckError as error:
        print(f"held_items: error: {error}", file=sys.stderr)
        sys.exit(2)

    # compare every item at both placements
    misses = sum(compare_item(item, bool(arguments.report)) for item in planned)
    if stale:
        report_stale(stale, arguments)
    print(f"held_items: {len(planned)} held items, {2 * len(planned)} comparisons, {misses} misses"
          + (", stale record" if stale else ""))
    sys.exit(1 if misses or stale else 0)


if __name__ == "__main__":
    main()
