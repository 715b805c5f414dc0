#!/usr/bin/env python3
# Kit cell error histograms against the shipped tables
import argparse
import csv
import math
import os
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from histograms import InputError, draw, number, quantile, summarize  # noqa: E402
from plain_deck import CheckError, Expression, Library, read_table, vectors  # noqa: E402

GENERATOR = "scripts/reference_histograms.py"
NAME = "reference_histograms"

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CLASS_COLUMNS = ["timing_type", "edge", "figure"]
TABLES = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
}
COMBINATIONAL = "combinational"
DISABLE = "three_state_disable"
ENABLE = "three_state_enable"
DELAYS = ("cell_rise", "cell_fall")
EDGES = {"rise": "rise", "fall": "fall", "both": "rise and fall"}
MATCH = 1e-6
PS = 1e-12

DESCRIPTION = (
    "The reference check of signoff compares the delay and slew tables that nesa writes for the kit cells with "
    "the shipped Liberty of the same corner. Every entry of a nesa table that lies inside the shipped table of "
    "the same arc is listed in ``models/reference.CORNER.csv`` of the signoff run, with the shipped value at "
    "that point. signoff does not compare three_state_disable arcs, so their rows are read from nesa's Liberty "
    "and the shipped Liberty at the points of the shipped disable tables, as described below. The error is "
    "(own − kit) / kit in %."
)


def read_rows(path):
    """Rows of the reference CSV as dicts with the class, the location and the signed error in %."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise InputError(f"{path}: no header")
        for column in COLUMNS:
            if column not in reader.fieldnames:
                raise InputError(f"{path}: missing column {column}")

        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise InputError(f"{path}:{line}: {len(reader.fieldnames)} fields expected")
            for column in ("cell", "arc", "timing_type", "table", "index"):
                if not row[column].strip():
                    raise InputError(f"{path}:{line}: empty {column}")
            if row["table"] not in TABLES:
                raise InputError(f"{path}:{line}: table '{row['table']}' is no delay or slew table "
                                 f"({', '.join(TABLES)})")

            # take the error relative to the kit value
            own = number(row, "own_ps", path, line)
            kit = number(row, "kit_ps", path, line)
            if kit == 0:
                raise InputError(f"{path}:{line}: kit_ps is 0, so the relative error is undefined")
            edge, figure = TABLES[row["table"]]
            rows.append({
                "cell": row["cell"], "arc": row["arc"], "table": row["table"], "index": row["index"],
                "class": (row["timing_type"], edge, figure),
                "error_pct": 100 * (own - kit) / abs(kit), "own_ps": own, "kit_ps": kit,
            })

    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def same_point(first, second):
    return abs(first - second) <= MATCH * max(abs(first), abs(second))


def position(axis, value):
    return next((index for index, point in enumerate(axis) if same_point(point, value)), None)


def same_when(first, second):
    """Whether two when expressions hold in the same states; no when matches only no when."""
    if not first or not second:
        return not first and not second
    first, second = Expression(first), Expression(second)
    pins = sorted(set(first.pins()) | set(second.pins()))
    return all(first.evaluate(vector) == second.evaluate(vector) for vector in vectors(pins))


def timing_groups(cell, origin, types):
    """(output, related pin, timing group) of every timing group of a cell of those timing types, one per related pin."""
    found = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            timing_type = timing.attributes.get("timing_type", COMBINATIONAL)
            if timing_type not in types:
                continue
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise InputError(f"{origin}: {cell.name} pin {pin.name} has a {timing_type} group without related_pin")
            found += [(output, name, timing) for output in pin.arguments for name in related]
    return found


def read_own_cells(paths, names):
    """nesa's cell groups of those names, each from the one Liberty file that holds it."""
    cells = {}
    for path in paths:
        library = Library(path, cells=names)
        for name, cell in library.cells.items():
            if name in cells:
                raise InputError(f"{name} is in both {cells[name][0].path} and {path}")
            cells[name] = (library, cell)
    return cells


