#!/usr/bin/env python3
# Enable internal power against plain ngspice decks
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plain_deck import (CheckError, Cell, Library, VDD, arc_states, edge_points, extract_subckt, fill,  # noqa: E402
                        netlist_path, node_name, pdk_root, port_nodes, pwl_source, ramp_time, read_measures,
                        read_table, read_template, run_all, run_deck, safe_name, slowest, state_text)

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "decks" / "enable_power.sp"
TABLES = {"rise_power": 1, "fall_power": 0}
GROUND_NODES = ("vgnd", "vnb")
MEASURES = ["power", "well", "power_before", "well_before", "power_after", "well_after", "enabled", "held", "final",
            "input_cross", "output_cross"]
ATTEMPTS = 4
RELATIVE = 0.05
FLOOR_FJ = 0.05
SETTLED = 0.01
LEFT_FJ = 0.1 * FLOOR_FJ
NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
ENTRY = re.compile(r"^(rise_power|fall_power):" + NUMBER + ":" + NUMBER + "$")
MATCH = 1e-3


# bound

def allowed_fj(reference_fj):
    """5 % of the reference energy or 0.05 fJ, whichever is larger."""
    return max(RELATIVE * abs(reference_fj), FLOOR_FJ)


def compare_fj(value_fj, reference_fj):
    """Error of value against reference, its bound, and whether it holds (fJ)."""
    error = value_fj - reference_fj
    bound = allowed_fj(reference_fj)
    return error, bound, abs(error) <= bound


def unsettled_fj(cext_f, volts_off):
    """Energy the supply would still owe the external capacitor for an output volts_off from its rail."""
    return cext_f * abs(volts_off) * VDD * 1e15


# table entries and runs

class Entry:
    def __init__(self, cell, pin, related, table, row, column, slew_ns, index_2_pf, external_pf, table_fj):
        self.cell = cell
        self.pin = pin
        self.related = related
        self.table = table
        self.row = row
        self.column = column
        self.slew_ns = slew_ns
        self.index_2_pf = index_2_pf
        self.external_pf = external_pf
        self.table_fj = table_fj
        self.runs = []

    @property
    def label(self):
        return f"{self.cell.name} {self.pin.name} {self.related} {self.table} [{self.row},{self.column}]"


class Run:
    def __init__(self, entry, vector, edge):
        self.entry = entry
        self.vector = vector
        self.edge = edge
        self.delay_ns = None
        self.energy_fj = None

    @property
    def state(self):
        return state_text(self.vector, self.entry.cell.inputs)


def parse_entry(text):
    """(table, slew ns, index_2 pF) from TABLE:SLEW:INDEX_2."""
    match = ENTRY.match(text.strip())
    if not match:
        raise CheckError(f"entry {text!r} is not rise_power:SLEW:INDEX_2 or fall_power:SLEW:INDEX_2")
    table, slew_ns, index_2_pf = match.group(1), float(match.group(2)), float(match.group(3))
    if not (slew_ns > 0 and index_2_pf > 0):
        raise CheckError(f"entry {text!r}: the slew and index_2 must be above 0")
    return table, slew_ns, index_2_pf


def position(axis, value, what):
    """Index of the axis entry that value is within 0.1 % of."""
    found = [index for index, entry in enumerate(axis) if abs(entry - value) <= MATCH * entry]
    if len(found) != 1:
        raise CheckError(f"{what} has no entry {value:g}")
    return found[0]


def power_group(cell, pin, related):
    """The pin's internal_power group of the related pin without when."""
    groups = [group for group in pin.children("internal_power")
              if group.attributes.get("related_pin", "").split() == [related] and "when" not in group.attributes]
    if len(groups) != 1:
        raise CheckError(f"{cell.library.path}: {cell.name} pin {pin.name} has {len(groups)} internal_power groups "
                         f"of {related} without when, not one")
    return groups[0]


