#!/usr/bin/env python3
# Disable check against plain ngspice decks
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plain_deck import (CheckError, Cell, Library, VDD, arc_states, compare, edge_points, extract_subckt,  # noqa: E402
                        fill, netlist_path, node_name, pdk_root, port_nodes, pwl_source, ramp_time, read_measures,
                        read_table, read_template, run_all, run_deck, safe_name, slowest, state_text, supply_sources)

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "decks" / "disable.sp"
TABLES = {0: "cell_rise", 1: "cell_fall"}
ATTEMPTS = 4
SETTLED = 0.01


class Comparison:
    def __init__(self, cell, pin, related, when, table, slew_ns, table_ns, states):
        self.cell = cell
        self.pin = pin
        self.related = related
        self.when = when
        self.table = table
        self.slew_ns = slew_ns
        self.table_ns = table_ns
        self.states = states
        self.results = []
        self.no_state = False  # the table is written for an edge that no state of the group makes


class Run:
    def __init__(self, cell, pin, related, vector, edge, slew_ns):
        self.cell = cell
        self.pin = pin
        self.related = related
        self.vector = vector
        self.edge = edge
        self.slew_ns = slew_ns
        self.estimate_ns = 0.02
        self.delay_ns = None

    @property
    def key(self):
        return (self.cell.name, self.pin.name, self.related, tuple(sorted(self.vector.items())), self.slew_ns)

    @property
    def state(self):
        return state_text(self.vector, self.cell.inputs)


def disable_groups(cell):
    for pin_name, pin in cell.pins.items():
        for timing in pin.children("timing"):
            if timing.attributes.get("timing_type") == "three_state_disable":
                yield pin, timing


def plan(cell, runs, slews=None):
    """Comparisons of every disable group of the cell, with the runs they need added to runs; slews (ns),
    when given, keeps only those entries of index_1."""
    comparisons = []
    for pin, timing in disable_groups(cell):
        related = timing.attributes.get("related_pin", "").split()
        if len(related) != 1 or related[0] not in cell.inputs:
            raise CheckError(f"{cell.name} pin {pin.name}: disable group with related_pin {related}")
        related = related[0]
        when = timing.attributes.get("when")
        sense = timing.attributes.get("timing_sense")
        states = arc_states(cell, pin, related, "three_state_disable", sense, when)
        tables = {group.kind: group for group in timing.groups}

        for level, kind in TABLES.items():
            members = [(vector, edge) for vector, edge, before, _ in states if before == level]
            if kind not in tables:
                if members:
                    comparisons.append(Comparison(cell, pin, related, when, kind, None, None, members))
                continue
            # a table for an edge that no state of the group makes is a wrong table, not an unreadable one
            if not members:
                comparisons.append(Comparison(cell, pin, related, when, kind, None, None, []))
                comparisons[-1].no_state = True
                continue

            # every slew, first load
            table = read_table(tables[kind], cell.library)
            scale = cell.library.time_unit / 1e-9
            for row, slew in enumerate(table.index_1):
                slew_ns, table_ns = slew * scale, table.values[row][0] * scale
                if slews and not any(abs(slew_ns - wanted) <= 1e-3 * wanted for wanted in slews):
                    continue
                comparison = Comparison(cell, pin, related, when, kind, slew_ns, table_ns, members)
                for vector, edge in members:
                    run = Run(cell, pin, related, vector, edge, slew_ns)
                    run = runs.setdefault(run.key, run)
                    run.estimate_ns = max(run.estimate_ns, table_ns)
                    comparison.results.append(run)
                comparisons.append(comparison)
    return comparisons


