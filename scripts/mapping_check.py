#!/usr/bin/env python3
# Synthesis mapping check
import argparse
import collections
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plain_deck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STA_SCRIPT = ROOT / "sta" / "mapping.tcl"
DESIGN = ROOT / "sta" / "designs" / "alu4.v"
LIBERTY = ROOT / "build" / "ci" / "lib" / "nesa__tt.lib"
TOOLS = ("yosys", "sta")
TIMEOUT = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# synth runs abc -fast of its own, so a passing run shows this line twice
ALLOWED_WARNINGS = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "ABC's scorr prints it for every design without flip-flops",
}

PROBLEM = re.compile(r"error|warning|fail|cannot|abort|status|segmentation|core dumped", re.I)
VERILOG_NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"({VERILOG_NAME})\s+({VERILOG_NAME})\s*\((.*)\)", re.S)
DECLARATION = re.compile(r"(?:input|output|inout|wire)\b.*", re.S)
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+)", re.S)
MODULE = re.compile(rf"module\s+({VERILOG_NAME})\s*(?:\(.*\))?", re.S)
LOGIC = re.compile(r"[~!&|^?+*%<>-]")

# message markers, so that a path holding the word does not count
WARNING = re.compile(r"\bwarnings?:", re.I)
ERROR = re.compile(r"\berror:", re.I)


# a check that can't run, as the other own checks raise it
RunError = plain_deck.CheckError


class Miss(Exception):
    """The library or the mapped design failed a step of the check."""


def library_cells(path):
    """Names of the cells of a Liberty file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise RunError(f"{path}: no library group")
    names = re.findall(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', text)
    if not names:
        raise RunError(f"{path}: no cell")
    twice = sorted(name for name, count in collections.Counter(names).items() if count > 1)
    if twice:
        raise RunError(f"{path}: cells defined twice: {' '.join(twice)}")
    return set(names)


def script_word(path):
    """A path as one word of a Yosys script."""
    text = str(path)
    if re.search(r"[\s\"';#]", text):
        raise RunError(f"'{text}' cannot be passed to Yosys")
    return text


def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        if "{" in text or "}" in text:
            raise RunError(f"value '{text}' cannot be passed to Tcl")
        return "{" + text + "}"
    return text


def run(command, folder, log, environment=None):
    """Run command in folder, its output to log; exit status and the output."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", env=environment, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        output = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or ""
        (folder / log).write_text(output)
        raise RunError(f"{command[0]} ran past {TIMEOUT} s, see {folder / log}") from None
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from None
    (folder / log).write_text(result.stdout)
    return result.returncode, result.stdout


def exit_text(status):
    if status < 0:
        return f"was killed by signal {-status}"
    return f"exited {status}"


def problem_lines(text):
    """Numbered lines of a log that name an error, a warning or a failure."""
    return [(number, line.rstrip()) for number, line in enumerate(text.splitlines(), 1) if PROBLEM.search(line)]


def warning_lines(text):
    return [(number, line.rstrip()) for number, line in enumerate(text.splitlines(), 1)
            if WARNING.search(line)]


def judge_warnings(step, text, allowed):
    """Print every warning of a log; the lines that are not allowed."""
    warnings = warning_lines(text)
    print(f"mapping check: {step}: {len(warnings)} warning line(s)", flush=True)
    refused = []
    for number, line in warnings:
        reason = allowed.get(line.strip())
        if reason:
            print(f"  line {number}: {line.strip()}  [allowed: {reason}]", flush=True)
        else:
            print(f"  line {number}: {line.strip()}  [not allowed]", flush=True)
            refused.append(line.strip())
    return refused


def failed_step(step, status, text, log_path):
    """A Miss that shows the lines of a failed run that name the failure."""
    lines = problem_lines(text) or list(enumerate(text.splitlines(), 1))[-5:]
    shown = "\n".join(f"  line {number}: {line}" for number, line in lines)
    return Miss(f"{step} {exit_text(status)}, see {log_path}\n{shown}")