def read_delay(timing, kind, library, origin):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise InputError(f"{origin}: {len(tables)} {kind} tables")
    table = read_table(tables[0], library)

    # convert the axes to s and F and the values to ps
    return (
        [value * library.time_unit for value in table.index_1],
        [value * library.capacitance_unit for value in table.index_2],
        [[value * library.time_unit / PS for value in row] for row in table.values],
        table,
    )


def shipped_rows(cells, own_paths, kit_path, types, kinds, option="--lib"):
    """Rows of nesa's tables against the shipped ones, at every point of the shipped groups of those timing types.

    nesa's grid holds every shipped point, so nothing is interpolated; option names the files of own_paths."""
    kit = Library(kit_path, cells=cells)
    absent = [name for name in cells if name not in kit.cells]
    if absent:
        raise InputError(f"{kit_path} holds no cell {', '.join(absent)}")

    # find the cells whose shipped Liberty has such arcs
    kit_arcs = {name: timing_groups(kit.cells[name], kit_path, types) for name in cells}
    compared_cells = [name for name in cells if kit_arcs[name]]
    own_cells = read_own_cells(own_paths, compared_cells)

    rows = []
    for name in compared_cells:
        if name not in own_cells:
            raise InputError(f"no {option} file holds {name}, whose shipped cell has {' or '.join(types)} arcs")
        library, cell = own_cells[name]
        own_arcs = timing_groups(cell, library.path, types)

        for output, related, kit_timing in kit_arcs[name]:
            timing_type = kit_timing.attributes.get("timing_type", COMBINATIONAL)
            sense = kit_timing.attributes.get("timing_sense", "")
            when = kit_timing.attributes.get("when", "")
            arc = f"{related}-{output}" + (f"@{when}" if when else "")

            # find nesa's arc of the same related pin, type, sense and when
            matches = [timing for own_output, own_related, timing in own_arcs
                       if own_output == output and own_related == related
                       and timing.attributes.get("timing_type", COMBINATIONAL) == timing_type
                       and timing.attributes.get("timing_sense", "") == sense
                       and same_when(timing.attributes.get("when", ""), when)]
            wanted = f"{timing_type} arc {arc} with timing_sense {sense or '(none)'}"
            if not matches:
                raise InputError(f"{library.path}: {name} has no {wanted}")
            if len(matches) > 1:
                raise InputError(f"{library.path}: {name} has {len(matches)} groups of the {wanted}")

            # read nesa's value at every shipped point
            compared = 0
            for kind in kinds:
                if not kit_timing.children(kind):
                    continue
                kit_origin = f"{kit_path}: {name} {arc} {kind}"
                own_origin = f"{library.path}: {name} {arc} {kind}"
                kit_slews, kit_loads, kit_values, shipped = read_delay(kit_timing, kind, kit, kit_origin)
                if not matches[0].children(kind):
                    raise InputError(f"{own_origin}: no table, while the shipped arc has one")
                own_slews, own_loads, own_values, _ = read_delay(matches[0], kind, library, own_origin)
                for row, slew in enumerate(kit_slews):
                    for column, load in enumerate(kit_loads):
                        own_row, own_column = position(own_slews, slew), position(own_loads, load)
                        if own_row is None or own_column is None:
                            raise InputError(f"{own_origin}: no entry at the shipped point index_1 "
                                             f"{shipped.index_1[row]:g}, index_2 {shipped.index_2[column]:g}")
                        own, kit_value = own_values[own_row][own_column], kit_values[row][column]
                        if kit_value == 0:
                            raise InputError(f"{kit_origin}: 0 at index_1 {shipped.index_1[row]:g}, index_2 "
                                             f"{shipped.index_2[column]:g}, so the relative error is undefined")
                        rows.append({
                            "cell": name, "arc": arc, "table": kind, "index": f"{own_row} {own_column}",
                            "class": (timing_type, *TABLES[kind]),
                            "error_pct": 100 * (own - kit_value) / abs(kit_value), "own_ps": own, "kit_ps": kit_value,
                        })
                        compared += 1
            if not compared:
                raise InputError(f"{kit_path}: {name} {arc} has no {' or '.join(kinds)} table")
            print(f"{NAME}:   {name} {arc}: {compared} {timing_type} entries")
    return rows


