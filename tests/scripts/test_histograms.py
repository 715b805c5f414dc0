#!/usr/bin/env python3
# Histogram figures test
import csv
import math
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "histograms.py"
FIXTURE = ROOT / "tests" / "cases" / "errors_small.csv"
sys.path.insert(0, str(SCRIPT.parent))
import histograms  # noqa: E402

CLASSES = ["timing_type", "edge", "figure"]
FALL_DELAY = ("combinational", "fall", "delay")
RISE_SLEW = ("combinational", "rise", "slew")

# fall delay, |error_pct| sorted 0.4 1.2 2.5 3.0, |error_ps| sorted 0.5 0.6 2.0 6.0
# median at rank 0.5·3 = 1.5: 1.2 + 0.5·(2.5 − 1.2) = 1.85
# p95 at rank 0.95·3 = 2.85: 2.5 + 0.85·(3.0 − 2.5) = 2.925
# median ps: 0.6 + 0.5·(2.0 − 0.6) = 1.3
# p95 ps: 2.0 + 0.85·(6.0 − 2.0) = 5.4
# rise slew, |error_pct| sorted 0.8 4.4, |error_ps| sorted 1.76 2.4
# median at rank 0.5·1 = 0.5: 0.8 + 0.5·(4.4 − 0.8) = 2.6
# p95 at rank 0.95·1 = 0.95: 0.8 + 0.95·(4.4 − 0.8) = 4.22
# median ps: 1.76 + 0.5·(2.4 − 1.76) = 2.08
# p95 ps: 1.76 + 0.95·(2.4 − 1.76) = 2.368
EXPECTED = {
    FALL_DELAY: {"pct": (4, 1.85, 2.925, 3.0), "ps": (4, 1.3, 5.4, 6.0)},
    RISE_SLEW: {"pct": (2, 2.6, 4.22, 4.4), "ps": (2, 2.08, 2.368, 2.4)},
}

failures = []


def check(name, condition):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}")
    if not condition:
        failures.append(name)


def check_figures(label, classes):
    check(f"{label}: classes", list(classes) == [FALL_DELAY, RISE_SLEW])
    for arc_class, expected in EXPECTED.items():
        for unit, (count, median, p95, worst) in expected.items():
            got = classes.get(arc_class, {}).get(unit)
            name = f"{label}: {' '.join(arc_class)} {unit}"
            if got is None:
                check(f"{name} present", False)
                continue
            check(f"{name} count {got['count']} == {count}", got["count"] == count)
            for figure, value in (("median", median), ("p95", p95), ("worst", worst)):
                check(f"{name} {figure} {got[figure]:.6g} == {value}", math.isclose(got[figure], value, abs_tol=1e-9))


def read_fixture():
    return histograms.read_rows(str(FIXTURE), CLASSES, "error_pct", "error_ps")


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
        histograms.read_rows(str(path), CLASSES, "error_pct", "error_ps")
        check(f"{name}: read_rows raises", False)
    except histograms.InputError as error:
        check(f"{name}: read_rows raises ({error})", True)
    except OSError as error:
        check(f"{name}: read_rows raises ({error.strerror})", True)

    result = run_script(path, "--summary", pathlib.Path(folder) / "refused.csv")
    message = result.stderr.strip().splitlines()
    check(f"{name}: script exits {result.returncode}, not 0", result.returncode != 0)
    check(f"{name}: one-line message", len(message) == 1 and message[0].startswith("histograms: "))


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
    # summarize the fixture in file order
    print("histograms: fixture in file order")
    check_figures("file order", histograms.summarize_classes(read_fixture()))

    # summarize it in reverse order, so each class meets its two largest values the other way round
    print("histograms: fixture in reverse order")
    check_figures("reverse order", histograms.summarize_classes(list(reversed(read_fixture()))))

    # pick the worst of two unequal values in both orders
    print("histograms: worst of two unequal values")
    check("worst of 2.5, -3.0", histograms.summarize([2.5, -3.0])["worst"] == 3.0)
    check("worst of -3.0, 2.5", histograms.summarize([-3.0, 2.5])["worst"] == 3.0)
    check("worst of -2.5, 3.0", histograms.summarize([-2.5, 3.0])["worst"] == 3.0)
    check("worst of 3.0, -2.5", histograms.summarize([3.0, -2.5])["worst"] == 3.0)

    with tempfile.TemporaryDirectory() as folder:
        # refuse missing and garbled input
        print("histograms: refused input")
        check_refused(folder, "missing file", pathlib.Path(folder) / "absent.csv")
        check_refused(folder, "missing error_pct column", write_variant(folder, "no_pct.csv", drop_column("error_pct")))
        check_refused(folder, "missing edge column", write_variant(folder, "no_edge.csv", drop_column("edge")))
        check_refused(folder, "garbled error_pct", write_variant(folder, "garbled_pct.csv", edit_cell("error_pct", "0.4x")))
        check_refused(folder, "garbled error_ps", write_variant(folder, "garbled_ps.csv", edit_cell("error_ps", "2,0")))
        check_refused(folder, "error_pct nan", write_variant(folder, "nan.csv", edit_cell("error_pct", "nan")))
        check_refused(folder, "header only", write_variant(folder, "header.csv", lambda rows: rows[:1]))

        # write summary, PNG and report from the fixture
        print("histograms: summary, PNG and report")
        summary = pathlib.Path(folder) / "summary.csv"
        png = pathlib.Path(folder) / "errors.png"
        report = pathlib.Path(folder) / "report.rst"
        result = run_script(FIXTURE, "--summary", summary, "--png", png, "--report", report,
                            "--run", "nesa verify --corner tt", "--commit", "abc1234")
        check(f"script exits {result.returncode}", result.returncode == 0)
        if result.returncode != 0:
            print(result.stderr.strip())
        else:
            lines = summary.read_text().splitlines()
            check("summary names its generator", lines[0].startswith("# Generated by scripts/histograms.py"))
            rows = list(csv.DictReader(lines[1:]))
            check("summary has two rows", len(rows) == 2)
            fall = next((row for row in rows if (row["edge"], row["figure"]) == ("fall", "delay")), None)
            check("summary fall delay p95_pct 2.925, worst_ps 6",
                  fall is not None and float(fall["p95_pct"]) == 2.925 and float(fall["worst_ps"]) == 6.0)
            check("PNG signature", png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n")
            text = report.read_text().splitlines()
            check("report names its generator", text[0].startswith(".. Generated by scripts/histograms.py"))
            check("report shows the image", ".. image:: errors.png" in text)
            check("report names the run", text[-1] == "Run: ``nesa verify --corner tt`` at commit abc1234.")

    if failures:
        print(f"histograms: {len(failures)} checks failed")
        sys.exit(1)
    print("histograms: all checks passed")


if __name__ == "__main__":
    main()
