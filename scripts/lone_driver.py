#!/usr/bin/env python3
# Lone three-state driver in OpenSTA against ngspice
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plain_deck  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "decks" / "lone_driver.sp"
STA_SCRIPT = ROOT / "sta" / "lone_driver.tcl"

VDD = 1.8
RAILS = ("VGND", "VNB", "VPB", "VPWR")
EDGES = ("rise", "fall")
MEASURES = ("rise_delay", "fall_delay", "low_before_rise", "high_before_fall")
HEADER = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# a check that can't run, as the other own checks raise it
RunError = plain_deck.CheckError


# the own checks' bound: 5 % of the ngspice value or 2 ps
allowed_error = plain_deck.allowed
compare = plain_deck.compare
fill = plain_deck.fill


def read_header(path):
    """Library attributes above the first cell of a Liberty file."""
    attributes = {}
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            match = re.match(r"\s*(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", line)
            if match:
                attributes[match.group(1)] = match.group(2).strip()
            match = re.match(r"\s*capacitive_load_unit\s*\(\s*([^,]+),\s*\"?(\w+)\"?\s*\)", line)
            if match:
                attributes["capacitive_load_unit"] = f"{float(match.group(1)):g}{match.group(2).lower()}"
    return attributes


def check_header(attributes, path):
    """Refuse a library whose thresholds or units differ from the deck's."""
    for name, value in HEADER.items():
        if name not in attributes:
            raise RunError(f"{path}: no {name} in the header")
        try:
            found = float(attributes[name])
        except ValueError:
            raise RunError(f"{path}: {name} '{attributes[name]}' is not a number") from None
        if found != value:
            raise RunError(f"{path}: {name} is {found:g}, the deck needs {value:g}")
    if attributes.get("time_unit", "").lower() != "1ns":
        raise RunError(f"{path}: time_unit is '{attributes.get('time_unit')}', not 1ns")
    if attributes.get("capacitive_load_unit") != "1pf":
        raise RunError(f"{path}: capacitive_load_unit is '{attributes.get('capacitive_load_unit')}', not 1 pf")


def subckt_ports(path, cell):
    """Port order of cell's .subckt, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise RunError(f"{path}: no .subckt {cell}")


def deck_ports(ports, input_pin, output_pin, enable_pin, cell):
    """Deck nets for the cell's ports, in port order."""
    nets = {input_pin: "a", output_pin: "z", enable_pin: "enable"}
    nets.update({rail: rail.lower() for rail in RAILS})
    for name in nets:
        if name not in ports:
            raise RunError(f"{cell} has no port {name}")
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise RunError(f"{cell}: the deck drives no port {' '.join(unknown)}")
    return " ".join(nets[port] for port in ports)


def settling_period(slew_ns, load_pf):
    """Edge spacing in ns: two ramps, 2 ns, and 50 ns a pF for the output to settle."""
    return 2 * slew_ns / 0.6 + 2.0 + 50.0 * load_pf