def simulate(run, template, folder, netlists, waveform):
    cell, pin, related = run.cell, run.pin, run.related
    thresholds = cell.library.thresholds()
    enable_edge = "fall" if run.edge == "rise" else "rise"
    ramp = ramp_time(run.slew_ns, thresholds, run.edge)
    period = 1.5 * ramp + 3 * run.estimate_ns + 0.5
    netlist, ports = netlists[cell.name]
    nodes = port_nodes(ports, cell.inputs, pin.name, cell.name)
    name = safe_name(f"{cell.name}_{related}_{run.edge}_{run.state}_{run.slew_ns * 1000:.4g}ps")

    for attempt in range(1, ATTEMPTS + 1):
        t_enable = 0.1
        t_disable = t_enable + period
        step = min(max(min(ramp, run.estimate_ns) / 50, 0.0002), 0.002)

        # related pin enables, settles and disables; side inputs hold their state
        inputs = []
        for input_pin in cell.inputs:
            if input_pin == related:
                points = [(0.0, VDD * (1 - run.vector[related]))]
                points += edge_points(t_enable, run.slew_ns, enable_edge, thresholds)
                points += edge_points(t_disable, run.slew_ns, run.edge, thresholds)
            else:
                points = [(0.0, VDD * run.vector[input_pin])]
            inputs.append(pwl_source(safe_name(input_pin).lower(), node_name(input_pin), points))

        deck = folder / "decks" / f"{name}_{attempt}.sp"
        log = folder / "logs" / f"{name}_{attempt}.log"
        save = ""
        if waveform:
            save = f"set wr_singlescale\nwrdata {folder.resolve() / 'waveforms' / (name + '.txt')} i(vamm) v({node_name(related)})"
        deck.write_text(fill(template, {
            "PDK_ROOT": pdk_root(), "CELL": cell.name, "RELATED": related, "STATE": run.state,
            "NETLIST": netlist, "NODES": " ".join(nodes), "SUPPLIES": supply_sources(), "INPUTS": "\n".join(inputs),
            "HALF": f"{VDD / 2:.6g}", "OUTPUT": node_name(pin.name), "RELATED_NODE": node_name(related),
            "STEP": f"{step:.6g}n", "STOP": f"{t_disable + period:.6g}n", "MAX_STEP": f"{step:.6g}n",
            "T_STEADY": f"{t_disable:.9g}n", "T_EARLIER": f"{t_disable - period / 4:.9g}n",
            "T_EDGE": f"{t_disable:.9g}n", "V_INPUT": f"{thresholds['input_' + run.edge] * VDD:.6g}",
            "INPUT_EDGE": run.edge, "WAVEFORM": save}, str(deck)))
        text = run_deck(deck, log)

        # check the enabled current settled before the edge, then take the crossing
        levels = read_measures(text, ["ienabled", "iearlier", "tin"], str(log))
        enabled = levels["ienabled"]
        if abs(enabled) < 1e-9:
            raise CheckError(f"{log}: the enabled output drives {enabled:.3g} A into VDD/2")
        settled = abs(enabled - levels["iearlier"]) <= SETTLED * abs(enabled)
        try:
            crossing = read_measures(text, ["tout", "delay"], str(log)) if settled else None
        except CheckError:
            if attempt == ATTEMPTS:
                raise
            crossing = None
        if crossing is not None:
            run.delay_ns = crossing["delay"] / 1e-9
            print(f"disable_check:   {cell.name} {related} {run.edge} from {run.state} at slew "
                  f"{run.slew_ns:.4g} ns: {run.delay_ns:.5g} ns", flush=True)
            return run
        if attempt == ATTEMPTS:
            raise CheckError(f"{log}: the enabled current had not settled after {ATTEMPTS} attempts")
        period *= 2
    return run


def report(comparison):
    """Print one comparison and return (miss, error over bound, line label)."""
    label = f"{comparison.cell.name} {comparison.pin.name} {comparison.related} when {comparison.when or '-'} {comparison.table}"
    if comparison.slew_ns is not None:
        label += f" slew {comparison.slew_ns:.4g} ns"
    if comparison.no_state:
        print(f"{label:<40} MISS {comparison.table} is written, but no state of the group takes the output "
              f"{'0 to Z' if comparison.table == 'cell_rise' else '1 to Z'}")
        return True, float("inf"), label, None
    if comparison.table_ns is None:
        print(f"{label:<40} MISS no {comparison.table} table for the states "
              + ", ".join(state_text(vector, comparison.cell.inputs) for vector, _ in comparison.states))
        return True, float("inf"), label, None
    state, value = slowest([(run.state, run.delay_ns) for run in comparison.results])
    error, bound, holds = compare(comparison.table_ns, value)
    print(f"{comparison.cell.name:<24} when {comparison.when or '-':<8} {comparison.table:<9} state {state:<16} "
          f"slew {comparison.slew_ns:.4g} ns  table {comparison.table_ns:.5f} ns  ngspice {value:.5f} ns  "
          f"error {error * 1000:+.2f} ps  allowed {bound * 1000:.2f} ps  uses {abs(error) / bound:.2f} of the bound  "
          f"{'pass' if holds else 'MISS'}")
    return not holds, abs(error) / bound, label, (error, bound)