def disable_rows(cells, own_paths, kit_path):
    """Rows of nesa's three_state_disable delays against the shipped ones, at every point of the shipped tables."""
    return shipped_rows(cells, own_paths, kit_path, (DISABLE,), DELAYS)


def offsets(rows):
    """Median of own − kit in ps per edge and over both edges, and how many entries lie above and below the kit."""
    result = {}
    for edge in ("rise", "fall", "both"):
        differences = [row["own_ps"] - row["kit_ps"] for row in rows if edge in ("both", row["class"][1])]
        if differences:
            result[edge] = {
                "count": len(differences),
                "median": quantile(sorted(differences), 0.5),
                "above": sum(1 for value in differences if value > 0),
                "below": sum(1 for value in differences if value < 0),
            }
    return result


def sign_sentence(entry):
    count, above, below = entry["count"], entry["above"], entry["below"]
    equal = count - above - below
    if above == count or below == count:
        side = "above" if above == count else "below"
        return f"All {count} disable entries lie {side} the kit's value, so the offset has one sign."
    if equal == count:
        return f"All {count} disable entries equal the kit's value."
    sentence = (f"Of the {count} disable entries, {above} lie above the kit's value and {below} below"
                + (f", and {equal} equal it" if equal else ""))
    if not (above and below):
        return sentence + "."
    if above == below:
        return sentence + ", as many on each side."
    side = "above" if above > below else "below"
    return sentence + f", so nesa's disable delays lie mostly {side} the kit's."


def worst_of(values):
    """The value of largest magnitude, with its sign; of two equal magnitudes the positive one."""
    return max(values, key=lambda value: (abs(value), value))


def figures(rows):
    """Count, median of the signed errors, median and p95 of the magnitudes, signed worst and where it lies."""
    errors = [row["error_pct"] for row in rows]
    magnitudes = summarize(errors)
    worst = worst_of(errors)
    return {
        "count": len(errors),
        "median": quantile(sorted(errors), 0.5),
        "median_abs": magnitudes["median"],
        "p95_abs": magnitudes["p95"],
        "worst": worst,
        "worst_row": next(row for row in rows if row["error_pct"] == worst),
        "errors": errors,
    }


def group(rows, key):
    grouped = {}
    for row in rows:
        grouped.setdefault(key(row), []).append(row)
    return {name: figures(members) for name, members in sorted(grouped.items())}


def summarize_groups(rows, disable=()):
    """Figures per arc class, per kind (delay, slew) over all cells, per cell and kind, and the disable offsets.

    The disable rows read from Liberty enter the classes only, because signoff judges the kinds without them."""
    classes = [*rows, *disable]
    return {
        "class": group(classes, lambda row: row["class"]),
        "kind": group(rows, lambda row: row["class"][2]),
        "cell": group(rows, lambda row: (row["cell"], row["class"][2])),
        "offset": offsets([row for row in classes if row["class"][0] == DISABLE]),
        "pooled": figures(rows),
    }


def write_summary(path, groups, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR} from {os.path.basename(source)}; do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["group", "cell", *CLASS_COLUMNS, "count", "median_pct", "median_abs_pct", "p95_abs_pct",
                         "worst_pct", "worst_cell", "worst_arc", "worst_table", "worst_index"])

        # write classes, then kinds, then cells; a field the group does not fix stays empty
        keys = {
            "class": lambda name: ["", *name],
            "kind": lambda name: ["", "", "", name],
            "cell": lambda name: [name[0], "", "", name[1]],
        }
        for kind, key in keys.items():
            for name, entry in groups[kind].items():
                where = entry["worst_row"]
                writer.writerow([kind, *key(name), entry["count"]]
                                + [f"{entry[figure]:.6g}" for figure in ("median", "median_abs", "p95_abs", "worst")]
                                + [where["cell"], where["arc"], where["table"], where["index"]])


