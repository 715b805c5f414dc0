#!/usr/bin/env python3
"""Write doc/arrangement.rst from the stored measurements of two arrangements of one function."""
import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SLEW = 0.122474
LOAD = 0.0063473

# the screening points in stored order: the four grid corners, then the centre
CENTRE = 4
SCREEN_POINTS = 5

PAIRS = [
    {
        "cells": ("cla_e", "cla_f"),
        "related_pin": "P2",
        "function": "OUT = !(G2 + P2·(G1 + P1·(G0 + P0·C0)))",
        "expression": "!(G2 | P2&(G1 | P1&(G0 | P0&C0)))",
        "arrangement": [
            "They have the same devices. cla_e places the nested groups at the rails (the pull-down nest at",
            "VGND, the pull-up nest at VPWR), cla_f places them at OUT in both planes.",
        ],
        "stacks": [
            "Both edges go through the same devices in both cells, in the opposite order. A P2 rise turns on",
            "XNP2, which sits at OUT in cla_e and at VGND in cla_f, in series with the G1 group (XNG1, or",
            "XNP1 and XNG0, or XNP1, XNP0 and XNC0). A P2 fall turns on XPP2, which sits at VPWR in cla_e and",
            "at OUT in cla_f, in series with XPG2. Where the switching device sits at the rail, the node",
            "between it and OUT (d1 in the fall, u1 in the rise) is held near the output's level while the",
            "stack is off and must swing together with OUT.",
        ],
    },
    {
        "cells": ("bridge_g", "bridge_h"),
        "related_pin": "B",
        "function": "Y = !(A·B + C·D + A·E·D + C·E·B)",
        "expression": "!(A&B | C&D | A&E&D | C&E&B)",
        "arrangement": [
            "bridge_g has the five-device bridge in each plane, which has no series-parallel form. bridge_h",
            "builds the same function in series-parallel form, A·(B + E·D) + C·(D + E·B) in the pull-down",
            "and its dual in the pull-up, with B, D and E twice in each plane.",
        ],
        "stacks": [
            "The rise stacks differ in depth. A B fall reaches Y through two devices in bridge_g (XPD and",
            "XPB) in every state but ``A&!C&D&!E``, where it takes three. In bridge_h, B and D sit in both",
            "series groups of the pull-up, so the same edge takes three devices, and four (XPB2, XPD2, XPD1 or",
            "XPE1, and XPB1) in the two states with A and C high. The fall goes through XNA and XNB in bridge_g",
            "and through XNA1 and XNB1 in bridge_h, except in state ``!A&C&!D&E`` (XNC, XNE and XNB against",
            "XNC2, XNE2 and XNB2), so its stacks have the same depth in both cells and differ only in the",
            "devices that load their nodes.",
        ],
    },
]


def fail(message):
    sys.exit(f"arrangement.py: {message}")


def read_cell(folder, name):
    path = Path(folder) / f"{name}.json"
    print(f"arrangement.py: read {path}", file=sys.stderr)
    try:
        with open(path) as file:
            cell = json.load(file)
    except OSError as error:
        fail(f"cannot read the measurements of {name}: {error}")
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if cell.get("cell") != name:
        fail(f"{path} holds cell {cell.get('cell')}, not {name}")
    return cell


def arc_from(cell, related_pin):
    arcs = [arc for arc in cell.get("arcs", []) if arc.get("related_pin") == related_pin]
    if len(arcs) != 1:
        fail(f"{cell['cell']}: expected one {related_pin} arc, found {len(arcs)}")
    return arcs[0]


def entry(table, slew, load):
    if slew not in table["index_1"] or load not in table["index_2"]:
        fail(f"slew {slew} ns, load {load} pF is not a point of the table")
    return table["values"][table["index_1"].index(slew)][table["index_2"].index(load)]


def b1_delays(cell):
    arc = arc_from(cell, "B1")
    delays = {}
    for when_class in arc["classes"]:
        tables = when_class["tables"]
        delays[when_class["when"]] = (entry(tables["cell_fall"], SLEW, LOAD), entry(tables["cell_rise"], SLEW, LOAD))
    return delays


def sensitising_states(expression, related_pin):
    """Side-input states, as sets of (input, level), in which related_pin moves the output of a Liberty expression."""
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression)))
    side = [name for name in names if name != related_pin]
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").strip()
    code = compile(python, expression, "eval")
    states = set()
    for levels in itertools.product((False, True), repeat=len(side)):
        inputs = dict(zip(side, levels))
        if eval(code, {}, {**inputs, related_pin: False}) != eval(code, {}, {**inputs, related_pin: True}):
            states.add(frozenset(inputs.items()))
    return states