def parse_stat(text, top):
    """Cell counts and chip area from the last stat -liberty of a Yosys log."""
    starts = [match.end() for match in re.finditer(r"^\d+(?:\.\d+)*\. Printing statistics\.$", text, re.M)]
    if not starts:
        raise RunError("yosys: no statistics section in the log")
    section = text[starts[-1]:]
    heading = re.search(rf"^=== {re.escape(top)} ===$", section, re.M)
    if not heading:
        raise RunError(f"yosys: no statistics of module {top}")
    section = section[heading.end():]

    # find the cells line, then one row per cell type
    lines = section.splitlines()
    total = None
    for index, line in enumerate(lines):
        match = re.fullmatch(r"\s*(\d+)\s+(\S+)\s+cells", line)
        if match:
            total = int(match.group(1))
            break
    if total is None:
        raise RunError(f"yosys: no cell count in the statistics of {top}")
    counts = {}
    for line in lines[index + 1:]:
        match = re.fullmatch(rf"\s*(\d+)\s+(?:{NUMBER}|-)\s+(\S+)", line)
        if not match:
            break
        counts[match.group(2)] = int(match.group(1))
    if sum(counts.values()) != total:
        raise RunError(f"yosys: the cell rows of {top} add up to {sum(counts.values())}, not {total}")

    # read the chip area
    match = re.search(rf"^\s*Chip area for module '\\?{re.escape(top)}': (\S+)$", section, re.M)
    if not match:
        raise RunError(f"yosys: no chip area for module {top}")
    if not re.fullmatch(NUMBER, match.group(1)) or not math.isfinite(float(match.group(1))):
        raise RunError(f"yosys: unreadable chip area '{match.group(1)}'")
    return counts, float(match.group(1))


