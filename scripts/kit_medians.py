#!/usr/bin/env python3
# Kit median per cell against the shipped tables
import argparse
import csv
import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from held_items import pending_rows  # noqa: E402
from histograms import InputError, quantile  # noqa: E402
from plain_deck import CheckError  # noqa: E402
from reference_histograms import COMBINATIONAL, ENABLE, TABLES, read_rows, shipped_rows  # noqa: E402

NAME = "kit_medians"

# the specification's bound for plain netlists, which signoff applies to the pooled median of a configuration
BOUND_PCT = 25.0

# signoff's reference check compares delays and slews, not three_state_disable arcs
COMPARED_TYPES = (COMBINATIONAL, ENABLE)

PASS, MISS, LISTED, FAIL = "pass", "MISS", "listed", "FAIL"


def left_out_rows(pending, name, corner):
    """{cell: key} of the pending rows NAME:liberty:CELL/CORNER/present, the cells left out of the library."""
    cells = {}
    for key, item, _ in pending_rows(pending, name, "liberty"):
        fields = item.split("/")
        if len(fields) == 3 and fields[1] == corner and fields[2] == "present":
            cells[fields[0]] = key
    return cells


def medians(rows):
    """Entries and median error magnitudes in % of the delays, of the slews and of both together."""
    def median(kinds):
        magnitudes = sorted(abs(row["error_pct"]) for row in rows if row["class"][2] in kinds)
        return quantile(magnitudes, 0.5) if magnitudes else None

    return {"count": len(rows), "delay": median(("delay",)), "slew": median(("slew",)),
            "both": median(("delay", "slew"))}


def judge(reference, cells, pending, name, corner, left_out=None, kit_liberty=None):
    """One verdict per kit cell: its median from signoff's reference table, or, for a cell left out of the
    library, from nesa's left-out Liberty against the shipped one at the shipped points."""
    if not cells:
        raise InputError("no --cell given, so no kit cell is judged")
    rows = read_rows(reference)
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row["cell"], []).append(row)
    stray = sorted(set(by_cell) - set(cells))
    if stray:
        raise InputError(f"{reference} holds cells that no --cell names: {', '.join(stray)}")
    listed = left_out_rows(pending, name, corner)

    # compare the left-out cells, which signoff no longer sees, with the shipped tables
    absent = [cell for cell in cells if cell in listed and cell not in by_cell]
    own = {}
    if absent:
        if not left_out or not kit_liberty:
            raise InputError(f"{', '.join(absent)} left out of the library: its medians need --left-out and "
                             "--kit-liberty")
        libraries = sorted(str(path) for path in pathlib.Path(left_out).glob("*.lib"))
        for row in shipped_rows(absent, libraries, kit_liberty, COMPARED_TYPES, tuple(TABLES), f"{left_out}/*.lib"):
            own.setdefault(row["cell"], []).append(row)
        bare = [cell for cell in absent if cell not in own]
        if bare:
            raise InputError(f"{kit_liberty}: {', '.join(bare)} has no shipped delay or slew table to compare")

    verdicts = []
    for cell in cells:
        key = listed.get(cell)
        if cell in by_cell and key:
            verdicts.append({"cell": cell, "source": "signoff", **medians(by_cell[cell]), "verdict": FAIL,
                             "why": f"in signoff's reference table, so in the library, while {key} lists it as left out"})
        elif cell in by_cell:
            figures = medians(by_cell[cell])
            held = figures["both"] <= BOUND_PCT
            verdicts.append({"cell": cell, "source": "signoff", **figures, "verdict": PASS if held else MISS,
                             "why": "" if held else f"its median is past {BOUND_PCT:g} %"})
        elif key:
            figures = medians(own[cell])
            held = figures["both"] <= BOUND_PCT
            why = (f"within {BOUND_PCT:g} % at the shipped points while {key} leaves it out: take that row off "
                   "signoff/pending, so that it returns to the library" if held
                   else f"left out of the library as {key}")
            verdicts.append({"cell": cell, "source": "own", **figures, "verdict": FAIL if held else LISTED,
                             "why": why, "key": key})
        else:
            verdicts.append({"cell": cell, "source": "none", "count": 0, "delay": None, "slew": None, "both": None,
                             "verdict": FAIL, "why": "no row in signoff's reference table, and no pending row "
                                                     f"{name}:liberty:{cell}/{corner}/present leaves it out"})
    return verdicts


def furthest(verdicts):
    """The judged cell of the library with the largest median; of equal medians the first by name."""
    judged = [verdict for verdict in verdicts if verdict["source"] == "signoff"]
    return max(sorted(judged, key=lambda verdict: verdict["cell"]), key=lambda verdict: verdict["both"], default=None)


def percent(value):
    return "-" if value is None else f"{value:.2f}"


def report(verdicts, reference, corner):
    print(f"{NAME}: each kit cell at {corner} held to a median error magnitude of at most {BOUND_PCT:g} % over its "
          f"delay and slew entries, from {reference}")
    if any(verdict["source"] == "own" for verdict in verdicts):
        print(f"{NAME}: source own is nesa's Liberty of a cell left out of the library against the shipped Liberty, "
              "at the shipped points of every delay and slew table, which nesa's grid holds")
    width = max(len(verdict["cell"]) for verdict in verdicts)
    print(f"  {'cell':<{width}}  {'source':<8}  {'entries':>7}  {'delay %':>7}  {'slew %':>7}  {'median %':>8}  verdict")
    for verdict in verdicts:
        print(f"  {verdict['cell']:<{width}}  {verdict['source']:<8}  {verdict['count']:>7}  "
              f"{percent(verdict['delay']):>7}  {percent(verdict['slew']):>7}  {percent(verdict['both']):>8}  "
              f"{verdict['verdict']}" + (f" ({verdict['why']})" if verdict["why"] else ""))


def parse(arguments):
    parser = argparse.ArgumentParser(description="Median error of each kit cell's delay and slew tables against "
                                                 f"the shipped ones, each held to {BOUND_PCT:g} %.")
    parser.add_argument("reference", help="signoff's reference table, for example "
                                          "build/signoff/nesa/models/reference.tt.csv")
    parser.add_argument("--cell", action="append", default=[], help="kit cell to judge (repeatable)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="nesa", help="NAME of the pending keys NAME:liberty:CELL/CORNER/present")
    parser.add_argument("--left-out", help="folder of nesa's Liberty files of the cells left out of the library")
    parser.add_argument("--kit-liberty", help="shipped Liberty of the corner, for the cells left out")
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    try:
        verdicts = judge(options.reference, options.cell, options.pending, options.name, options.corner,
                         options.left_out, options.kit_liberty)
    except (InputError, CheckError, OSError, csv.Error, UnicodeDecodeError) as error:
        print(f"{NAME}: cannot judge: {error}", file=sys.stderr)
        return 2

    report(verdicts, options.reference, options.corner)
    failed = [verdict["cell"] for verdict in verdicts if verdict["verdict"] in (MISS, FAIL)]
    left = [verdict["cell"] for verdict in verdicts if verdict["verdict"] == LISTED]
    worst = furthest(verdicts)
    summary = (f"{len(verdicts) - len(failed) - len(left)} within {BOUND_PCT:g} %, {len(left)} left out and listed"
               + (f"; furthest in the library {worst['cell']} at {worst['both']:.2f} %" if worst else ""))
    if failed:
        print(f"{NAME}: FAIL ({', '.join(failed)}); {summary}")
        return 1
    print(f"{NAME}: pass; {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