def state_of(minterm):
    return frozenset((literal.lstrip("!"), not literal.startswith("!")) for literal in minterm.split("&"))


def check_states(cell, arc, delays, expected):
    name = f"{cell['cell']} {arc['related_pin']}"
    screened = {state_of(minterm): minterm for minterm in delays}
    if set(screened) != expected:
        missing = sorted("&".join(f"{'' if level else '!'}{pin}" for pin, level in sorted(state))
                         for state in expected - set(screened))
        extra = sorted(screened[state] for state in set(screened) - expected)
        fail(f"{name}: the screened states are not the sensitising states (missing {missing}, not sensitising {extra})")
    members = [minterm for when_class in arc["classes"] for minterm in when_class["minterms"]]
    if sorted(members) != sorted(delays):
        fail(f"{name}: the when classes do not hold every screened state exactly once")


def centre_delays(cell, arc):
    """Rise and fall delay of every state at the centre screening point, by minterm."""
    states = {}
    for state in arc.get("screen", []):
        minterm = state["minterm"]
        if minterm in states:
            fail(f"{cell['cell']} {arc['related_pin']}: state {minterm} is screened twice")
        delays = {}
        for edge in ("rise", "fall"):
            values = state["delays_ns"].get(edge)
            if values is None or len(values) != SCREEN_POINTS:
                fail(f"{cell['cell']} {arc['related_pin']}: state {minterm} has no {edge} delay at every screening point")
            delays[edge] = values[CENTRE]
        states[minterm] = delays
    if not states:
        fail(f"{cell['cell']} {arc['related_pin']}: no screened states")
    return states


def centre_point(cell, arc, delays):
    """(slew, load) of the centre screening point, found as the one grid entry of every class table that holds
    the slowest member's screened delay, both edges."""
    common = None
    for when_class in arc["classes"]:
        members = when_class["minterms"]
        for minterm in members:
            if minterm not in delays:
                fail(f"{cell['cell']} {arc['related_pin']}: class {when_class['when']} names state {minterm}, "
                     "which is not screened")
        for edge in ("rise", "fall"):
            table = when_class["tables"].get(f"cell_{edge}")
            if table is None:
                fail(f"{cell['cell']} {arc['related_pin']}: class {when_class['when']} has no cell_{edge} table")
            slowest = max(delays[minterm][edge] for minterm in members)
            points = {(slew, load)
                      for slew, row in zip(table["index_1"], table["values"])
                      for load, value in zip(table["index_2"], row) if value == slowest}
            common = points if common is None else common & points
    if not common or len(common) != 1:
        fail(f"{cell['cell']} {arc['related_pin']}: the screened centre delays match {len(common or [])} grid points "
             "of the class tables, not one")
    return common.pop()


def relative_range(first, second, edge):
    for minterm, delays in first.items():
        if delays[edge] <= 0:
            fail(f"state {minterm}: the {edge} delay at the centre is {delays[edge]} ns, so no relative change is given")
    changes = [(second[minterm][edge] - first[minterm][edge]) / first[minterm][edge] * 100 for minterm in first]
    return min(changes), max(changes)


def pair_lines(folder, pair):
    name_a, name_b = pair["cells"]
    related = pair["related_pin"]
    cell_a, cell_b = read_cell(folder, name_a), read_cell(folder, name_b)
    arc_a, arc_b = arc_from(cell_a, related), arc_from(cell_b, related)
    delays_a, delays_b = centre_delays(cell_a, arc_a), centre_delays(cell_b, arc_b)
    expected = sensitising_states(pair["expression"], related)
    check_states(cell_a, arc_a, delays_a, expected)
    check_states(cell_b, arc_b, delays_b, expected)
    if set(delays_a) != set(delays_b):
        only_a = sorted(set(delays_a) - set(delays_b))
        only_b = sorted(set(delays_b) - set(delays_a))
        fail(f"{related}: the state sets differ ({name_a} only: {only_a}, {name_b} only: {only_b})")
    point_a, point_b = centre_point(cell_a, arc_a, delays_a), centre_point(cell_b, arc_b, delays_b)
    if point_a != point_b:
        fail(f"{related}: the centre screening point is {point_a} in {name_a} but {point_b} in {name_b}")
    slew, load = point_a
    output = arc_a["output"]

    title = f"{name_a} and {name_b}"
    lines = [
        title,
        "-" * len(title),
        "",
        f"{name_a} and {name_b} have the same function, {pair['function']}.",
        *pair["arrangement"],
        "``nesa discover`` finds equal functions and equal arc states for both (unit test ``cla_e and cla_f,",
        "bridge_g and bridge_h: same function and arc states``). Their when classes follow the conducting",
        "stacks, so they are not compared. The table gives the measured "
        f"{related}→{output} delay of every state by output",
        f"edge, at the centre screening point (slew {slew:g} ns, load {load:g} pF), in ps.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - state",
        f"     - {name_a} rise",
        f"     - {name_b} rise",
        f"     - {name_a} fall",
        f"     - {name_b} fall",
    ]
    for minterm in [state["minterm"] for state in arc_a["screen"]]:
        a, b = delays_a[minterm], delays_b[minterm]
        lines += [f"   * - ``{minterm}``", f"     - {a['rise'] * 1e3:.2f}", f"     - {b['rise'] * 1e3:.2f}",
                  f"     - {a['fall'] * 1e3:.2f}", f"     - {b['fall'] * 1e3:.2f}"]
    rise = relative_range(delays_a, delays_b, "rise")
    fall = relative_range(delays_a, delays_b, "fall")
    lines += [
        "",
        f"Against {name_a}, the delay of {name_b} differs by {rise[0]:+.1f} % to {rise[1]:+.1f} % on the rise and",
        f"by {fall[0]:+.1f} % to {fall[1]:+.1f} % on the fall.",
        *pair["stacks"],
        "",
    ]
    return lines, [cell_a, cell_b]