def power_table(group, kind, cell):
    found = [child for child in group.groups if child.kind == kind]
    if len(found) != 1:
        raise CheckError(f"{cell.library.path}: {cell.name} internal_power of {group.attributes.get('related_pin')} "
                         f"has {len(found)} {kind} tables, not one")
    table = found[0]
    template = cell.library.header.child("power_lut_template", table.name)
    if template is None:
        raise CheckError(f"{cell.library.path}: no power_lut_template {table.name}")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("input_transition_time", "total_output_net_capacitance"):
        raise CheckError(f"{cell.library.path}: power_lut_template {table.name} has variables {variables}, "
                         "not input_transition_time and total_output_net_capacitance")
    return read_table(table, cell.library)


def plan(cell, pin_name, related, wanted):
    """An entry for each wanted (table, slew ns, index_2 pF), with a run for each state that makes its edge."""
    library = cell.library
    pin = cell.output(pin_name)
    if not pin.attributes.get("three_state"):
        raise CheckError(f"{library.path}: {cell.name} pin {pin_name} is not a three-state output")
    if related not in cell.inputs:
        raise CheckError(f"{library.path}: {cell.name} has no input {related}")
    if library.header.attributes.get("voltage_unit", "1V").replace(" ", "") != "1V":
        raise CheckError(f"{library.path}: voltage_unit is not 1V")
    own_pf = cell.pin_capacitance(pin) / 1e-12
    group = power_group(cell, pin, related)
    scale = library.time_unit / 1e-9
    states = arc_states(cell, pin, related, "three_state_enable")

    entries = []
    for kind, slew_ns, load_pf in wanted:
        table = power_table(group, kind, cell)
        what = f"{library.path}: {cell.name} {kind} of {related}"
        row = position([slew * scale for slew in table.index_1], slew_ns, f"{what} index_1") + 1
        column = position([load * library.capacitance_unit / 1e-12 for load in table.index_2], load_pf,
                          f"{what} index_2") + 1
        index_2_pf = table.index_2[column - 1] * library.capacitance_unit / 1e-12
        external_pf = index_2_pf - own_pf
        if not external_pf > 0:
            raise CheckError(f"{library.path}: {cell.name} {kind} index_2 {index_2_pf:g} pF is not above "
                             f"the pin's capacitance {own_pf:g} pF")
        entry = Entry(cell, pin, related, kind, row, column, table.index_1[row - 1] * scale, index_2_pf, external_pf,
                      table.values[row - 1][column - 1] * library.capacitance_unit * 1e15)
        for vector, edge, _, after in states:
            if after == TABLES[kind]:
                entry.runs.append(Run(entry, vector, edge))
        entries.append(entry)
    return entries


# deck and energy

def settle_ns(index_2_pf):
    """Time for the output to settle after the input ramp: 2 ns and 150 ns a pF."""
    return 2.0 + 150.0 * index_2_pf


def copy_nodes(nodes, suffix):
    return [node if node in GROUND_NODES else f"{node}_{suffix}" for node in nodes]


def steady_sources(cell, vector, suffix):
    lines = [f"vpower_{suffix} vpwr_{suffix} 0 {VDD}", f"vwell_{suffix} vpb_{suffix} 0 {VDD}"]
    for pin in cell.inputs:
        lines.append(f"vin_{suffix}_{safe_name(pin).lower()} {node_name(pin)}_{suffix} 0 {VDD * vector[pin]:.6g}")
    return lines


def energy_fj(measures, t_edge_s, t_end_s, cext_f, rises):
    """Internal energy of the edge: supply charge less leakage, times VDD, less the load's share where it rises."""
    # a source's current flows into its + node, so the charge it delivers is minus the integral
    supply = -(measures["power"] + measures["well"])
    before = -(measures["power_before"] + measures["well_before"])
    after = -(measures["power_after"] + measures["well_after"])
    split = measures["output_cross"]
    if not t_edge_s < split < t_end_s:
        raise CheckError(f"the output crosses at {split:.6g} s, outside the window {t_edge_s:.6g} to {t_end_s:.6g} s")
    leakage = before * (split - t_edge_s) + after * (t_end_s - split)
    load = cext_f * VDD * VDD if rises else 0.0
    return (VDD * (supply - leakage) - load) * 1e15


