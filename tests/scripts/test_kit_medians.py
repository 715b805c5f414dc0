#!/usr/bin/env python3
# Kit median check test
import csv
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "kit_medians.py"
REPORT_SCRIPT = ROOT / "scripts" / "reference_histograms.py"
LEFT_OUT = ROOT / "tests" / "cases" / "kit_median_left_out"
OWN_LIB = LEFT_OUT / "nesa.lib"
KIT_LIB = ROOT / "tests" / "cases" / "kit_median_kit.lib"
EINVP_8_ROWS = ROOT / "tests" / "fixtures" / "reference_einvp_8.tt.csv"
sys.path.insert(0, str(SCRIPT.parent))
import kit_medians  # noqa: E402

EINVP = "sky130_fd_sc_hd__einvp_8"
INV = "sky130_fd_sc_hd__inv_8"
BUF = "sky130_fd_sc_hd__buf_1"
NOR = "sky130_fd_sc_hd__nor2_1"
HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]

# the left-out case at the shipped points, (own - kit) / kit in %:
# combinational cell_rise -40 -30 -20 -10, cell_fall +10 +20 -5 -15, rise_transition -50 +50 -25 +25,
# fall_transition -35 +5 -45 +15; enable cell_rise -60 -2 +30 +40, cell_fall -8 +12 -16 +36,
# rise_transition -70 +1 -3 +4, fall_transition -12 -14 +18 +22
# delay magnitudes sorted 2 5 8 10 10 12 15 16 20 20 30 30 36 40 40 60, median at rank 7.5: (16 + 20) / 2 = 18
# slew magnitudes sorted 1 3 4 5 12 14 15 18 22 25 25 35 45 50 50 70, median at rank 7.5: (18 + 22) / 2 = 20
# both, 32 entries, median at rank 15.5: (18 + 20) / 2 = 19; the disable group (400 to 600 ps against
# 40 to 60 ps), the group under when TE (999 ps) and the points between (777 ps) would each move these
# inv_8 cell_rise -30 -40 -26 -50, magnitudes sorted 26 30 40 50, median at rank 1.5: 35
EINVP_FIGURES = (32, 18.0, 20.0, 19.0)
INV_FIGURES = (4, 35.0, None, 35.0)

failures = []


def check(name, condition):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}")
    if not condition:
        failures.append(name)


def close(first, second):
    return first is not None and second is not None and abs(first - second) <= 1e-9 * max(1.0, abs(second))


def write_reference(folder, name, entries):
    """A reference table in signoff's form; entries are (cell, table, own_ps, kit_ps)."""
    path = pathlib.Path(folder) / name
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for number, (cell, table, own, kit) in enumerate(entries):
            writer.writerow([cell, "A-Y", "combinational", table, f"{number} 0", own, kit])
    return path


def write_pending(folder, *keys):
    path = pathlib.Path(folder) / "pending"
    path.write_text("# rows of the test\n" + "".join(f"{key}  left out by the test\n" for key in keys))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def verdict_of(output, cell):
    line = next((line for line in output.splitlines() if line.strip().startswith(cell + " ")), "")
    return line.split()[6] if len(line.split()) > 6 else ""


def check_shipped_points():
    print("kit_medians: a left-out cell against the shipped tables at the shipped points")
    rows = kit_medians.shipped_rows([EINVP, INV], [str(OWN_LIB)], str(KIT_LIB), kit_medians.COMPARED_TYPES,
                                    tuple(kit_medians.TABLES))
    for cell, expected in ((EINVP, EINVP_FIGURES), (INV, INV_FIGURES)):
        figures = kit_medians.medians([row for row in rows if row["cell"] == cell])
        found = (figures["count"], figures["delay"], figures["slew"], figures["both"])
        check(f"{cell}: {expected[0]} entries, delay {expected[1]}, slew {expected[2]}, both {expected[3]} %, "
              f"got {found}",
              found[0] == expected[0] and all(close(value, want) if want is not None else value is None
                                              for value, want in zip(found[1:], expected[1:])))
    check("no disable entry is compared", all(row["class"][0] != "three_state_disable" for row in rows))
    check("no entry off the shipped points or under when TE",
          all(row["own_ps"] not in (777, 999) for row in rows))


