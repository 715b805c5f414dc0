#!/usr/bin/env python3
# Hand-made test measurement for oai21_a
#
# Writes tests/cases/meas/tt/oai21_a.json from the formulas below. The values are plausible
# for the cell at tt but no simulation made them: the file is a test input for nesa lib.
import json
import math
import pathlib

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9338, 1.2169, 1.5]
LOADS = [0.0005, 0.00116639, 0.00272092, 0.0063473, 0.0148068, 0.034541, 0.0805764]


# delay and transition of one edge: intrinsic, slew slope, drive resistance (kohm)
def edge(intrinsic, slope, resistance):
    delay = [[intrinsic + slope * s + resistance * c + 0.02 * math.sqrt(s * c * 10) for c in LOADS] for s in SLEWS]
    transition = [[0.6 * intrinsic + 0.1 * slope * s + 2.1 * resistance * c + 0.01 * s * s for c in LOADS] for s in SLEWS]
    return delay, transition


def energy(base, slope, load_slope):
    return [[base + slope * s - load_slope * c + 0.0001 * s * c * 100 for c in LOADS] for s in SLEWS]


def table(values):
    return {"index_1": SLEWS, "index_2": LOADS, "values": [[round(v, 9) for v in row] for row in values]}


def when_class(when, rise, fall, power):
    rise_delay, rise_transition = edge(*rise)
    fall_delay, fall_transition = edge(*fall)
    return {
        "when": when,
        "minterms": [when],
        "slowest": when,
        "tables": {
            "cell_rise": table(rise_delay),
            "rise_transition": table(rise_transition),
            "cell_fall": table(fall_delay),
            "fall_transition": table(fall_transition),
            "rise_power": table(energy(*power)),
            "fall_power": table(energy(power[0] * 0.8, power[1] * 0.5, power[2] * 1.1)),
        },
    }


def screen(minterm, index, when):
    corners = [(0, 0), (0, -1), (-1, 0), (-1, -1), (4, 3)]
    tables = when["tables"]
    return {
        "minterm": minterm,
        "when_class": index,
        "delays_ns": {edge: [round(tables[name]["values"][i][j], 9) for i, j in corners]
                      for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall"))},
    }


def arc(related, classes):
    return {
        "output": "Y",
        "related_pin": related,
        "timing_type": "combinational",
        "timing_sense": "negative_unate",
        "screen": [screen(c["when"], i, c) for i, c in enumerate(classes)],
        "classes": classes,
    }


def input_pin(name, rise, fall, power):
    return {
        "name": name,
        "direction": "input",
        "rise_capacitance": rise,
        "fall_capacitance": fall,
        "power": {
            "rise_power": {"index_1": SLEWS, "values": [[round(power - 0.00002 * s, 9)] for s in SLEWS]},
            "fall_power": {"index_1": SLEWS, "values": [[round(power * 1.05 + 0.00003 * s, 9)] for s in SLEWS]},
        },
    }


# B1 classes cross: !A1&A2 is slower at small slews, A1&!A2 at large ones
b1 = [
    when_class("A1&!A2", (0.032, 0.10, 9.0), (0.030, 0.20, 5.6), (0.0059, 0.0011, 0.012)),
    when_class("!A1&A2", (0.036, 0.09, 9.1), (0.034, 0.17, 5.5), (0.0061, 0.0010, 0.013)),
    when_class("A1&A2", (0.030, 0.08, 9.0), (0.026, 0.15, 4.0), (0.0055, 0.0009, 0.011)),
]

measurement = {
    "_comment": "Hand-written test input for nesa lib, not a measurement: tables from the formulas of "
                "tests/cases/oai21_a_meas.py (python3 tests/cases/oai21_a_meas.py).",
    "cell": "oai21_a",
    "corner": "tt",
    "netlist": "cells/oai21_a.spice",
    "command": "python3 tests/cases/oai21_a_meas.py",
    "definitions_version": 1,
    "runs": 0,
    "pins": [
        input_pin("A1", 0.00244, 0.00231, 0.0040),
        input_pin("A2", 0.00262, 0.00236, 0.0042),
        input_pin("B1", 0.00203, 0.00198, 0.0038),
        {"name": "Y", "direction": "output", "function": "(!A1&!A2) | (!B1)", "rise_capacitance": 0,
         "fall_capacitance": 0},
    ],
    "leakage": [
        {"when": when, "value_nw": value}
        for when, value in [("!A1&!A2&!B1", 0.0612), ("A1&!A2&!B1", 0.318), ("!A1&A2&!B1", 0.322),
                            ("A1&A2&!B1", 0.309), ("!A1&!A2&B1", 0.547), ("A1&!A2&B1", 2.91),
                            ("!A1&A2&B1", 2.86), ("A1&A2&B1", 1.07)]
    ],
    "arcs": [
        arc("A1", [when_class("!A2&B1", (0.079, 0.15, 12.8), (0.037, 0.22, 5.8), (0.0105, 0.0014, 0.010))]),
        arc("A2", [when_class("!A1&B1", (0.069, 0.14, 12.6), (0.029, 0.21, 5.7), (0.0083, 0.0012, 0.011))]),
        arc("B1", b1),
    ],
}

target = pathlib.Path(__file__).parent / "meas" / "tt" / "oai21_a.json"
target.write_text(json.dumps(measurement, indent=1) + "\n")
print(f"wrote {target.relative_to(pathlib.Path.cwd())}")
