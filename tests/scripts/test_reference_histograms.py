#!/usr/bin/env python3
# Kit reference histogram test
import csv
import math
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "reference_histograms.py"
FIXTURE = ROOT / "tests" / "cases" / "reference_small.csv"
OWN_LIB = ROOT / "tests" / "cases" / "reference_disable_nesa.lib"
KIT_LIB = ROOT / "tests" / "cases" / "reference_disable_kit.lib"
LIBERTY = ("--lib", OWN_LIB, "--kit-liberty", KIT_LIB)
sys.path.insert(0, str(SCRIPT.parent))
import reference_histograms  # noqa: E402
from histograms import InputError  # noqa: E402
from plain_deck import CheckError  # noqa: E402

FALL_DELAY = ("combinational", "fall", "delay")
ENABLE_RISE_SLEW = ("three_state_enable", "rise", "slew")
MUX2I = "sky130_fd_sc_hd__mux2i_1"
O2BB2AI = "sky130_fd_sc_hd__o2bb2ai_1"

# fall delay, (own - kit) / kit: 105/100 +5, 44/50 -12, 206/200 +3, 27/25 +8, 39.2/40 -2
# signed sorted -12 -2 3 5 8, median at rank 0.5·4 = 2: 3
# magnitudes sorted 2 3 5 8 12, median at rank 2: 5; p95 at rank 0.95·4 = 3.8: 8 + 0.8·(12 − 8) = 11.2
# worst -12 (mux2i_1 S-Y)
# enable rise slew: 40/50 -20, 104/100 +4, 55/50 +10, 47/50 -6
# signed sorted -20 -6 4 10, median at rank 0.5·3 = 1.5: -6 + 0.5·(4 + 6) = -1
# magnitudes sorted 4 6 10 20, median at rank 1.5: 6 + 0.5·4 = 8; p95 at rank 2.85: 10 + 0.85·10 = 18.5
# worst -20 (einvn_4)
# per cell: mux2i_1 delay +5 -12, median -3.5, magnitude median 8.5; o2bb2ai_1 delay +3 +8 -2, median 3, magnitude median 3
EXPECTED = {
    FALL_DELAY: (5, 3.0, 5.0, 11.2, -12.0, MUX2I),
    ENABLE_RISE_SLEW: (4, -1.0, 8.0, 18.5, -20.0, "sky130_fd_sc_hd__einvn_4"),
}
EXPECTED_CELLS = {(MUX2I, "delay"): (2, -3.5, 8.5), (O2BB2AI, "delay"): (3, 3.0, 3.0)}

# disable, nesa's case (ps, fF) against the kit case (ns, pF), own - kit in ps at the shipped points:
# einvn_4 rise 45-40 +5, 45-42 +3, 58-60 -2, 58-64 -6; fall 36-30 +6, 36-30 +6, 25-20 +5, 25-(-10) +35
# ebufn_2 rise 48-50 -2, 48-50 -2, 71-70 +1, 71-72 -1; fall 44-40 +4, 44-41 +3, 27-30 -3, 27-32 -5
# rise sorted -6 -2 -2 -2 -1 1 3 5, median at rank 3.5: -1.5, 3 above, 5 below
# fall sorted -5 -3 3 4 5 6 6 35, median at rank 3.5: 4.5, 6 above, 2 below
# both sorted -6 -5 -3 -2 -2 -2 -1 1 3 3 4 5 5 6 6 35, median at rank 7.5: 2, 9 above, 7 below
# worst fall +350 % (35 / |-10|) at einvn_4 (100 ps, 50 fF), position 2 2 of nesa's table;
# worst rise +12.5 % (5 / 40) at einvn_4 position 0 0; einvn_4's group under when A (99 ps) is never taken
EINVN = "sky130_fd_sc_hd__einvn_4"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
DISABLE_FALL = ("three_state_disable", "fall", "delay")
DISABLE_RISE = ("three_state_disable", "rise", "delay")
EXPECTED_OFFSETS = {"rise": (8, -1.5, 3, 5), "fall": (8, 4.5, 6, 2), "both": (16, 2.0, 9, 7)}

failures = []


def check(name, condition):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}")
    if not condition:
        failures.append(name)


def close(got, value):
    return math.isclose(got, value, abs_tol=1e-9)


