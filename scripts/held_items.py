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
                        ramp_time, read_measures, read_table, read_template, run_all, run_deck, safe_name,
                        state_text, supply_sources, vectors)
from enable_power import FLOOR_FJ, LEFT_FJ, compare_fj, copy_nodes, power_table, settle_ns, steady_sources  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "decks" / "held_item.sp"
ENERGY_TEMPLATE = ROOT / "tests" / "decks" / "held_energy.sp"
RECORD_FIELDS = ["item", "slew_ps", "load_ff", "waveform", "start_v", "state", "related", "when", "ngspice_ps",
                 "ngspice_fj"]
NUMERIC_FIELDS = ("slew_ps", "load_ff", "start_v", "ngspice_ps", "ngspice_fj")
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
ENERGY_TEXT = re.compile(
    rf"^rise_power plus fall_power from (?P<related>[^,\s]+), when (?P<when>[^,]+), is (?P<table>{NUMBER}) fJ "
    rf"at slew (?P<slew>{NUMBER}) ps, load (?P<load>{NUMBER}) fF; in ngspice the supplies give "
    rf"(?P<ngspice>{NUMBER}) fJ beyond leakage and the load's CV2(?:; .*)?$")
ENERGY_NAME = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/energy/(?P<pin>[^/]+)$")
WAVEFORMS = {"a straight ramp": "ramp", "the library's driver waveform": "library"}
ENERGY_MEASURES = ["power_first", "well_first", "power_second", "well_second", "steady_power_first",
                   "steady_well_first", "steady_power_second", "steady_well_second", "start_first", "end_first",
                   "end_second", "cross_first", "cross_second"]
SETTLED = 0.01
SIGNOFF_SHARE = 0.005
SAME_LOAD = 1e-9


# pending rows, names and texts