def oai21_lines(folder):
    cell_a, cell_b = read_cell(folder, "oai21_a"), read_cell(folder, "oai21_b")
    delays_a, delays_b = b1_delays(cell_a), b1_delays(cell_b)
    if sorted(delays_a) != sorted(delays_b):
        fail("the two cells have different when classes on B1")

    lines = [
        "oai21_a and oai21_b",
        "-------------------",
        "",
        "oai21_a and oai21_b have the same function, Y = !((A1+A2)·B1), the same devices and the same",
        "pull-up. Their pull-down stacks are ordered differently: oai21_a places A1‖A2 at Y and B1 at VGND,",
        "oai21_b places B1 at Y and A1‖A2 at VGND. ``nesa discover`` finds equal functions and equal arc sets",
        "for both (unit test ``oai21_a and oai21_b: same function and arcs, different B1 fall delay``), and the",
        f"measured B1 delays differ. The table gives the B1→Y entries of each when class at slew {SLEW} ns and",
        f"load {LOAD} pF, a point of the kit's grid, in ps.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - when",
        "     - oai21_a cell_fall",
        "     - oai21_b cell_fall",
        "     - oai21_a cell_rise",
        "     - oai21_b cell_rise",
    ]
    for when in sorted(delays_a):
        fall_a, rise_a = delays_a[when]
        fall_b, rise_b = delays_b[when]
        lines += [f"   * - ``{when}``", f"     - {fall_a * 1e3:.2f}", f"     - {fall_b * 1e3:.2f}",
                  f"     - {rise_a * 1e3:.2f}", f"     - {rise_b * 1e3:.2f}"]
    lines += [
        "",
        "The fall differs most with both A inputs high, where the two parallel devices sit at Y in oai21_a",
        "and at VGND in oai21_b. Every rise goes through P(B1) alone in both cells, but Y carries the drains",
        "of two NMOS devices in oai21_a and of one in oai21_b.",
        "",
    ]
    return lines, [cell_a, cell_b]


def folder_name(folder):
    path = Path(folder).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return f"{path.parent.name}/{path.name}"


def main():
    meas = sys.argv[1] if len(sys.argv) > 1 else "build/meas/tt"
    if not Path(meas).is_dir():
        fail(f"no measurement folder {meas}")

    sections, cells = [], []
    for lines, read in [oai21_lines(meas)] + [pair_lines(meas, pair) for pair in PAIRS]:
        sections += lines
        cells += read
    for cell in cells:
        if not cell.get("command"):
            fail(f"{cell['cell']}: the measurements name no command, so the run cannot be named")
    commands = sorted({cell["command"] for cell in cells})
    # the commit of the measuring run, given by the caller; the checkout's head otherwise
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    names = ", ".join(cell["cell"] for cell in cells)
    lines = [
        f".. Generated by scripts/arrangement.py from the measurements in {folder_name(meas)} ({names}); do not edit.",
        "",
        "Arrangement proof",
        "=================",
        "",
        "Each pair below builds one function from the same kind of devices in two arrangements. Both cells of",
        "a pair discover to the same function and arcs, and the tables compare their measured delays.",
        "",
    ]
    lines += sections
    runs = ", ".join(f"``{command}``" for command in commands)
    lines += [f"Run{'s' if len(commands) > 1 else ''}: {runs} at commit {commit or 'unknown'}.", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