def check_figures(label, groups):
    check(f"{label}: classes", list(groups["class"]) == [FALL_DELAY, ENABLE_RISE_SLEW])
    for arc_class, (count, median, median_abs, p95_abs, worst, worst_cell) in EXPECTED.items():
        got = groups["class"].get(arc_class)
        name = f"{label}: {' '.join(arc_class)}"
        if got is None:
            check(f"{name} present", False)
            continue
        check(f"{name} count {got['count']} == {count}", got["count"] == count)
        for figure, value in (("median", median), ("median_abs", median_abs), ("p95_abs", p95_abs), ("worst", worst)):
            check(f"{name} {figure} {got[figure]:.6g} == {value}", close(got[figure], value))
        check(f"{name} worst in {got['worst_row']['cell']}", got["worst_row"]["cell"] == worst_cell)

    # kinds pool the classes of one figure, here one class each
    check(f"{label}: kinds", list(groups["kind"]) == ["delay", "slew"])
    check(f"{label}: delay median as its class", close(groups["kind"]["delay"]["median"], 3.0))
    for key, (count, median, median_abs) in EXPECTED_CELLS.items():
        got = groups["cell"].get(key)
        name = f"{label}: {' '.join(key)}"
        check(f"{name} count, median, magnitude median",
              got is not None and got["count"] == count and close(got["median"], median)
              and close(got["median_abs"], median_abs))


def read_fixture():
    return reference_histograms.read_rows(str(FIXTURE))


def write_variant(folder, name, edit):
    """Copy of the fixture with edit applied to its rows (header first)."""
    with open(FIXTURE, newline="") as handle:
        rows = list(csv.reader(handle))
    path = pathlib.Path(folder) / name
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(edit(rows))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def check_refused(folder, name, path):
    try:
        reference_histograms.read_rows(str(path))
        check(f"{name}: read_rows raises", False)
    except InputError as error:
        check(f"{name}: read_rows raises ({error})", True)
    except OSError as error:
        check(f"{name}: read_rows raises ({error.strerror})", True)

    result = run_script(path, "--summary", pathlib.Path(folder) / "refused.csv", *LIBERTY)
    message = result.stderr.strip().splitlines()
    check(f"{name}: script exits {result.returncode}, not 0", result.returncode != 0)
    check(f"{name}: one-line message", len(message) == 1 and message[0].startswith("reference_histograms: "))


def drop_column(column):
    def edit(rows):
        index = rows[0].index(column)
        return [row[:index] + row[index + 1:] for row in rows]
    return edit


def edit_cell(column, value, line=3):
    def edit(rows):
        rows[line][rows[0].index(column)] = value
        return rows
    return edit


def check_offsets(label, offsets):
    check(f"{label}: edges", list(offsets) == ["rise", "fall", "both"])
    for edge, (count, median, above, below) in EXPECTED_OFFSETS.items():
        got = offsets.get(edge)
        check(f"{label}: {edge} count {count}, median {median:+} ps, {above} above, {below} below",
              got is not None and got["count"] == count and close(got["median"], median)
              and got["above"] == above and got["below"] == below)


def disable_rows(own=OWN_LIB, kit=KIT_LIB, cells=(EBUFN, EINVN, MUX2I, O2BB2AI)):
    own = own if isinstance(own, list) else [own]
    return reference_histograms.disable_rows(sorted(cells), [str(path) for path in own], str(kit))


def write_text_variant(folder, source, name, old, new, cell=None, occurrence=1):
    """Copy of a Liberty case with the occurrence-th old after the cell's start (or the file's) replaced."""
    text = source.read_text()
    start = text.index(f'cell ("{cell}")') if cell else 0
    at = start - 1
    for _ in range(occurrence):
        at = text.find(old, at + 1)
        if at < 0:
            raise SystemExit(f"test_reference_histograms: {old!r} occurs fewer than {occurrence} times in {source}")
    path = pathlib.Path(folder) / name
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


def check_disable_refused(name, expected, **liberty):
    try:
        rows = disable_rows(**liberty)
        check(f"{name}: refused, not {len(rows)} rows", False)
    except (InputError, CheckError) as error:
        check(f"{name}: refused naming '{expected}' ({error})", expected in str(error))