def parse_meas(text):
    """The deck's .meas results in seconds, each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match.group(1).lower() not in MEASURES:
            continue
        name = match.group(1).lower()
        if not re.fullmatch(NUMBER, match.group(2)):
            raise RunError(f"ngspice: unreadable .meas line '{line.strip()}'")
        if name in values:
            raise RunError(f"ngspice: {name} printed twice")
        values[name] = float(match.group(2))
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise RunError(f"ngspice: no value for {' '.join(missing)}")
    return values


def parse_dcalc(text, input_pin, output_pin):
    """Delay in ns per output edge, arc sense and net capacitance from report_dcalc."""
    arcs = {}
    sense = None
    capacitance = None
    edge = None
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"Arc sense:\s*(\S+)", line)
        if match:
            sense = match.group(1)
            continue
        match = re.fullmatch(r"(\S+) ([v^]) -> (\S+) ([v^])", line)
        if match:
            if (match.group(1), match.group(3)) != (input_pin, output_pin):
                raise RunError(f"sta: arc {line}, expected {input_pin} to {output_pin}")
            edge = "rise" if match.group(4) == "^" else "fall"
            if edge in arcs:
                raise RunError(f"sta: {output_pin} {edge} reported twice")
            continue
        match = re.match(r"\|\s*total_output_net_capacitance\s*=\s*(\S+)$", line)
        if match and capacitance is None:
            capacitance = number(match.group(1), line)
            continue
        match = re.match(r"Delay\s*=\s*(\S*)$", line)
        if match:
            if edge is None or edge in arcs:
                raise RunError(f"sta: Delay line outside an arc: '{line}'")
            arcs[edge] = number(match.group(1), line)

    missing = [edge for edge in EDGES if edge not in arcs]
    if missing:
        raise RunError(f"sta: no {input_pin} to {output_pin} delay for {output_pin} {' '.join(missing)}")
    if sense != "negative_unate":
        raise RunError(f"sta: arc sense {sense}, the deck drives an inverting cell only")
    if capacitance is None:
        raise RunError("sta: no total_output_net_capacitance")
    return arcs, capacitance


def number(text, line):
    if not re.fullmatch(NUMBER, text):
        raise RunError(f"sta: unreadable line '{line}'")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"sta: unreadable line '{line}'")
    return value


def run(command, folder, log):
    """Run command in folder, stdout and stderr to log; the log's text."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise RunError(f"{command[0]} exited {result.returncode}, see {folder / log}\n{tail}")
    return result.stdout


def decimal(value):
    return f"{value:.10g}"


def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        if "{" in text or "}" in text:
            raise RunError(f"value '{text}' cannot be passed to Tcl")
        return "{" + text + "}"
    return text


def edge_line(cell, pin, edge, slew, load, sta_ns, ngspice_ns):
    error, allowed, passed = compare(sta_ns, ngspice_ns)
    percent = 100 * error / ngspice_ns if ngspice_ns else math.inf
    verdict = "ok" if passed else "MISS"
    return passed, (f"{cell} {pin} {edge}: slew {decimal(slew)} ns, external load {decimal(load)} pF, sta {sta_ns:.6f} ns, "
                    f"ngspice {ngspice_ns:.6f} ns, error {error:+.6f} ns ({percent:+.2f} %), "
                    f"allowed {allowed:.6f} ns: {verdict}")