def panels(classes):
    return [([f"{' '.join(name)}, {entry['count']} entries",
              f"median {entry['median']:+.2f} %,  |error| median {entry['median_abs']:.2f} %,  "
              f"p95 {entry['p95_abs']:.2f} %,  worst {entry['worst']:+.2f} %"], entry["errors"])
            for name, entry in classes.items()]


def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers, *rows]:
        lines += [("   * - " if index == 0 else "     - ") + str(cell) for index, cell in enumerate(cells)]
    return lines + [""]


def disable_lines(groups, source):
    """Paragraphs on where the three_state_disable rows come from, with their offset in ps."""
    if source == "none":
        return ["No Liberty files were given and the reference CSV holds no three-state arc, so no "
                f"{DISABLE} arc was compared and there is no disable class.", ""]
    if not groups["offset"] and source == "liberty":
        return [f"The shipped cells of the run have no {DISABLE} arc, so there is no disable class.", ""]
    if source == "liberty":
        lines = [f"The {DISABLE} rows come from nesa's Liberty (``--lib``) and the shipped Liberty "
                 "(``--kit-liberty``), not from signoff. For every kit cell of the reference CSV and every "
                 f"{DISABLE} group of the shipped cell, nesa's group with the same related_pin, timing_sense and "
                 "when is taken. Its cell_rise and cell_fall are read at every point of the shipped table, which "
                 "nesa's grid must hold, so nothing is interpolated. The index of such a row is its position in "
                 "nesa's table, as in signoff's rows. The disable transitions are not compared, because nesa "
                 "writes them as a scalar 0 by its definition.", ""]
    else:
        lines = [f"The {DISABLE} rows are those of the reference CSV.", ""]

    lines += [
        "nesa's disable delay runs from the related pin crossing 50 % of VDD to the output current falling to "
        "10 % of its enabled value, with the output tied to VDD/2 (Measurement definitions, Three-state outputs). "
        "The kit's definition is that of its own characteriser and is not written in the shipped file, so the "
        "two can differ by an offset. The offset is reported here, and neither definition is changed. Where a "
        "shipped disable delay is near 0 or negative, the relative error grows large, so the median offset "
        "(own − kit) is given in ps as well.",
        "",
    ]
    lines += list_table(["edge", "count", "median offset ps", "above kit", "below kit"],
                        [[EDGES[edge], entry["count"], f"{entry['median']:+.2f}",
                          entry["above"], entry["below"]] for edge, entry in groups["offset"].items()])
    return lines + [sign_sentence(groups["offset"]["both"]), ""]


def gate_lines(groups, verdicts, source):
    """Paragraphs and table of the per-cell gate, then the pooled median as a figure."""
    from kit_medians import BOUND_PCT, LISTED

    pooled = groups["pooled"]
    disable = (f" The {DISABLE} rows read from Liberty are left out of these figures, because signoff does not "
               "judge them." if source == "liberty" and groups["offset"] else "")
    lines = []
    if verdicts:
        lines += [
            f"Each kit cell is held on its own to the specification's {BOUND_PCT:g} %: the median error magnitude over "
            "its delay and slew entries must not exceed it (``scripts/kit_medians.py``). A cell that fails is left out "
            "of the written library and stands on ``signoff/pending`` by name, so signoff no longer sees it. Its "
            "figures (source own) come from nesa's Liberty of the cell, written apart from the library, against the "
            "shipped Liberty at the shipped points of every delay and slew table, which nesa's grid holds.",
            "",
        ]
        lines += list_table(["cell", "source", "entries", "delay median of magnitude %", "slew median of magnitude %",
                             "median of magnitude %", "verdict"],
                            [[verdict["cell"], verdict["source"], verdict["count"],
                              *(f"{verdict[figure]:.2f}" if verdict[figure] is not None else "-"
                                for figure in ("delay", "slew", "both")), verdict["verdict"]] for verdict in verdicts])
        for verdict in verdicts:
            if verdict["verdict"] == LISTED:
                lines += [f"{verdict['cell']} fails the bound at {verdict['both']:.2f} % and is left out of the "
                          f"library, listed as ``{verdict['key']}``.", ""]
    lines += [f"signoff's reference check bounds one median over the delay and slew entries of every cell in the "
              f"library. Here that pooled median is {pooled['median_abs']:.2f} % over {pooled['count']} entries, "
              "given as a figure, not as the gate. The medians of each kind and of each cell follow." + disable, ""]
    return lines