def window_verdict(measures, cext_f, rises):
    """None when the run can be used, or why it needs a longer period; raises when the pull did not hold."""
    level = VDD if rises else 0.0
    if abs(measures["enabled"] - level) > SETTLED * VDD:
        return f"the output is at {measures['enabled']:.4g} V before the disabling edge"
    if unsettled_fj(cext_f, measures["held"] - (VDD - level)) > LEFT_FJ:
        raise CheckError(f"the pull leaves the output at {measures['held']:.6g} V at the enabling edge")

    # a rising output must hold nearly all of the load's charge, which the energy takes as C x VDD^2
    if rises and unsettled_fj(cext_f, measures["final"] - level) > LEFT_FJ:
        return f"the output is at {measures['final']:.6g} V at the end of the window"
    if not rises and abs(measures["final"] - level) > SETTLED * VDD:
        return f"the output is at {measures['final']:.4g} V at the end of the window"
    return None


def simulate(run, template, folder, netlists):
    entry = run.entry
    cell, related = entry.cell, entry.related
    thresholds = cell.library.thresholds()
    rises = TABLES[entry.table] == 1
    output_edge = "rise" if rises else "fall"
    disable_edge = "fall" if run.edge == "rise" else "rise"
    ramp = ramp_time(entry.slew_ns, thresholds, run.edge)
    period = ramp + settle_ns(entry.index_2_pf)
    step = min(0.005, max(0.0005, ramp / 20))
    cext = entry.external_pf * 1e-12
    netlist, ports = netlists[cell.name]
    nodes = port_nodes(ports, cell.inputs, entry.pin.name, cell.name)
    after = dict(run.vector, **{related: 1 - run.vector[related]})
    output = node_name(entry.pin.name)
    name = safe_name(f"{cell.name}_{related}_{entry.table}_{entry.row}_{entry.column}_{run.state}")

    for attempt in range(1, ATTEMPTS + 1):
        t_history = 0.1
        t_disable = t_history + period
        t_edge = t_disable + period
        t_end = t_edge + period
        release = t_edge - (period - ramp) / 4

        # related pin enables, disables and enables again; side inputs hold their state
        inputs = []
        for pin in cell.inputs:
            points = [(0.0, VDD * run.vector[pin])]
            if pin == related:
                points += edge_points(t_history, entry.slew_ns, run.edge, thresholds)
                points += edge_points(t_disable, entry.slew_ns, disable_edge, thresholds)
                points += edge_points(t_edge, entry.slew_ns, run.edge, thresholds)
            inputs.append(pwl_source(safe_name(pin).lower(), node_name(pin), points))
        pull_on = t_disable + ramp
        pull = f"PWL(0 0 {pull_on:.9g}n 0 {pull_on + 0.001:.9g}n 1 {release - 0.001:.9g}n 1 {release:.9g}n 0)"

        deck = folder / "decks" / f"{name}_{attempt}.sp"
        log = folder / "logs" / f"{name}_{attempt}.log"
        deck.write_text(fill(template, {
            "PDK_ROOT": pdk_root(), "CELL": cell.name, "RELATED": related, "PIN": entry.pin.name,
            "STATE": run.state, "NETLIST": netlist, "NODES": " ".join(nodes), "INPUTS": "\n".join(inputs),
            "OUTPUT": output, "CEXT": f"{cext:.9g}", "PULL": pull, "PULL_LEVEL": f"{0.0 if rises else VDD:.6g}",
            "NODES_BEFORE": " ".join(copy_nodes(nodes, "before")), "NODES_AFTER": " ".join(copy_nodes(nodes, "after")),
            "STEADY": "\n".join(steady_sources(cell, run.vector, "before") + steady_sources(cell, after, "after")),
            "STEP": f"{step:.6g}n", "STOP": f"{t_end + 0.01:.9g}n", "T_EDGE": f"{t_edge:.9g}n",
            "T_END": f"{t_end:.9g}n", "T_ENABLED": f"{t_disable:.9g}n", "RELATED_NODE": node_name(related),
            "V_INPUT": f"{VDD * thresholds['input_' + run.edge]:.6g}", "INPUT_EDGE": run.edge,
            "V_OUTPUT": f"{VDD * thresholds['output_' + output_edge]:.6g}", "OUTPUT_EDGE": output_edge,
        }, str(deck)))
        measures = read_measures(run_deck(deck, log), MEASURES, str(log))
        try:
            reason = window_verdict(measures, cext, rises)
        except CheckError as error:
            raise CheckError(f"{log}: {error}")
        if reason is None:
            run.delay_ns = (measures["output_cross"] - measures["input_cross"]) / 1e-9
            run.energy_fj = energy_fj(measures, t_edge * 1e-9, t_end * 1e-9, cext, rises)
            print(f"enable_power:   {cell.name} {related} {run.edge} from {run.state} at slew {entry.slew_ns:.4g} ns, "
                  f"{entry.external_pf * 1000:.4g} fF outside: delay {run.delay_ns:.5g} ns, internal "
                  f"{run.energy_fj:.4f} fJ", flush=True)
            return run
        if attempt == ATTEMPTS:
            raise CheckError(f"{log}: {reason} after {ATTEMPTS} attempts")
        period *= 2
    return run