def read_netlist(path, top):
    """Instances of top in a mapped Verilog netlist as (cell, name), and its assigns as (left, right)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)

    # split at semicolons, endmodule closes a module without one
    modules = {}
    module = None
    for statement in re.split(r";|\bendmodule\b", text):
        statement = statement.strip()
        if not statement:
            continue
        match = MODULE.fullmatch(statement)
        if match:
            module = match.group(1).lstrip("\\")
            if module in modules:
                raise RunError(f"{path}: module {module} twice")
            modules[module] = {"instances": [], "assigns": []}
            continue
        if module is None:
            raise RunError(f"{path}: statement outside a module: '{statement[:60]}'")
        if DECLARATION.fullmatch(statement):
            continue
        match = ASSIGN.fullmatch(statement)
        if match:
            modules[module]["assigns"].append((match.group(1), match.group(2)))
            continue
        match = INSTANCE.fullmatch(statement)
        if match and match.group(1) not in ("module", "assign"):
            modules[module]["instances"].append((match.group(1).lstrip("\\"), match.group(2)))
            continue
        raise RunError(f"{path}: unparsed statement '{' '.join(statement.split())[:80]}'")

    if top not in modules:
        raise RunError(f"{path}: no module {top}")
    others = sorted(set(modules) - {top})
    if others:
        raise Miss(f"{path}: modules besides {top}: {' '.join(others)}")
    return modules[top]["instances"], modules[top]["assigns"]


def check_cells(instances, assigns, cells, path):
    """Cell counts of the mapped netlist; a Miss for a cell outside the library or generic logic."""
    counts = collections.Counter(cell for cell, _ in instances)
    generic = sorted(cell for cell in counts if cell.startswith("$"))
    foreign = sorted(cell for cell in counts if cell not in cells and not cell.startswith("$"))
    logic = [f"assign {left} = {right}" for left, right in assigns
             if LOGIC.search(re.sub(r"\d+'[bhdo][0-9a-fA-FxXzZ_]+", "", right))]
    problems = []
    if generic:
        problems.append("generic cells left unmapped: " + ", ".join(f"{cell} ({counts[cell]})" for cell in generic))
    if foreign:
        problems.append("cells not in the library: " + ", ".join(f"{cell} ({counts[cell]})" for cell in foreign))
    if logic:
        problems.append("logic left in assigns: " + "; ".join(logic[:5]))
    if not counts:
        problems.append("no cell instance")
    if problems:
        raise Miss(f"{path}: " + "; ".join(problems))
    return counts


def map_design(options, folder, cells):
    """Mapped netlist path, cell counts and area."""
    liberty = script_word(options.liberty.resolve())
    mapped = folder / f"{options.top}_mapped.v"
    lines = [
        f"read_verilog {script_word(options.design.resolve())}",
        f"synth -flatten -top {script_word(options.top)}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {script_word(mapped)}",
    ]
    (folder / "map.ys").write_text("\n".join(lines) + "\n")
    if mapped.exists():
        mapped.unlink()

    # keep Yosys and ABC temporary files, the Liberty cache among them, in the output folder
    scratch = folder / "tmp"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch))

    print(f"mapping check: in {folder}: yosys -s map.ys (TMPDIR={scratch})", flush=True)
    status, text = run(["yosys", "-s", "map.ys"], folder, "map.log", environment)
    if status != 0:
        raise failed_step("yosys mapping", status, text, folder / "map.log")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise Miss(f"yosys mapping printed errors, see {folder / 'map.log'}\n  " + "\n  ".join(errors))
    refused = judge_warnings("yosys mapping", text, ALLOWED_WARNINGS)
    if refused:
        raise Miss(f"yosys mapping printed {len(refused)} warning(s) that are not allowed")
    if not mapped.is_file():
        raise RunError(f"yosys wrote no {mapped}")

    # compare the netlist with stat
    stat_counts, area = parse_stat(text, options.top)
    instances, assigns = read_netlist(mapped, options.top)
    counts = check_cells(instances, assigns, cells, mapped)
    if dict(counts) != stat_counts:
        raise RunError(f"{mapped} holds {dict(counts)}, stat counted {stat_counts}")
    return mapped, counts, area


def prove(liberty, design, top, mapped, folder):
    """Prove the mapped netlist equal to the RTL, with the cells' functions from the Liberty file."""
    lines = [
        f"read_liberty {script_word(liberty.resolve())}",
        f"read_verilog {script_word(pathlib.Path(mapped).resolve())}",
        f"rename {top} gate",
        f"read_verilog {script_word(design.resolve())}",
        f"rename {top} gold",
        "proc",
        "hierarchy -check",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        f"sat -verify -prove-asserts -set-def-inputs -enable_undef -timeout {TIMEOUT // 2} -show-ports miter",
    ]
    (folder / "prove.ys").write_text("\n".join(lines) + "\n")
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch))

    print(f"mapping check: in {folder}: yosys -s prove.ys", flush=True)
    status, text = run(["yosys", "-s", "prove.ys"], folder, "prove.log", environment)
    log_path = folder / "prove.log"
    if re.search(r"^\s*Interrupted SAT solver: TIMEOUT!", text, re.M):
        raise Miss(f"equivalence proof undecided (SAT solver timed out), see {log_path}")
    if re.search(r"^SAT proof finished - model found: FAIL!", text, re.M):
        raise Miss(f"equivalence proof failed: SAT found inputs where {mapped} and {design} differ, see {log_path}")
    if status != 0:
        raise failed_step("yosys proof", status, text, log_path)
    refused = judge_warnings("yosys proof", text, {})
    if refused:
        raise Miss(f"yosys proof printed {len(refused)} warning(s)")
    proofs = re.findall(r"^SAT proof finished - no model found: SUCCESS!$", text, re.M)
    if len(proofs) != 1:
        raise RunError(f"yosys proof: {len(proofs)} SUCCESS lines, expected exactly one, see {log_path}")
    match = re.search(r"^Imported (\d+) cells to SAT database\.$", text, re.M)
    if not match:
        raise RunError(f"yosys proof: no cell count in the SAT import, see {log_path}")
    return int(match.group(1))


def parse_paths(text):
    """Paths of report_checks as dicts of start, end, type, arrival and cells, in report order."""
    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (\S+)", block, re.M)
        arrival = re.search(r"^\s*(\S+)\s+data arrival time$", block, re.M)
        if not (start and end and kind and arrival):
            raise RunError(f"sta: unreadable path report starting '{block.splitlines()[0]}'")
        if not re.fullmatch(NUMBER, arrival.group(1)):
            raise RunError(f"sta: unreadable arrival time '{arrival.group(1)}'")
        cells = re.findall(r"^\s*\S+\s+\S+\s+[v^]\s+\S+/\S+\s+\((\S+)\)$", block, re.M)
        paths.append({"start": start.group(1), "end": end.group(1), "type": kind.group(1),
                      "arrival": float(arrival.group(1)), "cells": cells})
    if not paths:
        raise RunError("sta: no path in the report")
    return paths