def check_disable(folder):
    # compare the cases in file order and in reverse
    print("reference_histograms: three_state_disable arcs from Liberty")
    rows = disable_rows()
    check(f"16 disable entries, got {len(rows)}", len(rows) == 16)
    check("no entry from the group under when A", all(row["own_ps"] != 99 for row in rows))
    check("own values converted from ps, kit values from ns",
          any(row["own_ps"] == 45 and close(row["kit_ps"], 40) for row in rows))
    check_offsets("file order", reference_histograms.offsets(rows))
    check_offsets("reverse order", reference_histograms.offsets(list(reversed(rows))))
    groups = reference_histograms.summarize_groups(reference_histograms.read_rows(str(FIXTURE)), rows)
    fall, rise = groups["class"].get(DISABLE_FALL), groups["class"].get(DISABLE_RISE)
    check("fall worst +350 % at einvn_4 2 2",
          fall is not None and close(fall["worst"], 350.0) and fall["worst_row"]["cell"] == EINVN
          and fall["worst_row"]["index"] == "2 2" and fall["worst_row"]["arc"] == "TE_B-Z")
    check("rise worst +12.5 % at einvn_4 0 0",
          rise is not None and close(rise["worst"], 12.5) and rise["worst_row"]["index"] == "0 0")
    check("kinds keep signoff's rows only", groups["kind"]["delay"]["count"] == 5)
    check("cells keep signoff's rows only", (EINVN, "delay") not in groups["cell"])

    # match a when written in another notation
    print("reference_histograms: a when in the kit's notation and in nesa's")
    disable_type = 'timing_type : "three_state_disable";'
    kit_when = write_text_variant(folder, KIT_LIB, "kit_when.lib", disable_type, disable_type + " when : \"A'\";",
                                  cell=EBUFN)
    own_when = write_text_variant(folder, OWN_LIB, "own_when.lib", disable_type, disable_type + ' when : "!A";',
                                  cell=EBUFN)
    rows = disable_rows(own=own_when, kit=kit_when)
    check("when A' matches when !A", len(rows) == 16 and any(row["arc"] == "TE_B-Z@A'" for row in rows))
    check_disable_refused("kit when A' against nesa without when",
                          f"{EBUFN} has no three_state_disable arc TE_B-Z@A' with timing_sense positive_unate",
                          kit=kit_when)

    # refuse a missing nesa arc, table or cell
    print("reference_histograms: a missing nesa arc, table or cell")
    own = write_text_variant(folder, OWN_LIB, "own_no_arc.lib", disable_type, disable_type + ' when : "!A";',
                             cell=EINVN, occurrence=2)
    check_disable_refused("einvn_4 arc under when only",
                          f"{EINVN} has no three_state_disable arc TE_B-Z with timing_sense positive_unate", own=own)
    own = write_text_variant(folder, OWN_LIB, "own_sense.lib", "positive_unate", "negative_unate", cell=EBUFN)
    check_disable_refused("ebufn_2 arc of the other sense",
                          f"{EBUFN} has no three_state_disable arc TE_B-Z with timing_sense positive_unate", own=own)
    own = write_text_variant(folder, OWN_LIB, "own_no_fall.lib", "cell_fall (", "ocv_sigma_cell_fall (", cell=EBUFN)
    check_disable_refused("ebufn_2 without cell_fall", f"{EBUFN} TE_B-Z cell_fall: no table", own=own)
    own = write_text_variant(folder, OWN_LIB, "own_no_ebufn.lib", EBUFN, "sky130_fd_sc_hd__ebufn_1")
    check_disable_refused("ebufn_2 in no --lib file", f"no --lib file holds {EBUFN}", own=own)
    check_disable_refused("cells in two --lib files", f"{EBUFN} is in both", own=[OWN_LIB, OWN_LIB])
    kit = write_text_variant(folder, KIT_LIB, "kit_no_mux2i.lib", MUX2I, "sky130_fd_sc_hd__mux2i_2")
    check_disable_refused("mux2i_1 not in the kit Liberty", f"holds no cell {MUX2I}", kit=kit)

    # match a shipped point within a relative 1e-6 of nesa's (0.9e-6 holds, 1.1e-6 does not)
    print("reference_histograms: a shipped point in nesa's grid")
    slews = 'index_1("10, 50, 100");'
    for value, held in (("100.00009", True), ("99.99991", True), ("100.00011", False), ("99.99989", False)):
        own = write_text_variant(folder, OWN_LIB, "own_slew.lib", slews, slews.replace("100", value),
                                 cell=EINVN, occurrence=2)
        if held:
            check(f"index_1 {value} ps holds the shipped 0.1 ns", len(disable_rows(own=own)) == 16)
        else:
            check_disable_refused(f"index_1 {value} ps", f"{EINVN} TE_B-Z cell_rise: no entry at the shipped "
                                  "point index_1 0.1, index_2 0.005", own=own)
    own = write_text_variant(folder, OWN_LIB, "own_load.lib", 'index_2("3, 10, 30");', 'index_2("3, 10, 30.0001");',
                             cell=EBUFN, occurrence=2)
    check_disable_refused("index_2 30.0001 fF", f"{EBUFN} TE_B-Z cell_fall: no entry at the shipped point "
                          "index_1 0.01, index_2 0.03", own=own)

    # refuse missing and garbled Liberty
    print("reference_histograms: missing and garbled Liberty")
    absent = pathlib.Path(folder) / "absent.lib"
    check_disable_refused("missing nesa Liberty", "cannot read Liberty file", own=absent)
    check_disable_refused("missing kit Liberty", "cannot read Liberty file", kit=absent)
    own = write_text_variant(folder, OWN_LIB, "own_garbled.lib", '"52, 52, 52"', '"52, 5Z, 52"')
    check_disable_refused("garbled nesa value", "unreadable numbers", own=own)
    own = write_text_variant(folder, OWN_LIB, "own_unit.lib", 'time_unit : "1ps"', 'time_unit : "1 fortnight"')
    check_disable_refused("garbled nesa time_unit", "unknown time_unit", own=own)
    kit_text = KIT_LIB.read_text()
    kit = pathlib.Path(folder) / "kit_cut.lib"
    kit.write_text(kit_text[:kit_text.index("cell_fall (", kit_text.index(f'cell ("{EINVN}")'))])
    check_disable_refused("kit Liberty cut inside einvn_4", f"cell {EINVN} is not closed", kit=kit)
    kit = write_text_variant(folder, KIT_LIB, "kit_zero.lib", '"0.0200000000, -0.0100000000"',
                             '"0.0200000000, 0.0000000000"')
    check_disable_refused("kit disable value 0", "relative error is undefined", kit=kit)

    # say whether the offset has one sign
    print("reference_histograms: the sign of the offset")
    sentence = reference_histograms.sign_sentence
    check("all above", sentence({"count": 3, "above": 3, "below": 0}).startswith("All 3 disable entries lie above"))
    check("all below", sentence({"count": 3, "above": 0, "below": 3}).startswith("All 3 disable entries lie below"))
    check("mostly below", sentence({"count": 3, "above": 1, "below": 2}).endswith("lie mostly below the kit's."))
    check("mostly above", sentence({"count": 3, "above": 2, "below": 1}).endswith("lie mostly above the kit's."))
    check("as many each side", sentence({"count": 2, "above": 1, "below": 1}).endswith("as many on each side."))
    check("mixed with one equal", "and 1 equal it, so" in sentence({"count": 4, "above": 1, "below": 2}))
    check("above and equal", sentence({"count": 3, "above": 2, "below": 0}).endswith("and 1 equal it."))


