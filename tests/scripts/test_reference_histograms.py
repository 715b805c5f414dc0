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
sys.path.insert(0, str(SCRIPT.parent))
import reference_histograms  # noqa: E402
from histograms import InputError  # noqa: E402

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

    result = run_script(path, "--summary", pathlib.Path(folder) / "refused.csv")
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
                            "--run", "signoff run signoff/nesa.toml", "--commit", "abc1234")
        check(f"script exits {result.returncode}", result.returncode == 0)
        if result.returncode != 0:
            print(result.stderr.strip())
        else:
            lines = summary.read_text().splitlines()
            check("summary names its generator", lines[0].startswith("# Generated by scripts/reference_histograms.py"))
            rows = list(csv.DictReader(lines[1:]))
            check("summary has 2 class, 2 kind and 4 cell rows",
                  [row["group"] for row in rows].count("class") == 2 and [row["group"] for row in rows].count("kind") == 2
                  and [row["group"] for row in rows].count("cell") == 4)
            fall = next((row for row in rows if row["group"] == "class" and row["edge"] == "fall"), None)
            check("summary fall delay median 3, p95 11.2, worst -12 at S-Y",
                  fall is not None and float(fall["median_pct"]) == 3.0 and float(fall["p95_abs_pct"]) == 11.2
                  and float(fall["worst_pct"]) == -12.0 and fall["worst_arc"] == "S-Y")
            check("PNG signature", png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n")
            text = report.read_text().splitlines()
            check("report names its generator", text[0].startswith(".. Generated by scripts/reference_histograms.py"))
            check("report shows the image", ".. image:: errors_kit.png" in text)
            check("report names the run", text[-1] == "Run: ``signoff run signoff/nesa.toml`` at commit abc1234.")

        # refuse a report without the run that made it
        result = run_script(FIXTURE, "--png", png, "--report", report)
        check(f"report without --run and --commit exits {result.returncode}, not 0", result.returncode != 0)

    if failures:
        print(f"reference_histograms: {len(failures)} checks failed")
        sys.exit(1)
    print("reference_histograms: all checks passed")


if __name__ == "__main__":
    main()