def report(entry):
    """Print one comparison and return (miss, error over bound)."""
    if not entry.runs:
        print(f"{entry.label:<40} MISS {entry.table} is written, but no state of {entry.related} enables "
              f"{entry.pin.name} to {TABLES[entry.table]}")
        return True, float("inf")
    slowest_state, _ = slowest([(run.state, run.delay_ns) for run in entry.runs])
    run = next(run for run in entry.runs if run.state == slowest_state)
    error, bound, holds = compare_fj(entry.table_fj, run.energy_fj)
    print(f"{entry.label:<40} slew {entry.slew_ns:.4g} ns  load {entry.index_2_pf:.7g} pF  state {run.state:<12} "
          f"table {entry.table_fj:+.4f} fJ  ngspice {run.energy_fj:+.4f} fJ  error {error:+.4f} fJ  "
          f"allowed {bound:.4f} fJ  uses {abs(error) / bound:.2f} of the bound  {'pass' if holds else 'MISS'}")
    return not holds, abs(error) / bound


def main():
    parser = argparse.ArgumentParser(description="Enable internal power of a Liberty file against plain ngspice decks")
    parser.add_argument("--lib", required=True, help="Liberty file")
    parser.add_argument("--netlist", required=True,
                        help="netlist file holding the cell's .subckt; {cell} stands for the cell name")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pin", required=True, help="three-state output")
    parser.add_argument("--related", required=True, help="the enable pin")
    parser.add_argument("--entry", action="append", required=True,
                        help="rise_power:SLEW:INDEX_2 or fall_power:SLEW:INDEX_2 (ns, pF), each within 0.1 %% "
                        "of a table entry")
    parser.add_argument("--out", default="build/enable_power", help="folder for decks and logs")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    arguments = parser.parse_args()

    try:
        wanted = [parse_entry(text) for text in arguments.entry]
        template = read_template(arguments.template)
        folder = pathlib.Path(arguments.out)
        for sub in ("decks", "logs", "netlists"):
            (folder / sub).mkdir(parents=True, exist_ok=True)
        library = Library(arguments.lib, [arguments.cell])
        if arguments.cell not in library.cells:
            raise CheckError(f"{arguments.lib} holds no cell {arguments.cell}")
        cell = Cell(library, library.cells[arguments.cell])
        print(f"enable_power: read {arguments.lib}", flush=True)
        entries = plan(cell, arguments.pin, arguments.related, wanted)
        netlist = netlist_path(arguments.netlist, cell.name)
        netlists = {cell.name: extract_subckt(netlist, cell.name, folder / "netlists")}
        runs = [run for entry in entries for run in entry.runs]
        print(f"enable_power: {len(entries)} entries, {len(runs)} ngspice runs", flush=True)
        run_all(runs, lambda run: simulate(run, template, folder, netlists), arguments.jobs)
    except CheckError as error:
        print(f"enable_power: error: {error}", file=sys.stderr)
        sys.exit(2)

    # compare each entry with the energy of its slowest state
    misses = 0
    worst = 0.0
    for entry in entries:
        miss, ratio = report(entry)
        misses += miss
        worst = max(worst, ratio)
    print(f"enable_power: {len(entries)} entries, {misses} misses; worst uses {worst:.2f} of the bound")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