def printed(value):
    """Four significant digits in plain notation, as signoff prints its figures."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def pending_rows(pending, name, check):
    """(key, item, reason) of the pending rows NAME:CHECK:ITEM whose NAME pattern covers name."""
    try:
        lines = pathlib.Path(pending).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {pending}: {error.strerror}")
    rows = []
    for line in lines:
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        parts = key.split(":", 2)
        if len(parts) == 3 and parts[1] == check and fnmatch.fnmatchcase(name, parts[0]):
            rows.append((key, parts[2], reason))
    return rows


def held_rows(pending, name):
    """Item patterns of the pending rows NAME:arcs:ITEM whose reason starts with 'tool:'."""
    return [item for _, item, reason in pending_rows(pending, name, "arcs") if reason.startswith("tool:")]


def parse_name(item):
    match = ITEM_NAME.match(item)
    if match:
        fields = match.groupdict()
        fields["between"] = bool(fields["between"])
        return fields
    match = ENERGY_NAME.match(item)
    if match:
        return dict(match.groupdict(), kind="energy")
    raise CheckError(f"cannot parse the item name {item!r}")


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
        "related": "",
        "when": "",
        "ngspice_ps": fields["high"] or fields["low"],
        "ngspice_fj": "",
    }


def parse_energy_text(text):
    """Point, related pin, when and figures of a signoff energy item text; the printed numbers stay as strings.
    signoff's energy runs use a straight ramp."""
    match = ENERGY_TEXT.match(text.strip())
    if not match:
        raise CheckError(f"cannot parse the energy item text {text!r}")
    fields = match.groupdict()
    return {
        "table_fj": float(fields["table"]),
        "slew_ps": fields["slew"],
        "load_ff": fields["load"],
        "waveform": "ramp",
        "start_v": "",
        "state": "",
        "related": fields["related"],
        "when": fields["when"].strip(),
        "ngspice_ps": "",
        "ngspice_fj": fields["ngspice"],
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
        if parse_name(name)["kind"] == "energy":
            # an energy item carries its figures in the text alone
            fields = parse_energy_text(entry.get("text", ""))
            fields["report_table_fj"] = fields["table_fj"]
            fields["signoff_fj"] = float(fields["ngspice_fj"])
            items[name] = fields
            continue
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
        writer.writerow({"item": name, **{field: items[name].get(field, "") for field in RECORD_FIELDS[1:]}})
    pathlib.Path(path).write_text(buffer.getvalue())


class RecordColumns(CheckError):
    pass


def read_record(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the record {path}: {error.strerror}")
    reader = csv.DictReader([line for line in lines if not line.startswith("#")])
    if reader.fieldnames != RECORD_FIELDS:
        raise RecordColumns(f"{path}: columns {reader.fieldnames} instead of {RECORD_FIELDS}")
    items = {}
    for row in reader:
        if None in row or None in row.values():
            raise CheckError(f"{path}:{reader.line_num}: {len(RECORD_FIELDS)} fields expected")
        item = dict(row)
        name = item.pop("item")
        energy = parse_name(name)["kind"] == "energy"
        try:
            if energy:
                if not item["related"] or not item["when"]:
                    raise ValueError
                item["signoff_fj"] = float(item["ngspice_fj"])
            else:
                item["signoff_ps"] = float(item["ngspice_ps"])
            float(item["slew_ps"]), float(item["load_ff"])
        except ValueError:
            raise CheckError(f"{path}: unreadable figures for {name}")
        if item["waveform"] not in WAVEFORMS.values() or energy and item["waveform"] != "ramp":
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
                kept, reported = record[name][field], items[name].get(field, "")
                if field in NUMERIC_FIELDS and kept and reported:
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


def own_rule(index_2, c_z, axis, origin):
    """How an item's own figure is found: 'own' runs index_2 - C_Z outside the cell; 'line', for an index_2
    below C_Z, runs nothing and L1 - C_Z outside, L1 being the first index_2 of the table above C_Z, and
    extends the line through the two. Returns the rule, the capacitors outside by placement, and L1."""
    # an index_2 written as C_Z may come back a rounding step below it after the unit conversion
    if index_2 >= c_z * (1 - SAME_LOAD):
        return "own", {"own": max(index_2 - c_z, 0.0)}, None
    above = [entry for entry in axis if entry > c_z * (1 + SAME_LOAD)]
    if not above:
        raise CheckError(f"{origin}: index_2 {index_2 * 1e15:.4g} fF lies below the pin's own capacitance "
                         f"{c_z * 1e15:.4g} fF, and the table has no index_2 above it")
    first = min(above)
    return "line", {"at_c_z": 0.0, "at_l1": first - c_z}, first


def extrapolate(index_2, c_z, value_c_z, first, value_first):
    """The value at index_2 on the straight line through (C_Z, value_c_z) and (L1, value_first)."""
    return value_c_z + (index_2 - c_z) * (value_first - value_c_z) / (first - c_z)


class Item:
    def __init__(self, name, fields, cell, point):
        self.name = name
        self.fields = fields
        self.cell = cell
        self.point = point
        self.kind = parse_name(name)["kind"]
        self.rule = "own"
        self.placements = {}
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


def item_cell(name, cells, corner):
    """The parsed item name and its cell, from the Liberty files of the corner."""
    point = parse_name(name)
    if point["corner"] != corner:
        raise CheckError(f"{name}: corner {point['corner']}, but the Liberty files given are of {corner}")
    if point["cell"] not in cells:
        raise CheckError(f"{name}: no Liberty file given holds cell {point['cell']}")
    return point, cells[point["cell"]]


def plan_item(name, fields, cells, corner):
    """The item's cell, table value and runs at both loads."""
    point, cell = item_cell(name, cells, corner)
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
    c_z = cell.pin_capacitance(pin)
    axis = [entry * library.capacitance_unit for entry in tables[kind].index_2]
    rule, placements, first = own_rule(outside, c_z, axis, f"{name}: {kind}")
    item = Item(name, fields, cell, {"slew_ns": slew * library.time_unit / 1e-9, "table_ps": table_ps,
                                     "printed_ps": printed_ps, "index_2": outside, "c_z": c_z, "l1": first})
    item.rule = rule
    item.placements = dict(index_2=outside, **placements)
    for cap_name, cap in item.placements.items():
        item.runs[cap_name] = [Run(cell, pin, point["related"], timing_type, vector, edge, point["edge"],
                                   item.point["slew_ns"], cap, waveforms, estimate)
                               for vector, edge, _, _ in states]
    return item


# energy items

class SumTable:
    """Two tables looked up as their sum, with the grid lines of both."""

    def __init__(self, first, second):
        self.tables = (first, second)
        self.index_1 = sorted(set(first.index_1) | set(second.index_1))
        self.index_2 = sorted(set(first.index_2) | set(second.index_2))

    def at(self, x, y):
        return sum(table.at(x, y) for table in self.tables)


class EnergyItem:
    kind = "energy"

    def __init__(self, name, fields, cell, point):
        self.name = name
        self.fields = fields
        self.cell = cell
        self.point = point
        self.rule = "own"
        self.placements = {}
        self.runs = {}


class EnergyRun:
    def __init__(self, cell, pin, related, vector, slew_ns, cap_f, index_2_f):
        self.cell = cell
        self.pin = pin
        self.related = related
        self.vector = vector
        self.slew_ns = slew_ns
        self.cap_f = cap_f
        self.index_2_f = index_2_f
        self.signoff_fj = None
        self.nesa_fj = None
        self.moved_fj = None

    @property
    def key(self):
        return ("energy", self.cell.name, self.pin.name, self.related, tuple(sorted(self.vector.items())),
                self.slew_ns, round(self.cap_f, 21))

    @property
    def state(self):
        return state_text(self.vector, self.cell.inputs)


def energy_group(cell, pin, related, when, origin):
    """The output's internal_power group of the related pin whose when (none standing for 1) is the item's."""
    groups = [group for group in pin.children("internal_power")
              if group.attributes.get("related_pin", "").split() == [related]
              and same_function(group.attributes.get("when", "1"), when, cell.inputs)]
    if len(groups) != 1:
        raise CheckError(f"{origin}: {len(groups)} internal_power groups of {pin.name} fit related pin {related} "
                         f"when {when}, not one")
    return groups[0]


def energy_state(cell, pin, related, when, origin):
    """The one state, with the related pin low, from which both edges of the related pin move the output."""
    states = []
    for vector in vectors(cell.inputs):
        if vector[related]:
            continue
        raised = dict(vector, **{related: 1})
        low, high = cell.output_level(pin, vector), cell.output_level(pin, raised)
        if low is None or high is None or low == high:
            continue
        if evaluate(when, vector) and evaluate(when, raised):
            states.append(vector)
    if len(states) != 1:
        raise CheckError(f"{origin}: {len(states)} side states let {related} move {pin.name} both ways when {when}; "
                         "the item names none, so exactly one must")
    return states[0]


def plan_energy(name, fields, cells, corner):
    """The energy item's cell, table sum and runs at index_2 and at the item's own placements."""
    point, cell = item_cell(name, cells, corner)
    library = cell.library
    if point["pin"] in cell.inputs:
        raise CheckError(f"{name}: energy items of input pins are not simulated here")
    pin = cell.output(point["pin"])
    related = fields["related"]
    if related not in cell.inputs:
        raise CheckError(f"{name}: {cell.name} has no input {related}")
    if library.header.attributes.get("voltage_unit", "1V").replace(" ", "") != "1V":
        raise CheckError(f"{library.path}: voltage_unit is not 1V")
    group = energy_group(cell, pin, related, fields["when"], name)
    rise, fall = (power_table(group, kind, cell) for kind in ("rise_power", "fall_power"))
    vector = energy_state(cell, pin, related, fields["when"], name)

    # table sum at the printed point, in fJ with pF and V as units
    scale = library.capacitance_unit * 1e15
    slew = float(fields["slew_ps"]) * 1e-12 / library.time_unit
    load = float(fields["load_ff"]) * 1e-15 / library.capacitance_unit
    both = SumTable(rise, fall)
    table_fj = both.at(slew, load) * scale
    printed_fj = printed_range(both, fields["slew_ps"], fields["load_ff"], library.time_unit,
                               library.capacitance_unit, scale)

    outside = load * library.capacitance_unit
    c_z = cell.pin_capacitance(pin)
    axis = [entry * library.capacitance_unit for entry in both.index_2]
    rule, placements, first = own_rule(outside, c_z, axis, f"{name}: internal_power of {related}")
    slew_ns = slew * library.time_unit / 1e-9
    item = EnergyItem(name, fields, cell, {"slew_ns": slew_ns, "table_fj": table_fj, "printed_fj": printed_fj,
                                           "index_2": outside, "c_z": c_z, "l1": first, "related": related})
    item.rule = rule
    item.placements = dict(index_2=outside, **placements)
    for cap_name, cap in item.placements.items():
        item.runs[cap_name] = EnergyRun(cell, pin, related, vector, slew_ns, cap, c_z + cap)
    return item


def half_unit(text):
    """Half a unit of the last digit of a printed number ("792.3" gives 0.05)."""
    exponent = decimal.Decimal(text).as_tuple().exponent
    if not isinstance(exponent, int):
        raise CheckError(f"'{text}' is not a printed number")
    return 0.5 * 10.0 ** exponent


def printed_range(table, slew_text, load_text, time_unit, capacitance_unit, value_scale=None):
    """Least and greatest table value (ps, or the table's unit times value_scale) over the points that
    print as the given slew (ps) and load (fF). Bilinear interpolation is linear along each axis inside a
    grid cell, so the extremes lie on the box corners and where grid lines cross the box."""
    def span(text, scale, index):
        value, half = float(text), half_unit(text)
        low, high = (value - half) * scale, (value + half) * scale
        return [low, high] + [x for x in index if low < x < high]

    slews = span(slew_text, 1e-12 / time_unit, table.index_1)
    loads = span(load_text, 1e-15 / capacitance_unit, table.index_2)
    scale = time_unit / 1e-12 if value_scale is None else value_scale
    values = [table.at(slew, load) * scale for slew in slews for load in loads]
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


def window_energies(measures, times_s, cext_f, first_rises):
    """Energy (fJ) of both windows beyond leakage, less the load's share where the output rises: by signoff's
    statement (C VDD^2) and by nesa's definition (the charge the capacitor holds at the window's end, times
    VDD). The third figure is the energy the supplies move over both windows, each counted as a magnitude."""
    t_first, t_second, t_end = times_s
    steady = {label: -(measures[f"steady_power_{label}"] + measures[f"steady_well_{label}"])
              for label in ("first", "second")}
    signoff = nesa = moved = 0.0
    for label, start, stop, before, after, rises in (("first", t_first, t_second, "first", "second", first_rises),
                                                     ("second", t_second, t_end, "second", "first", not first_rises)):
        # a source's current flows into its + node, so the charge it delivers is minus the integral
        supply = -(measures[f"power_{label}"] + measures[f"well_{label}"])
        cross = measures[f"cross_{label}"]
        if not start < cross < stop:
            raise CheckError(f"the output crosses at {cross:.6g} s, outside the {label} window {start:.6g} to "
                             f"{stop:.6g} s")
        leakage = steady[before] * (cross - start) + steady[after] * (stop - cross)
        beyond = VDD * (supply - leakage)
        moved += abs(VDD * supply)
        if rises:
            signoff += beyond - cext_f * VDD * VDD
            nesa += beyond - cext_f * VDD * measures[f"end_{label}"]
        else:
            signoff += beyond
            nesa += beyond
    return signoff * 1e15, nesa * 1e15, moved * 1e15


def energy_verdict(measures, cext_f, first_rises):
    """None when both windows can be used, else why the run needs a longer period."""
    start = 0.0 if first_rises else VDD
    if abs(measures["start_first"] - start) > SETTLED * VDD:
        return f"the output is at {measures['start_first']:.4g} V before the first edge"
    for label, rises in (("first", first_rises), ("second", not first_rises)):
        final = measures[f"end_{label}"]
        level = VDD if rises else 0.0
        if abs(final - level) > SETTLED * VDD or cext_f * abs(final - level) * VDD * 1e15 > LEFT_FJ:
            return f"the output is at {final:.6g} V at the end of the {label} window"
    return None


def simulate_energy(run, template, folder, netlists):
    cell, pin, related = run.cell, run.pin, run.related
    thresholds = cell.library.thresholds()
    raised = dict(run.vector, **{related: 1})
    first_rises = cell.output_level(pin, raised) == 1
    ramp = max(ramp_time(run.slew_ns, thresholds, edge) for edge in ("rise", "fall"))
    period = ramp + settle_ns(run.index_2_f / 1e-12)
    step = min(0.005, max(0.0005, ramp / 20))
    netlist, ports = netlists[cell.name]
    nodes = port_nodes(ports, cell.inputs, pin.name, cell.name)
    output = node_name(pin.name)
    edges = ("rise", "fall") if first_rises else ("fall", "rise")
    name = safe_name(f"{cell.name}_{related}_energy_{run.state}_{run.slew_ns * 1000:.4g}ps_{run.cap_f * 1e15:.4g}fF")

    for attempt in range(1, ATTEMPTS + 1):
        # related pin rises, settles, then falls; side inputs hold their state
        t_first = 0.1
        t_second = t_first + period
        t_end = t_second + period
        inputs = []
        for input_pin in cell.inputs:
            points = [(0.0, VDD * run.vector[input_pin])]
            if input_pin == related:
                points += edge_points(t_first, run.slew_ns, "rise", thresholds)
                points += edge_points(t_second, run.slew_ns, "fall", thresholds)
            inputs.append(pwl_source(safe_name(input_pin).lower(), node_name(input_pin), points))

        deck = folder / "decks" / f"{name}_{attempt}.sp"
        log = folder / "logs" / f"{name}_{attempt}.log"
        deck.write_text(fill(template, {
            "PDK_ROOT": pdk_root(), "CELL": cell.name, "RELATED": related, "PIN": pin.name, "STATE": run.state,
            "NETLIST": netlist, "NODES": " ".join(nodes), "SUPPLIES": supply_sources(), "INPUTS": "\n".join(inputs),
            "OUTPUT": output, "CEXT": f"{run.cap_f:.9g}",
            "NODES_FIRST": " ".join(copy_nodes(nodes, "first")),
            "NODES_SECOND": " ".join(copy_nodes(nodes, "second")),
            "STEADY": "\n".join(steady_sources(cell, run.vector, "first") + steady_sources(cell, raised, "second")),
            "STEP": f"{step:.6g}n", "STOP": f"{t_end + 0.01:.9g}n", "T_FIRST": f"{t_first:.9g}n",
            "T_SECOND": f"{t_second:.9g}n", "T_END": f"{t_end:.9g}n", "V_HALF": f"{VDD / 2:.6g}",
            "FIRST_EDGE": edges[0], "SECOND_EDGE": edges[1]}, str(deck)))
        measures = read_measures(run_deck(deck, log), ENERGY_MEASURES, str(log))
        reason = energy_verdict(measures, run.cap_f, first_rises)
        if reason is None:
            try:
                times = (t_first * 1e-9, t_second * 1e-9, t_end * 1e-9)
                run.signoff_fj, run.nesa_fj, run.moved_fj = window_energies(measures, times, run.cap_f, first_rises)
            except CheckError as error:
                raise CheckError(f"{log}: {error}")
            print(f"held_items:   {cell.name} {related} rise and fall from {run.state} at slew "
                  f"{run.slew_ns * 1000:.4g} ps, {run.cap_f * 1e15:.4g} fF outside: {run.signoff_fj:.4f} fJ less "
                  f"C VDD^2, {run.nesa_fj:.4f} fJ by nesa's definition", flush=True)
            return run
        if attempt == ATTEMPTS:
            raise CheckError(f"{log}: {reason} after {ATTEMPTS} attempts")
        period *= 2
    return run


# comparison and main

def compare_signoff_fj(value_fj, reference_fj, moved_fj):
    """Error of a plain deck's energy against signoff's, its bound, and whether it holds (fJ).

    signoff integrates the supply currents at reltol=1e-3, which leaves the energy of a rising edge about
    0.26 % low (ebufn_2, einvn_4 and einvp_8 at 10 ps: its own deck rerun at reltol=1e-6 gives the plain
    deck's figure within 0.001 fJ). The bound is therefore 0.5 % of the energy the supplies move over both
    edges, or 0.05 fJ, whichever is larger."""
    error = value_fj - reference_fj
    bound = max(SIGNOFF_SHARE * abs(moved_fj), FLOOR_FJ)
    return error, bound, abs(error) <= bound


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

    table_ns = item.point["table_ps"] / 1000
    if item.rule == "own":
        state, mine = item.figure("own")
        placement = f"index_2 - C_Z {item.placements['own'] * 1e15:.4g} fF outside, from {state}"
    else:
        state_c_z, at_c_z = item.figure("at_c_z")
        state_l1, at_l1 = item.figure("at_l1")
        mine = extrapolate(item.point["index_2"], item.point["c_z"], at_c_z, item.point["l1"], at_l1)
        placement = (f"index_2 below C_Z {item.point['c_z'] * 1e15:.4g} fF, on the line through nothing outside "
                     f"({at_c_z * 1000:.4g} ps from {state_c_z}) and L1 - C_Z {item.placements['at_l1'] * 1e15:.4g} fF "
                     f"outside ({at_l1 * 1000:.4g} ps from {state_l1})")
    error, bound, holds = compare(table_ns, mine)
    print(f"{item.name}  {placement}: table {table_ns * 1000:.4g} ps against ngspice {mine * 1000:.4g} ps, "
          f"error {error * 1000:+.2f} ps, allowed {bound * 1000:.2f} ps  {'pass' if holds else 'MISS'}")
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


def compare_energy(item, report_mode):
    """Print the energy item's lines and return its number of misses."""
    misses = 0
    run = item.runs["index_2"]
    signoff_fj = item.fields["signoff_fj"]
    error, bound, holds = compare_signoff_fj(run.signoff_fj, signoff_fj, run.moved_fj)
    print(f"{item.name}  index_2 {item.point['index_2'] * 1e15:.4g} fF outside, {item.point['related']} rise and "
          f"fall from {run.state}: ngspice {run.signoff_fj:.4g} fJ beyond leakage and C VDD^2 against signoff's "
          f"{signoff_fj:.4g} fJ, error {error:+.3f} fJ, allowed {bound:.3f} fJ of the supplies' "
          f"{run.moved_fj:.4g} fJ  {'pass' if holds else 'MISS'}")
    misses += not holds

    table_fj = item.point["table_fj"]
    if item.rule == "own":
        mine = item.runs["own"].nesa_fj
        placement = f"index_2 - C_Z {item.placements['own'] * 1e15:.4g} fF outside"
    else:
        at_c_z, at_l1 = item.runs["at_c_z"].nesa_fj, item.runs["at_l1"].nesa_fj
        mine = extrapolate(item.point["index_2"], item.point["c_z"], at_c_z, item.point["l1"], at_l1)
        placement = (f"index_2 below C_Z {item.point['c_z'] * 1e15:.4g} fF, on the line through nothing outside "
                     f"({at_c_z:.4g} fJ) and L1 - C_Z {item.placements['at_l1'] * 1e15:.4g} fF outside "
                     f"({at_l1:.4g} fJ)")
    error, bound, holds = compare_fj(table_fj, mine)
    print(f"{item.name}  {placement}: table rise_power plus fall_power {table_fj:.4g} fJ against ngspice "
          f"{mine:.4g} fJ by nesa's definition, error {error:+.3f} fJ, allowed {bound:.3f} fJ  "
          f"{'pass' if holds else 'MISS'}")
    misses += not holds

    if report_mode:
        reported = item.fields["report_table_fj"]
        low, high = item.point["printed_fj"]
        if not table_agrees(reported, low, high):
            print(f"{item.name}  MISS the tables sum to {low:.4g} to {high:.4g} fJ at the points that print as the "
                  f"reported one, the report gives {reported:.4g} fJ")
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


def only_cells(items, cells, origin):
    """The held items of the named cells; a named cell with none fails."""
    kept = {name: item for name, item in items.items() if parse_name(name)["cell"] in cells}
    for cell in cells:
        if not any(parse_name(name)["cell"] == cell for name in kept):
            raise CheckError(f"{origin} holds no held item of {cell}")
    return kept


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
    parser.add_argument("--energy-template", default=str(ENERGY_TEMPLATE))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    parser.add_argument("--cell", action="append", default=[],
                        help="check only the held items of this cell (repeatable); each must hold one or more")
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
        energy_template = read_template(arguments.energy_template)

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
        if arguments.cell:
            items = only_cells(items, arguments.cell, origin)
            print(f"held_items: {len(items)} held items of {', '.join(arguments.cell)}", flush=True)

        stale = []
        if arguments.report:
            if pathlib.Path(arguments.check_record).exists():
                try:
                    stale = record_differences(read_record(arguments.check_record), items)
                except RecordColumns as error:
                    stale = [str(error)]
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
        planned = [(plan_energy if parse_name(name)["kind"] == "energy" else plan_item)(
            name, items[name], cells, arguments.corner) for name in sorted(items)]
        runs = {}
        for item in planned:
            for cap_name, members in item.runs.items():
                if item.kind == "energy":
                    item.runs[cap_name] = runs.setdefault(members.key, members)
                else:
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
        run_all(list(runs.values()),
                lambda run: (simulate_energy(run, energy_template, folder, netlists) if isinstance(run, EnergyRun)
                             else simulate(run, template, folder, netlists)), arguments.jobs)
    except StaleRecord as stale:
        report_stale(stale.args[0], arguments)
        sys.exit(1)
    except CheckError as error:
        print(f"held_items: error: {error}", file=sys.stderr)
        sys.exit(2)

    # compare every item at both placements
    misses = sum((compare_energy if item.kind == "energy" else compare_item)(item, bool(arguments.report))
                 for item in planned)
    if stale:
        report_stale(stale, arguments)
    below = sum(item.rule == "line" for item in planned)
    print(f"held_items: {len(planned)} held items ({below} below C_Z, on the line through C_Z and L1), "
          f"{2 * len(planned)} comparisons, {misses} misses" + (", stale record" if stale else ""))
    sys.exit(1 if misses or stale else 0)


if __name__ == "__main__":
    main()