def write_report(path, groups, options, command, source, verdicts=()):
    image = os.path.relpath(options.png, os.path.dirname(os.path.abspath(path)))
    heading = options.title
    headers = ["count", "median %", "median of magnitude %", "p95 of magnitude %", "worst %"]

    def numbers(entry):
        return [entry["count"], f"{entry['median']:+.2f}", f"{entry['median_abs']:.2f}", f"{entry['p95_abs']:.2f}",
                f"{entry['worst']:+.2f}"]

    lines = [
        f".. Generated by {GENERATOR}; do not edit.",
        f".. Command: {command}",
        "",
        heading,
        "=" * len(heading),
        "",
        options.description,
        "",
        "The errors are grouped by ``timing_type``, edge (rise or fall) and kind (delay for cell_rise and cell_fall, "
        "slew for rise_transition and fall_transition). The median is of the signed errors, so it shows a bias. "
        "The median of magnitude and the 95th percentile are of the magnitudes. Every median and percentile interpolates "
        "linearly between the sorted values at rank q(n − 1). The worst is the error of largest magnitude, with its "
        "sign.",
        "",
    ]

    # write the class, kind and cell figures
    lines += list_table([*CLASS_COLUMNS, *headers],
                        [[*name, *numbers(entry)] for name, entry in groups["class"].items()])
    lines += disable_lines(groups, source)
    lines += gate_lines(groups, verdicts, source)
    lines += list_table(["figure", *headers], [[name, *numbers(entry)] for name, entry in groups["kind"].items()])
    lines += list_table(["cell", "figure", *headers],
                        [[*name, *numbers(entry)] for name, entry in groups["cell"].items()])

    # write where each class has its worst entry
    lines += ["The worst entry of each class lies here.", ""]
    lines += list_table([*CLASS_COLUMNS, "worst %", "cell", "arc", "table", "index"],
                        [[*name, f"{entry['worst']:+.2f}", entry["worst_row"]["cell"], entry["worst_row"]["arc"],
                          entry["worst_row"]["table"], entry["worst_row"]["index"]]
                         for name, entry in groups["class"].items()])

    lines += [
        "Each panel is a histogram of the signed error in % of one class.",
        "",
        f".. image:: {image}",
        f"   :alt: {heading}",
        "",
        f"Run: ``{options.run}`` at commit {options.commit}.",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def parse(arguments):
    parser = argparse.ArgumentParser(description="Error figures and histograms of the kit cells against the "
                                                 "shipped tables, from signoff's reference CSV.")
    parser.add_argument("reference", help="reference CSV, for example build/signoff/nesa/models/reference.tt.csv")
    parser.add_argument("--summary", help="summary CSV to write, one row per class, kind and cell")
    parser.add_argument("--png", help="histogram PNG to write, drawn by gnuplot")
    parser.add_argument("--report", help="reStructuredText report to write; needs --png, --run and --commit")
    parser.add_argument("--title", default="Kit cells: nesa tables against the shipped tables",
                        help="title of the PNG and the report")
    parser.add_argument("--description", default=DESCRIPTION, help="paragraph saying what was compared")
    parser.add_argument("--run", help="command that made the reference CSV, named in the report")
    parser.add_argument("--commit", help="commit of the run that made the reference CSV, named in the report")
    parser.add_argument("--lib", nargs="+", action="extend", default=[],
                        help="nesa Liberty files holding the kit cells, one per cell or merged; may be repeated")
    parser.add_argument("--kit-liberty", help="shipped Liberty of the corner, for the three_state_disable arcs and "
                                              "the cells left out of the library")
    parser.add_argument("--cell", action="append", default=[],
                        help="kit cell of the per-cell gate of scripts/kit_medians.py (repeatable)")
    parser.add_argument("--corner", default="tt", help="corner of the per-cell gate")
    parser.add_argument("--pending", default="signoff/pending", help="pending list of the per-cell gate")
    parser.add_argument("--name", default="nesa", help="NAME of the pending keys NAME:liberty:CELL/CORNER/present")
    parser.add_argument("--left-out", help="folder of nesa's Liberty files of the cells left out of the library")
    options = parser.parse_args(arguments)

    if options.report and not (options.png and options.run and options.commit):
        parser.error("--report needs --png, --run and --commit")
    if options.lib and not options.kit_liberty:
        parser.error("--lib and --kit-liberty go together")
    if options.left_out and not options.cell:
        parser.error("--left-out needs the cells of the gate, --cell")
    return options


def main(arguments):
    options = parse(arguments)
    command = shlex.join([GENERATOR, *arguments])

    try:
        # read signoff's rows
        rows = read_rows(options.reference)
        print(f"{NAME}: {len(rows)} rows from {options.reference}")
        types = {row["class"][0] for row in rows}

        # compare the disable arcs, which signoff leaves out, unless the CSV holds them
        disable = []
        if options.lib:
            if DISABLE in types:
                raise InputError(f"{options.reference} holds {DISABLE} rows, which the Liberty comparison "
                                 "would count twice, so leave out --lib and --kit-liberty")
            cells = sorted({row["cell"] for row in rows})
            print(f"{NAME}: {DISABLE} arcs of {len(cells)} cells from {options.kit_liberty} and "
                  f"{len(options.lib)} --lib files")
            disable = disable_rows(cells, options.lib, options.kit_liberty)
            source = "liberty"
        elif DISABLE in types:
            source = "csv"
        elif ENABLE in types:
            raise InputError(f"{options.reference} holds {ENABLE} rows, so the run has three-state cells, whose "
                             f"{DISABLE} arcs need --lib and --kit-liberty")
        else:
            source = "none"
            print(f"{NAME}: no three-state arc in the CSV and no Liberty given, so no {DISABLE} arc is compared")

        # summarize
        groups = summarize_groups(rows, disable)
        print(f"{NAME}: {len(rows) + len(disable)} rows in {len(groups['class'])} classes")
        for name, entry in groups["class"].items():
            print(f"{NAME}:   {' '.join(name)}: {entry['count']} rows, median {entry['median']:+.2f} %, "
                  f"|error| median {entry['median_abs']:.2f} %, p95 {entry['p95_abs']:.2f} %, "
                  f"worst {entry['worst']:+.2f} %")
        for name, entry in groups["kind"].items():
            print(f"{NAME}:   all {name}: {entry['count']} rows, median {entry['median']:+.2f} %, "
                  f"|error| median {entry['median_abs']:.2f} %")
        for edge, entry in groups["offset"].items():
            print(f"{NAME}:   {DISABLE} {EDGES[edge]}: median offset {entry['median']:+.2f} ps over {entry['count']} "
                  f"entries, {entry['above']} above the kit, {entry['below']} below")

        # write the outputs asked for
        if options.summary:
            write_summary(options.summary, groups, options.reference)
            print(f"{NAME}: wrote {options.summary}")
        if options.png:
            draw(options.png, panels(groups["class"]),
                 [options.title, f"{GENERATOR} from {os.path.basename(options.reference)}, (own - kit) / kit"])
            print(f"{NAME}: wrote {options.png}")
        verdicts = []
        if options.cell:
            from kit_medians import judge, report
            verdicts = judge(options.reference, options.cell, options.pending, options.name, options.corner,
                             options.left_out, options.kit_liberty)
            report(verdicts, options.reference, options.corner)
        if options.report:
            write_report(options.report, groups, options, command, source, verdicts)
            print(f"{NAME}: wrote {options.report}")
    except (InputError, CheckError, OSError, csv.Error, UnicodeDecodeError) as error:
        sys.exit(f"{NAME}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