def check_bound(folder, pending):
    print("kit_medians: the bound of 25 %, one cell at a time")
    for own, expected_code, expected in (("125", 0, "pass"), ("125.01", 1, "MISS"), ("75", 0, "pass"),
                                         ("74.99", 1, "MISS")):
        # three entries: +1 %, the one at the bound, +40 %, so the median is the middle one
        reference = write_reference(folder, "bound.csv", [(BUF, "cell_rise", "101", "100"),
                                                          (BUF, "rise_transition", own, "100"),
                                                          (BUF, "cell_fall", "140", "100")])
        code, output = run(reference, "--cell", BUF, "--pending", pending)
        check(f"own {own} ps on kit 100 ps: status {code}, verdict {verdict_of(output, BUF)}",
              code == expected_code and verdict_of(output, BUF) == expected)


def check_furthest(folder, pending):
    print("kit_medians: the furthest cell, rows in both orders")
    entries = [(BUF, "cell_rise", "110", "100"), (NOR, "cell_rise", "120", "100"), (BUF, "cell_fall", "90", "100"),
               (NOR, "cell_fall", "80", "100")]
    for order, rows in (("file order", entries), ("reverse order", list(reversed(entries)))):
        reference = write_reference(folder, "two.csv", rows)
        code, output = run(reference, "--cell", BUF, "--cell", NOR, "--pending", pending)
        check(f"{order}: status {code}, furthest nor2_1 at 20.00 %",
              code == 0 and f"furthest in the library {NOR} at 20.00 %" in output)


def check_left_out(folder):
    print("kit_medians: cells left out of the library and their pending rows")
    reference = write_reference(folder, "library.csv", [(BUF, "cell_rise", "110", "100")])
    liberty = ("--left-out", LEFT_OUT, "--kit-liberty", KIT_LIB, "--name", "nesa_all")
    cases = (
        ("inv_8 at 35 % left out and listed", [f"nesa*:liberty:{INV}/tt/present"], INV, 0, "listed"),
        ("einvp_8 at 19 % left out, so it must return", [f"nesa_all:liberty:{EINVP}/tt/present"], EINVP, 1, "FAIL"),
        ("inv_8 neither judged nor listed", [], INV, 1, "FAIL"),
        ("inv_8 listed for another configuration", [f"nesa:liberty:{INV}/tt/present"], INV, 1, "FAIL"),
        ("inv_8 listed at another corner", [f"nesa_all:liberty:{INV}/ss_100C_1v60/present"], INV, 1, "FAIL"),
        ("buf_1 in the library and listed", [f"nesa_all:liberty:{BUF}/tt/present"], BUF, 1, "FAIL"),
    )
    for name, keys, cell, expected_code, expected in cases:
        pending = write_pending(folder, "nesa*:liberty:ss_100C_1v60/present", *keys)
        arguments = [reference, "--cell", BUF, *liberty] + (["--cell", cell] if cell != BUF else [])
        code, output = run(*arguments, "--pending", pending)
        check(f"{name}: status {code}, verdict {verdict_of(output, cell)}",
              code == expected_code and verdict_of(output, cell) == expected)
    pending = write_pending(folder, f"nesa*:liberty:{INV}/tt/present")
    code, output = run(reference, "--cell", BUF, "--cell", INV, *liberty, "--pending", pending)
    check("the left-out row prints its own figures", "35.00" in output and "left out" in output)