def time_design(options, folder, mapped):
    """Worst path to each output as OpenSTA reports it."""
    settings = {
        "liberty": tcl_word(options.liberty.resolve()),
        "netlist": tcl_word(mapped),
        "design": tcl_word(options.top),
        "slew": tcl_word(f"{options.slew:.10g}"),
        "load": tcl_word(f"{options.load:.10g}"),
    }
    lines = [f"set {name} {value}" for name, value in settings.items()]
    lines.append(f"source {tcl_word(STA_SCRIPT)}")
    (folder / "sta_run.tcl").write_text("\n".join(lines) + "\n")

    print(f"mapping check: in {folder}: sta -no_init -no_splash -exit sta_run.tcl", flush=True)
    status, text = run(["sta", "-no_init", "-no_splash", "-exit", "sta_run.tcl"], folder, "sta.log")
    if status != 0:
        raise failed_step("sta", status, text, folder / "sta.log")
    judge_sta(text, folder / "sta.log")
    return parse_paths(text)


def judge_sta(text, log_path):
    """A Miss for any warning or error line of OpenSTA."""
    problems = [line.strip() for line in text.splitlines() if WARNING.search(line) or ERROR.search(line)]
    if problems:
        raise Miss(f"sta printed {len(problems)} warning or error line(s), see {log_path}\n  " + "\n  ".join(problems))


def worst_path(paths):
    return max(paths, key=lambda path: path["arrival"])


def arguments():
    parser = argparse.ArgumentParser(description="Map a design onto a Liberty library with Yosys and ABC, prove it "
                                                 "equal to its RTL and time it in OpenSTA.")
    parser.add_argument("out", type=pathlib.Path, help="folder for the scripts, logs and mapped netlist (under build/)")
    parser.add_argument("--liberty", type=pathlib.Path, default=LIBERTY, help="merged Liberty library")
    parser.add_argument("--design", type=pathlib.Path, default=DESIGN, help="RTL Verilog of the design")
    parser.add_argument("--top", help="top module (default: the design file's name)")
    parser.add_argument("--slew", type=float, default=0.0230506, help="input transition, ns")
    parser.add_argument("--load", type=float, default=0.0005, help="load on every output, pF")
    options = parser.parse_args()
    options.top = options.top or options.design.stem
    return options


def check(options):
    """Map, prove and time; print the cells, the area and the worst path."""
    started = time.monotonic()
    folder = options.out.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise RunError(f"{folder}: the output folder must be under build/, outside the sources")
    for path in (options.liberty, options.design, STA_SCRIPT):
        if not path.is_file():
            raise RunError(f"{path}: no such file")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    if not (options.slew > 0 and options.load >= 0 and math.isfinite(options.slew) and math.isfinite(options.load)):
        raise RunError("slew must be positive and load not negative")
    folder.mkdir(parents=True, exist_ok=True)

    # read the library's cell list
    cells = library_cells(options.liberty)
    print(f"mapping check: {len(cells)} cells in {options.liberty}", flush=True)

    # map, prove, time
    mapped, counts, area = map_design(options, folder, cells)
    print(f"mapping check: ABC chose {sum(counts.values())} cells of {len(counts)} kinds, area {area:g}", flush=True)
    for cell, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        print(f"  {count:4d}  {cell}", flush=True)
    imported = prove(options.liberty, options.design, options.top, mapped, folder)
    print(f"mapping check: {mapped.name} equals {options.design.name} "
          f"(SAT proof over a miter of {imported} cells, no counterexample)", flush=True)
    paths = time_design(options, folder, mapped)

    # report the worst paths
    print(f"mapping check: OpenSTA, input transition {options.slew:g} ns, output load {options.load:g} pF", flush=True)
    for path in sorted(paths, key=lambda path: -path["arrival"]):
        print(f"  {path['start']} -> {path['end']}: {path['arrival']:.4f} ns over {len(path['cells'])} cells", flush=True)
    worst = worst_path(paths)
    print(f"mapping check: worst path {worst['start']} -> {worst['end']} {worst['arrival']:.4f} ns: "
          + " ".join(worst["cells"]), flush=True)
    print(f"mapping check: {time.monotonic() - started:.1f} s", flush=True)
    return counts, area, worst


def main():
    options = arguments()
    try:
        check(options)
    except RunError as error:
        print(f"mapping check: cannot run: {error}", flush=True)
        print(f"mapping check {options.design.name}: NOT RUN", flush=True)
        return 2
    except Miss as error:
        print(f"mapping check: {error}", flush=True)
        print(f"mapping check {options.design.name}: FAIL", flush=True)
        return 1
    print(f"mapping check {options.design.name}: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
