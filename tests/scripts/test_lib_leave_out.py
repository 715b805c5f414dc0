#!/usr/bin/env python3
# nesa lib test: cells left out of the library
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
MEAS = ROOT / "tests" / "cases" / "meas"

failures = []


def check(name, condition):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}")
    if not condition:
        failures.append(name)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: test_lib_leave_out.py NESA")
    nesa = sys.argv[1]

    def lib(*arguments):
        result = subprocess.run([nesa, "lib", "--corner", "tt", "--meas", str(MEAS), *map(str, arguments)],
                                cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    with tempfile.TemporaryDirectory() as folder:
        library, left = pathlib.Path(folder) / "lib", pathlib.Path(folder) / "left_out"

        # write the library, then leave oai21_a out of it
        print("nesa lib: oai21_a in the library, then left out")
        code, output = lib("--out", library)
        check(f"library written, status {code}", code == 0 and (library / "oai21_a.lib").is_file())
        check("no left-out option in the header", "--leave-out" not in (library / "oai21_a.lib").read_text())
        code, output = lib("--out", library, "--leave-out", "oai21_a", "--left-out", left)
        check(f"left out, status {code}", code == 0 and (left / "oai21_a.lib").is_file())
        check("its older file leaves the library folder", not (library / "oai21_a.lib").exists()
              and "removed" in output)
        check("the header names the left-out folder",
              "--leave-out oai21_a --left-out" in (left / "oai21_a.lib").read_text())

        # refuse a cell with no measurement and a missing or wrong folder
        print("nesa lib: refused options")
        for name, arguments, expected in (
                ("no --left-out", ("--out", library, "--leave-out", "oai21_a"), "needs --left-out"),
                ("a cell with no measurement", ("--out", library, "--leave-out", "nokit_inv", "--left-out", left),
                 "no measurement"),
                ("--left-out is --out", ("--out", library, "--leave-out", "oai21_a", "--left-out", library),
                 "is the library folder")):
            code, output = lib(*arguments)
            check(f"{name}: status {code}, says '{expected}'", code == 2 and expected in output)

    if failures:
        print(f"nesa lib: {len(failures)} checks failed")
        sys.exit(1)
    print("nesa lib: all checks passed")


if __name__ == "__main__":
    main()