def arguments():
    parser = argparse.ArgumentParser(description="Time a lone three-state driver in OpenSTA and in ngspice.")
    parser.add_argument("out", type=pathlib.Path, help="folder for the filled deck and the logs (under build/)")
    parser.add_argument("--liberty", type=pathlib.Path, default=ROOT / "build" / "ci" / "lib" / "nesa__tt.lib")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "cells" / "einv_own.spice",
                        help="SPICE netlist holding the cell")
    parser.add_argument("--verilog", type=pathlib.Path, default=ROOT / "sta" / "designs" / "lone_einv_own.v",
                        help="one-instance design for OpenSTA, instance named driver")
    parser.add_argument("--cell", default="einv_own")
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", default="Z")
    parser.add_argument("--enable", default="EN")
    parser.add_argument("--enable-level", type=int, choices=(0, 1), default=1, help="level that enables the driver")
    parser.add_argument("--slew", type=float, default=0.1224745, help="input slew, 20-80 %%, ns")
    parser.add_argument("--load", type=float, default=0.0005, help="external load on the output, pF")
    parser.add_argument("--pdk-root", type=pathlib.Path, default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    return parser.parse_args()


def time_in_sta(options, folder):
    """OpenSTA's delay per output edge in ns."""
    settings = {
        "liberty": options.liberty.resolve(),
        "netlist": options.verilog.resolve(),
        "cell": options.cell,
        "instance": "driver",
        "input_pin": options.input,
        "output_pin": options.output,
        "enable_pin": options.enable,
        "enable_level": options.enable_level,
        "slew": decimal(options.slew),
        "load": decimal(options.load),
    }
    lines = [f"set {name} {tcl_word(value)}" for name, value in settings.items()]
    lines.append(f"source {tcl_word(STA_SCRIPT)}")
    (folder / "lone_driver_run.tcl").write_text("\n".join(lines) + "\n")

    print(f"lone driver: in {folder}: sta -no_init -no_splash -exit lone_driver_run.tcl", flush=True)
    report = run(["sta", "-no_init", "-no_splash", "-exit", "lone_driver_run.tcl"], folder, "sta.log")
    delays, capacitance = parse_dcalc(report, options.input, options.output)
    print(f"lone driver: OpenSTA's {options.output} net holds {capacitance:g} pF, "
          f"{capacitance - options.load:g} pF of it from the driver", flush=True)
    return delays


def simulate(options, folder):
    """ngspice's delay per output edge in ns."""
    ports = subckt_ports(options.netlist, options.cell)
    deck = fill(TEMPLATE.read_text(), {
        "PDK_ROOT": options.pdk_root.resolve(),
        "NETLIST": options.netlist.resolve(),
        "CELL": options.cell,
        "PORTS": deck_ports(ports, options.input, options.output, options.enable, options.cell),
        "SLEW": decimal(options.slew),
        "LOAD": decimal(options.load),
        "PERIOD": decimal(settling_period(options.slew, options.load)),
        "ENABLE": decimal(VDD * options.enable_level),
    })
    (folder / "lone_driver.sp").write_text(deck)

    # The kit's spinit sets ngbehavior=hsa so that nf and W read as the kit means them. ngspice -b
    # reads .spiceinit from its working folder, so the settings are placed beside the deck.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    print(f"lone driver: in {folder}: ngspice -b lone_driver.sp", flush=True)
    measures = parse_meas(run(["ngspice", "-b", "lone_driver.sp"], folder, "ngspice.log"))
    settle = 0.01 * VDD
    if measures["low_before_rise"] > settle or measures["high_before_fall"] < VDD - settle:
        raise RunError(f"ngspice: {options.output} has not settled before a measured edge "
                       f"(low {measures['low_before_rise']:.4g} V, high {measures['high_before_fall']:.4g} V)")
    return {edge: measures[f"{edge}_delay"] * 1e9 for edge in EDGES}


def check(options):
    """Number of edges that miss."""
    folder = options.out.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise RunError(f"{folder}: the output folder must be under build/, outside the sources")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "sta"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    for path in (options.liberty, options.netlist, options.verilog, TEMPLATE, STA_SCRIPT):
        if not path.is_file():
            raise RunError(f"{path}: no such file")
    if options.slew <= 0 or options.load < 0:
        raise RunError("slew must be positive and load not negative")

    # check the library header
    print(f"lone driver: reading the header of {options.liberty}", flush=True)
    check_header(read_header(options.liberty), options.liberty)

    # time, then simulate
    sta_delays = time_in_sta(options, folder)
    ngspice_delays = simulate(options, folder)

    # compare each edge
    misses = 0
    for edge in EDGES:
        passed, line = edge_line(options.cell, options.output, edge, options.slew, options.load,
                                 sta_delays[edge], ngspice_delays[edge])
        print(line, flush=True)
        misses += not passed
    return misses


def main():
    options = arguments()
    try:
        misses = check(options)
    except RunError as error:
        print(f"lone driver: cannot run: {error}", flush=True)
        print(f"lone driver {options.cell}: NOT RUN", flush=True)
        return 2
    if misses:
        print(f"lone driver {options.cell}: FAIL, {misses} of {len(EDGES)} edges outside 5 % or 2 ps", flush=True)
        return 1
    print(f"lone driver {options.cell}: PASS, {len(EDGES)} edges within 5 % or 2 ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