def main():
    # summarize the fixture in file order and in reverse
    print("reference_histograms: fixture in file order")
    check_figures("file order", reference_histograms.summarize_groups(read_fixture()))
    print("reference_histograms: fixture in reverse order")
    check_figures("reverse order", reference_histograms.summarize_groups(list(reversed(read_fixture()))))

    # pick the signed worst of two unequal values in both orders; a tie takes the positive one
    print("reference_histograms: signed worst")
    worst = reference_histograms.worst_of
    check("worst of 5, -12", worst([5.0, -12.0]) == -12.0)
    check("worst of -12, 5", worst([-12.0, 5.0]) == -12.0)
    check("worst of -5, 12", worst([-5.0, 12.0]) == 12.0)
    check("worst of 12, -5", worst([12.0, -5.0]) == 12.0)
    check("worst of 3, -3", worst([3.0, -3.0]) == 3.0)
    check("worst of -3, 3", worst([-3.0, 3.0]) == 3.0)

    # pool two delay classes into one kind
    print("reference_histograms: a kind pools its classes")
    rows = read_fixture() + [{"cell": MUX2I, "arc": "A0-Y", "table": "cell_rise", "index": "0.0182,0.0017",
                              "class": ("combinational", "rise", "delay"), "error_pct": 30.0}]
    delay = reference_histograms.summarize_groups(rows)["kind"]["delay"]
    # delay signed sorted -12 -2 3 5 8 30, median at rank 2.5: 3 + 0.5·2 = 4, worst +30
    check("delay kind count 6, median 4, worst +30",
          delay["count"] == 6 and close(delay["median"], 4.0) and delay["worst"] == 30.0)

    with tempfile.TemporaryDirectory() as folder:
        # refuse missing and garbled input
        print("reference_histograms: refused input")
        check_refused(folder, "missing file", pathlib.Path(folder) / "absent.csv")
        for column in ("kit_ps", "own_ps", "table", "timing_type", "index"):
            check_refused(folder, f"missing {column} column", write_variant(folder, f"no_{column}.csv", drop_column(column)))
        check_refused(folder, "garbled own_ps", write_variant(folder, "garbled_own.csv", edit_cell("own_ps", "4O")))
        check_refused(folder, "garbled kit_ps", write_variant(folder, "garbled_kit.csv", edit_cell("kit_ps", "5,0")))
        check_refused(folder, "empty kit_ps", write_variant(folder, "empty_kit.csv", edit_cell("kit_ps", "")))
        check_refused(folder, "kit_ps 0", write_variant(folder, "zero_kit.csv", edit_cell("kit_ps", "0")))
        check_refused(folder, "own_ps inf", write_variant(folder, "inf.csv", edit_cell("own_ps", "inf")))
        check_refused(folder, "unknown table", write_variant(folder, "table.csv", edit_cell("table", "cell_rize")))
        check_refused(folder, "empty cell", write_variant(folder, "cell.csv", edit_cell("cell", "")))
        check_refused(folder, "short row", write_variant(folder, "short.csv",
                                                         lambda rows: rows[:3] + [rows[3][:-1]] + rows[4:]))
        check_refused(folder, "header only", write_variant(folder, "header.csv", lambda rows: rows[:1]))

        # a kit_ps just off zero, negative or positive, still reads
        print("reference_histograms: kit_ps just off zero")
        for value in ("1e-9", "-1e-9"):
            path = write_variant(folder, "tiny.csv", edit_cell("kit_ps", value))
            check(f"kit_ps {value} reads", len(reference_histograms.read_rows(str(path))) == 9)

        # leave out a class that has no rows
        print("reference_histograms: a class without rows")
        only_delay = write_variant(folder, "only_delay.csv", lambda rows: [row for row in rows if row[3] != "rise_transition"])
        summary = pathlib.Path(folder) / "only_delay_summary.csv"
        result = run_script(only_delay, "--summary", summary)
        check(f"delay only: script exits {result.returncode}", result.returncode == 0)
        check("delay only: no enable class printed", "three_state_enable" not in result.stdout)
        check("delay only: no enable or slew row written",
              result.returncode == 0 and all("three_state_enable" not in line and ",slew," not in line
                                             for line in summary.read_text().splitlines()))

        # keep a disable row as a class of its own
        print("reference_histograms: a three_state_disable row")
        disable = write_variant(folder, "disable.csv", lambda rows: rows + [
            ["sky130_fd_sc_hd__einvn_4", "TE_B-Z", "three_state_disable", "cell_fall", "0.0182,0.0017", "33", "30"]])
        groups = reference_histograms.summarize_groups(reference_histograms.read_rows(str(disable)))
        entry = groups["class"].get(("three_state_disable", "fall", "delay"))
        check("disable fall delay class of one entry at +10 %",
              entry is not None and entry["count"] == 1 and close(entry["worst"], 10.0))

        # write summary, PNG and report from the fixture
        print("reference_histograms: summary, PNG and report")
        summary = pathlib.Path(folder) / "summary.csv"
        png = pathlib.Path(folder) / "errors_kit.png"
        report = pathlib.Path(folder) / "report.rst"
        result = run_script(FIXTURE, "--summary", summary, "--png", png, "--report", report,
                            "--run", "signoff run signoff/nesa.toml", "--commit", "abc1234", *LIBERTY)
        check(f"script exits {result.returncode}", result.returncode == 0)
        if result.returncode != 0:
            print(result.stderr.strip())
        else:
            lines = summary.read_text().splitlines()
            check("summary names its generator", lines[0].startswith("# Generated by scripts/reference_histograms.py"))
            rows = list(csv.DictReader(lines[1:]))
            check("summary has 4 class, 2 kind and 4 cell rows",
                  [row["group"] for row in rows].count("class") == 4 and [row["group"] for row in rows].count("kind") == 2
                  and [row["group"] for row in rows].count("cell") == 4)
            fall = next((row for row in rows if row["group"] == "class" and row["timing_type"] == "combinational"
                         and row["edge"] == "fall"), None)
            check("summary fall delay median 3, p95 11.2, worst -12 at S-Y",
                  fall is not None and float(fall["median_pct"]) == 3.0 and float(fall["p95_abs_pct"]) == 11.2
                  and float(fall["worst_pct"]) == -12.0 and fall["worst_arc"] == "S-Y")
            check("PNG signature", png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n")
            text = report.read_text().splitlines()
            check("report names its generator", text[0].startswith(".. Generated by scripts/reference_histograms.py"))
            check("report shows the image", ".. image:: errors_kit.png" in text)
            check("report names the run", text[-1] == "Run: ``signoff run signoff/nesa.toml`` at commit abc1234.")
            disable_fall = next((row for row in rows if row["group"] == "class"
                                 and row["timing_type"] == "three_state_disable" and row["edge"] == "fall"), None)
            check("summary disable fall worst +350 at einvn_4 2 2",
                  disable_fall is not None and float(disable_fall["worst_pct"]) == 350.0
                  and disable_fall["worst_index"] == "2 2")
            joined = "\n".join(text)
            for phrase in ("not compared, because nesa writes them as a scalar 0",
                           "output current falling to 10 % of its enabled value, with the output tied to VDD/2",
                           "is not written in the shipped file",
                           "Of the 16 disable entries, 9 lie above the kit's value and 7 below",
                           "read from Liberty are left out of these figures"):
                check(f"report says '{phrase}'", phrase in joined)
            offset_rows = [text[index + 1:index + 5] for index, line in enumerate(text)
                           if line in ("   * - rise", "   * - fall", "   * - rise and fall")]
            check("report offsets -1.50, +4.50, +2.00 ps",
                  [row[1] for row in offset_rows] == ["     - -1.50", "     - +4.50", "     - +2.00"])

        # refuse a report without the run that made it
        result = run_script(FIXTURE, "--png", png, "--report", report, *LIBERTY)
        check(f"report without --run and --commit exits {result.returncode}, not 0", result.returncode != 0)

        check_disable(folder)

        # need both Liberty files for a run with three-state cells, and never count disable rows twice
        print("reference_histograms: Liberty options")
        for name, arguments, expected in (
                ("enable rows without Liberty", (FIXTURE,), "need --lib and --kit-liberty"),
                ("--lib without --kit-liberty", (FIXTURE, "--lib", OWN_LIB), "--lib and --kit-liberty go together"),
                ("disable rows in the CSV with Liberty", (disable, *LIBERTY), "would count twice"),
                ("garbled nesa Liberty", (FIXTURE, "--lib", pathlib.Path(folder) / "own_garbled.lib",
                                          "--kit-liberty", KIT_LIB), "unreadable numbers")):
            result = run_script(*arguments)
            message = result.stderr.strip().splitlines()
            check(f"{name}: script exits {result.returncode}, not 0", result.returncode != 0)
            check(f"{name}: message says '{expected}'", bool(message) and expected in message[-1])

        # write the report of a run without three-state cells from the CSV alone
        print("reference_histograms: a run without three-state cells")
        report = pathlib.Path(folder) / "only_delay.rst"
        result = run_script(only_delay, "--png", png, "--report", report, "--run", "signoff", "--commit", "abc1234")
        check(f"delay only, no Liberty: script exits {result.returncode}", result.returncode == 0)
        check("delay only: report says no disable arc was compared",
              result.returncode == 0 and "no three_state_disable arc was compared" in report.read_text())
        result = run_script(only_delay, "--png", png, "--report", report, "--run", "signoff", "--commit", "abc1234",
                            "--lib", OWN_LIB, "--kit-liberty", KIT_LIB)
        check(f"delay only, with Liberty: script exits {result.returncode}", result.returncode == 0)
        check("delay only with Liberty: mux2i_1 and o2bb2ai_1 have no disable class",
              result.returncode == 0 and "have no three_state_disable arc" in report.read_text())


    if failures:
        print(f"reference_histograms: {len(failures)} checks failed")
        sys.exit(1)
    print("reference_histograms: all checks passed")


if __name__ == "__main__":
    main()