def check_refused(folder, pending):
    print("kit_medians: missing and garbled inputs")
    reference = write_reference(folder, "good.csv", [(BUF, "cell_rise", "110", "100")])
    garbled = write_reference(folder, "garbled.csv", [(BUF, "cell_rise", "1l0", "100")])
    listed = write_pending(folder, f"nesa*:liberty:{INV}/tt/present")
    for name, arguments in (
            ("missing reference table", (pathlib.Path(folder) / "absent.csv", "--cell", BUF, "--pending", pending)),
            ("garbled number", (garbled, "--cell", BUF, "--pending", pending)),
            ("missing pending list", (reference, "--cell", BUF, "--pending", pathlib.Path(folder) / "absent")),
            ("no --cell", (reference, "--pending", pending)),
            ("a judged cell that no --cell names", (reference, "--cell", NOR, "--pending", pending)),
            ("left out without its Liberty", (reference, "--cell", BUF, "--cell", INV, "--pending", listed)),
            ("left out with no Liberty of it", (reference, "--cell", BUF, "--cell", INV, "--pending", listed,
                                                "--left-out", pathlib.Path(folder) / "absent",
                                                "--kit-liberty", KIT_LIB))):
        code, output = run(*arguments)
        check(f"{name}: status {code}, not 0 or 1", code == 2 and "cannot judge" in output)


def check_report(folder):
    print("kit_medians: the per-cell gate in the kit error report")
    reference = write_reference(folder, "report.csv", [(BUF, "cell_rise", "110", "100"), (BUF, "cell_fall", "70", "100")])
    pending = write_pending(folder, f"nesa_all:liberty:{INV}/tt/present")
    report, png = pathlib.Path(folder) / "report.rst", pathlib.Path(folder) / "report.png"
    result = subprocess.run([sys.executable, str(REPORT_SCRIPT), str(reference), "--png", str(png), "--report",
                             str(report), "--run", "test", "--commit", "abc1234", "--cell", BUF, "--cell", INV,
                             "--pending", str(pending), "--name", "nesa_all", "--left-out", str(LEFT_OUT),
                             "--kit-liberty", str(KIT_LIB)], capture_output=True, text=True)
    text = report.read_text() if report.is_file() else ""
    check(f"report written, status {result.returncode}", result.returncode == 0 and bool(text))
    check("it holds each cell on its own to 25 %", "Each kit cell is held on its own to the specification's 25 %" in text)
    check("inv_8 fails at 35.00 % and is listed",
          f"{INV} fails the bound at 35.00 % and is left out of the library, listed as "
          f"``nesa_all:liberty:{INV}/tt/present``" in text)
    # buf_1's two entries +10 % and -30 %: pooled median of magnitude 20 %
    check("the pooled median is a figure, not the gate", "pooled median is 20.00 % over 2 entries" in text
          and "not as the gate" in text)


def check_einvp_8():
    # signoff's reference rows of einvp_8 (make lib at commit 12fe5db, then signoff run --only reference)
    print("kit_medians: einvp_8 at tt from signoff's reference table")
    with tempfile.TemporaryDirectory() as folder:
        pending = write_pending(folder)
        code, output = run(EINVP_8_ROWS, "--cell", EINVP, "--pending", pending, "--name", "nesa_all")
    print("\n".join("    " + line for line in output.splitlines()))
    line = next((line for line in output.splitlines() if line.strip().startswith(EINVP)), "")
    check(f"status {code}, verdict MISS", code == 1 and verdict_of(output, EINVP) == "MISS")
    check("2952 entries, delay 32.10 %, slew 29.28 %, median 31.01 %",
          line.split()[2:6] == ["2952", "32.10", "29.28", "31.01"])


def main():
    with tempfile.TemporaryDirectory() as folder:
        pending = write_pending(folder)
        check_shipped_points()
        check_bound(folder, pending)
        check_furthest(folder, pending)
        check_left_out(folder)
        check_refused(folder, pending)
        check_report(folder)
    check_einvp_8()

    if failures:
        print(f"kit_medians: {len(failures)} checks failed")
        sys.exit(1)
    print("kit_medians: all checks passed")


if __name__ == "__main__":
    main()