def main():
    parser = argparse.ArgumentParser(description="Disable delays of Liberty files against plain ngspice decks")
    parser.add_argument("--lib", nargs="+", required=True, help="Liberty files")
    parser.add_argument("--netlist", action="append", required=True,
                        help="netlist file holding the cell's .subckt; {cell} stands for the cell name")
    parser.add_argument("--cell", action="append", help="check only these cells")
    parser.add_argument("--out", default="build/disable_check", help="folder for decks and logs")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    parser.add_argument("--waveform", action="store_true", help="write i(vamm) of every run with wrdata")
    parser.add_argument("--slew", type=float, action="append",
                        help="compare only this entry of index_1 (ns, within 0.1 %%); default every slew")
    arguments = parser.parse_args()

    try:
        template = read_template(arguments.template)
        folder = pathlib.Path(arguments.out)
        for sub in ("decks", "logs", "netlists", "waveforms"):
            (folder / sub).mkdir(parents=True, exist_ok=True)

        # find the disable groups
        cells = []
        for path in arguments.lib:
            library = Library(path, arguments.cell)
            print(f"disable_check: read {path} ({len(library.cells)} cells)", flush=True)
            cells += [Cell(library, group) for group in library.cells.values()]
        if arguments.cell:
            for name in arguments.cell:
                if not any(cell.name == name for cell in cells):
                    raise CheckError(f"no Liberty file given holds cell {name}")
        runs = {}
        comparisons = []
        for cell in cells:
            found = plan(cell, runs, arguments.slew)
            if not found and arguments.cell:
                raise CheckError(f"cell {cell.name} has no three_state_disable group")
            comparisons += found
        if not comparisons:
            raise CheckError("no three_state_disable group in " + " ".join(arguments.lib)
                             + (" at slew " + ", ".join(f"{slew:g} ns" for slew in arguments.slew) if arguments.slew else ""))
        if arguments.slew:
            for slew in arguments.slew:
                if not any(comparison.slew_ns is not None and abs(comparison.slew_ns - slew) <= 1e-3 * slew
                           for comparison in comparisons):
                    raise CheckError(f"no disable table has a slew of {slew:g} ns")

        # simulate every state once, two at a time
        netlists = {}
        for cell in {run.cell.name: run.cell for run in runs.values()}.values():
            candidates = [netlist_path(pattern, cell.name) for pattern in arguments.netlist]
            errors = []
            for candidate in candidates:
                try:
                    netlists[cell.name] = extract_subckt(candidate, cell.name, folder / "netlists")
                    break
                except CheckError as error:
                    errors.append(str(error))
            else:
                raise CheckError("; ".join(errors))
        print(f"disable_check: {len(comparisons)} comparisons, {len(runs)} ngspice runs", flush=True)
        run_all(list(runs.values()), lambda run: simulate(run, template, folder, netlists, arguments.waveform),
                arguments.jobs)
    except CheckError as error:
        print(f"disable_check: error: {error}", file=sys.stderr)
        sys.exit(2)

    # compare each table with its slowest state
    misses = 0
    worst = None
    for comparison in comparisons:
        miss, ratio, label, figures = report(comparison)
        misses += miss
        if worst is None or ratio > worst[0]:
            worst = (ratio, label, figures)
    ratio, label, figures = worst
    summary = f"disable_check: {len(comparisons)} comparisons, {misses} misses; worst "
    if figures is None:
        summary += f"{label}, no table"
    else:
        summary += (f"error {figures[0] * 1000:+.2f} ps against {figures[1] * 1000:.2f} ps allowed, "
                    f"{ratio:.2f} of the bound ({label})")
    print(summary)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
